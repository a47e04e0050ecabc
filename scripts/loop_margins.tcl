#!/usr/bin/env tclsh
# Prints the stability margins of the loop_gain bench from the loop_gain.txt it writes.

proc read_loop_data {path} {
    if {[file isdirectory $path]} {
        set path [file join $path loop_gain.txt]
    }
    if {![file readable $path]} {
        error "no loop gain data at $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle

    set rows {}
    foreach line [split $text \n] {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} continue
        if {[llength $rows] == 0 && [lindex $fields 0] eq "frequency"} continue
        if {[llength $fields] != 5} {
            error "garbled line in $path: $line"
        }
        foreach field $fields {
            if {![string is double -strict $field]} {
                error "garbled line in $path: $line"
            }
        }
        lappend rows $fields
    }
    if {[llength $rows] < 2} {
        error "too few points in $path"
    }
    set previous 0
    foreach row $rows {
        if {[lindex $row 0] <= $previous} {
            error "frequencies in $path do not rise"
        }
        set previous [lindex $row 0]
    }
    return $rows
}

proc wrapped_phase {re im} {
    return [expr {atan2($im, $re) * 180 / acos(-1)}]
}

# 180 degrees plus the phase, kept within -180 to 180
proc phase_margin_of {re im} {
    set margin [expr {180 + [wrapped_phase $re $im]}]
    if {$margin > 180} {
        set margin [expr {$margin - 360}]
    }
    return $margin
}

# margins of one probe from lists of frequency, real and imaginary parts
proc probe_margins {frequencies reals imaginaries {conditional 0}} {
    set phase_margins {}
    set gain_margins {}
    set conditional_margins {}
    set unity_gain_hz ""
    set unstable 0

    for {set k 1} {$k < [llength $frequencies]} {incr k} {
        set f0 [lindex $frequencies [expr {$k - 1}]]
        set f1 [lindex $frequencies $k]
        set re0 [lindex $reals [expr {$k - 1}]]
        set re1 [lindex $reals $k]
        set im0 [lindex $imaginaries [expr {$k - 1}]]
        set im1 [lindex $imaginaries $k]
        set db0 [expr {10 * log10($re0 * $re0 + $im0 * $im0)}]
        set db1 [expr {10 * log10($re1 * $re1 + $im1 * $im1)}]

        # 0 dB crossing, either direction
        if {($db0 > 0) != ($db1 > 0)} {
            set share [expr {$db0 / ($db0 - $db1)}]
            set re [expr {$re0 + $share * ($re1 - $re0)}]
            set im [expr {$im0 + $share * ($im1 - $im0)}]
            lappend phase_margins [phase_margin_of $re $im]
            if {$unity_gain_hz eq ""} {
                set unity_gain_hz [expr {exp(log($f0) + $share * (log($f1) - log($f0)))}]
            }
        }

        # -180 degree crossing: the imaginary part changes sign on the negative real axis. Where
        # the gain is 1 or more there, the loop fails, but on a probe marked conditional, which also
        # opens the outer loop and whose open loop need not be stable, only its 0 dB crossings count.
        if {($im0 >= 0) != ($im1 >= 0)} {
            set share [expr {$im0 / ($im0 - $im1)}]
            set re [expr {$re0 + $share * ($re1 - $re0)}]
            if {$re < 0} {
                set gain_margin [expr {-20 * log10(-$re)}]
                if {$gain_margin > 0} {
                    lappend gain_margins $gain_margin
                } else {
                    lappend conditional_margins $gain_margin
                    if {!$conditional} {
                        set unstable 1
                    }
                }
            }
        }
    }

    # a gain still above 1 at the top of the sweep is judged by its phase there, since the
    # models say nothing beyond 1 GHz; a loop that never reaches a gain of 1 has no margin
    set last [expr {[llength $frequencies] - 1}]
    set re [lindex $reals $last]
    set im [lindex $imaginaries $last]
    if {$re * $re + $im * $im >= 1} {
        lappend phase_margins [phase_margin_of $re $im]
    }
    if {[llength $phase_margins] == 0} {
        error "the loop gain never reaches 0 dB"
    }
    set phase_margin [tcl::mathfunc::min {*}$phase_margins]
    if {$unstable} {
        set phase_margin [expr {-abs($phase_margin)}]
        set gain_margins [concat $gain_margins $conditional_margins]
    }
    set result [dict create phase_margin_deg $phase_margin]
    if {$unity_gain_hz ne ""} {
        dict set result unity_gain_hz $unity_gain_hz
    }
    if {[llength $gain_margins]} {
        dict set result gain_margin_db [tcl::mathfunc::min {*}$gain_margins]
    }
    return $result
}

proc loop_margins {rows} {
    foreach probe {sense pass} {
        set frequencies {}
        set reals {}
        set imaginaries {}
        set column [expr {$probe eq "sense" ? 1 : 3}]
        foreach row $rows {
            lappend frequencies [lindex $row 0]
            lappend reals [lindex $row $column]
            lappend imaginaries [lindex $row [expr {$column + 1}]]
        }
        # the pass probe also opens the outer loop, so its phase passes -180 degrees at high gain
        # in designs that a transient shows stable
        set margins($probe) [probe_margins $frequencies $reals $imaginaries [expr {$probe eq "pass"}]]
    }

    set result [dict create]
    dict set result phase_margin_deg [expr {min([dict get $margins(sense) phase_margin_deg],
                                               [dict get $margins(pass) phase_margin_deg])}]
    set gain_margins {}
    foreach probe {sense pass} {
        if {[dict exists $margins($probe) gain_margin_db]} {
            lappend gain_margins [dict get $margins($probe) gain_margin_db]
        }
    }
    if {[llength $gain_margins]} {
        dict set result gain_margin_db [tcl::mathfunc::min {*}$gain_margins]
    }
    if {[dict exists $margins(sense) unity_gain_hz]} {
        dict set result unity_gain_hz [dict get $margins(sense) unity_gain_hz]
    }
    foreach probe {sense pass} {
        dict for {name value} $margins($probe) {
            dict set result ${probe}_$name $value
        }
    }
    return $result
}

proc format_margins {result} {
    set lines {}
    dict for {name value} $result {
        if {[string match *_hz $name]} {
            lappend lines [format "%s = %.5g" $name $value]
        } else {
            lappend lines [format "%s = %.3f" $name $value]
        }
    }
    return [join $lines \n]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv]} {
        set source [lindex $argv 0]
    } elseif {[info exists env(SIGNOFF_DIR)]} {
        set source $env(SIGNOFF_DIR)
    } else {
        set source .
    }
    if {[catch {puts [format_margins [loop_margins [read_loop_data $source]]]} message]} {
        puts stderr "loop_margins: $message"
        exit 1
    }
}
