#!/usr/bin/env tclsh
# the corner crossings that the locked corners leave out, run once outside CI
#   supply: slow process and cold at 1.32 V, fast process and hot at 1.15 V, through signoff sim
#   passives: the fast and slow decks rerun with the other end's res and cap libraries

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
set out [file join build crossings]
file delete -force $out
file mkdir $out
set benches {output_voltage loop_gain load_step startup}
set cores [expr {[info exists env(CORES)] ? $env(CORES) : 2}]

set failures 0

source [file join $root scripts figures.tcl]

# supply crossings
foreach {tag corner vdd temp} {slow_cold_1v32 slow 1.32 -20 fast_hot_1v15 fast 1.15 85} {
    set log [file join $out $tag.log]
    if {[catch {exec signoff sim signoff/didcot_rail.toml {*}$benches --corner $corner \
            --at vdd=$vdd --at temp=$temp --samples 0 -j $cores --out [file join $out $tag] >& $log}]} {
        puts "$tag: signoff sim failed, see $log"
        incr failures
    }
    set handle [open $log]
    foreach line [split [read $handle] \n] {
        if {[string match "row *" $line]} { puts "$tag: $line" }
    }
    close $handle
}

# passive crossings: res and cap at wcs with ff MOS, at bcs with ss MOS
foreach {tag corner from to} {ff_mos_wcs_passives fast bcs wcs ss_mos_bcs_passives slow wcs bcs} {
    set base [file join $out $tag]
    if {[catch {exec signoff sim signoff/didcot_rail.toml {*}$benches --corner $corner \
            --samples 0 -j $cores --out $base >& $base.log}]} {
        puts "$tag: signoff sim failed, see $base.log"
        incr failures
    }
    set init [lindex [glob -nocomplain [file join $base spice .spiceinit]] 0]
    foreach deck [lsort [glob -nocomplain [file join $base spec * * run.sp]]] {
        set folder [file dirname $deck]
        set handle [open $deck]
        set text [read $handle]
        close $handle
        set text [string map [list "res_$from" "res_$to" "cap_$from" "cap_$to"] $text]
        set handle [open [file join $folder crossed.sp] w]
        puts -nonewline $handle $text
        close $handle
        if {$init ne ""} { file copy -force $init [file join $folder .spiceinit] }
        set point "[file tail [file dirname $folder]] [file tail $folder]"

        # the uncrossed run's data file must not stand in for a crossed run that wrote none
        file delete [file join $folder loop_gain.txt]
        if {[catch {exec sh -c "cd $folder && ngspice -b crossed.sp 2>&1"} log]} {
            puts "$tag $point: ngspice failed"
            incr failures
            continue
        }

        # the loop-gain deck leaves its margins to the post script, as in the configuration
        if {[file exists [file join $folder loop_gain.txt]]} {
            if {[catch {exec tclsh scripts/loop_margins.tcl $folder 2>@1} log]} {
                puts "$tag $point: margin script failed: $log"
                incr failures
                continue
            }
        }
        set found [figures $log]
        if {![llength $found]} {
            puts "$tag $point: no figure"
            incr failures
            continue
        }
        puts "$tag $point: $found"
    }
}

exit [expr {$failures > 0}]
