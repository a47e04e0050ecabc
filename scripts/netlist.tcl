#!/usr/bin/env tclsh
# Writes build/netlist/CELL.spice for every schematic in xschem/, one xschem run at a time, and
# build/netlist/didcot_core.spice from the core's leaves and spice/didcot_core.spice.

set root [file dirname [file dirname [file normalize [info script]]]]
set out [file join $root build netlist]
file mkdir $out

# xschem exits without a netlist where HOME has no .xschem folder
if {[info exists env(HOME)] && $env(HOME) ne ""} {
    file mkdir [file join $env(HOME) .xschem]
}

set rc [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech xschem xschemrc]
set schematics [lsort [glob -directory [file join $root xschem] *.sch]]
if {![llength $schematics]} {
    error "no schematics in xschem/"
}

foreach schematic $schematics {
    set cell [file rootname [file tail $schematic]]
    set netlist [file join $out $cell.spice]
    file delete -force $netlist
    exec xschem -n -s -q -x --rcfile $rc --tcl {set undo_type memory; set top_is_subckt 1} \
        -o $out $schematic >@ stdout 2>@ stderr
    if {![file exists $netlist]} {
        error "xschem wrote no netlist for $cell"
    }
    set handle [open $netlist]
    set text [read $handle]
    close $handle
    if {![regexp -line "^\\.subckt $cell " $text]} {
        error "the netlist of $cell has no .subckt $cell"
    }
    puts "netlist $cell"
}

# the core: its three leaves and its own level, in one file for LVS and simulation
set core [file join $out didcot_core.spice]
set handle [open $core w]
puts $handle "* didcot_core, written by scripts/netlist.tcl from the netlists of its leaves and spice/didcot_core.spice"
foreach cell {didcot_error_amp didcot_push_pull didcot_atps} {
    set source [open [file join $out $cell.spice]]
    puts $handle [read $source]
    close $source
}
set source [open [file join $root spice didcot_core.spice]]
puts $handle [read $source]
close $source
close $handle
puts "netlist didcot_core"
