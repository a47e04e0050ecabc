#!/usr/bin/env tclsh
# Runs the measurement cases in tests/cases and the Tcl unit tests in tests/*.test.tcl.
#
# A case file holds a stand-in circuit and the bench whose measuring part it exercises:
#   * bench: benches/NAME.sp
#   * expect: FIGURE = VALUE tol TOLERANCE
#   * absent: FIGURE
#   * miss: the reason this case is a known miss (it is reported, never counted as a failure)
# A test file may name its own known misses, with their reasons, in the dict listed_misses.
# The stand-in is spliced in front of the bench's .control block and run in ngspice.

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
set work [file join $root build tests]
file delete -force $work
file mkdir $work

# the decks' fine windows need the step-bound instrument
set instrument [file join $root build osdi step_bound.osdi]
if {![file exists $instrument]} {
    puts stderr "no $instrument, run make first"
    exit 1
}
set init [file join $work init]
file mkdir $init
set handle [open [file join $init .spiceinit] w]
puts $handle "osdi $instrument"
close $handle
set env(SPICE_USERINIT_DIR) $init

set passed 0
set failed 0
set misses {}

proc report {name ok text} {
    global passed failed
    if {$ok} {
        incr passed
        puts "ok   $name"
    } else {
        incr failed
        puts "FAIL $name: $text"
    }
}

proc control_block {bench} {
    set handle [open $bench]
    set text [read $handle]
    close $handle
    if {![regexp -nocase {(?w)^\.control\s*$.*?^\.endc\s*$} $text block]} {
        error "$bench has no .control block"
    }
    return $block
}

source [file join $root scripts figures.tcl]

proc run_case {path} {
    global work misses
    set name [file rootname [file tail $path]]
    set handle [open $path]
    set text [read $handle]
    close $handle

    set bench ""
    set expects {}
    set absents {}
    set miss ""
    foreach line [split $text \n] {
        if {[regexp {^\*\s*bench:\s*(\S+)} $line -> bench]} continue
        if {[regexp {^\*\s*expect:\s*(\w+)\s*=\s*(\S+)\s+tol\s+(\S+)} $line -> figure value tolerance]} {
            lappend expects [list [string tolower $figure] $value $tolerance]
            continue
        }
        if {[regexp {^\*\s*absent:\s*(\w+)} $line -> figure]} {
            lappend absents [string tolower $figure]
            continue
        }
        regexp {^\*\s*miss:\s*(.+)$} $line -> miss
    }
    if {$bench eq "" || ([llength $expects] == 0 && [llength $absents] == 0)} {
        report $name 0 "the case names no bench or no expectation"
        return
    }

    set folder [file join $work $name]
    file mkdir $folder
    set deck [file join $folder case.sp]
    set handle [open $deck w]
    puts $handle "* case $name"
    puts $handle $text
    puts $handle [control_block $bench]
    puts $handle ".end"
    close $handle

    cd $folder
    set status [catch {exec ngspice -b case.sp 2>@1} log]
    cd $::root
    set handle [open [file join $folder run.log] w]
    puts $handle $log
    close $handle

    set found [figures $log]
    set problems {}
    foreach expect $expects {
        lassign $expect figure value tolerance
        if {![dict exists $found $figure]} {
            lappend problems "$figure was not printed"
            continue
        }
        set got [lindex [dict get $found $figure] end]
        if {![string is double -strict $got] || abs($got - $value) > $tolerance} {
            lappend problems "$figure = $got, expected $value within $tolerance"
        }
    }
    foreach figure $absents {
        if {[dict exists $found $figure]} {
            set got [lindex [dict get $found $figure] end]
            if {[string is double -strict $got]} {
                lappend problems "$figure = $got was printed, and no figure was expected"
            }
        }
    }
    if {[llength $expects] && $status && ![llength $problems]} {
        lappend problems "ngspice failed"
    }
    set ok [expr {[llength $problems] == 0}]
    if {$miss ne ""} {
        lappend misses "$name ([expr {$ok ? {now passes} : {still fails}}]): $miss"
        puts "miss $name: [join $problems {; }]"
        return
    }
    report $name $ok [join $problems "; "]
}

foreach path [lsort [glob -nocomplain -directory [file join $root tests cases] *.sp]] {
    cd $root
    if {[catch {run_case $path} message]} {
        report [file rootname [file tail $path]] 0 $message
    }
}

foreach path [lsort [glob -nocomplain -directory [file join $root tests] *.test.tcl]] {
    cd $root
    set tests {}
    set listed_misses {}
    if {[catch {source $path} message]} {
        report [file tail $path] 0 $message
        continue
    }
    foreach {name body} $tests {
        cd $root
        set ok [expr {![catch {uplevel #0 $body} message]}]
        if {[dict exists $listed_misses $name]} {
            lappend misses "$name ([expr {$ok ? {now passes} : {still fails}}]): [dict get $listed_misses $name]"
            puts "miss $name: [expr {$ok ? {} : $message}]"
            continue
        }
        report $name $ok [expr {$ok ? {} : $message}]
    }
}

if {[llength $misses]} {
    puts "listed misses:"
    foreach line $misses { puts "  $line" }
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
