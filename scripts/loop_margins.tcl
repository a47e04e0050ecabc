#!/usr/bin/env tclsh
# Prints the stability margins of the loop_gain bench from the loop_gain.txt it writes.

source [file join [file dirname [file normalize [info script]]] damping_fit.tcl]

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
        if {[llength $fields] != 9} {
            error "garbled line in $path: $line"
        }
        foreach field $fields {
            if {![string is double -strict $field] || $field != $field || abs($field) == Inf} {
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

# phase in degrees, continuous from the lowest frequency
proc unwrapped_phases {reals imaginaries} {
    set phases {}
    foreach re $reals im $imaginaries {
        set phase [wrapped_phase $re $im]
        if {[llength $phases]} {
            set previous [lindex $phases end]
            set step [expr {$phase - $previous}]
            set phase [expr {$previous + $step - 360 * round($step / 360)}]
        }
        lappend phases $phase
    }
    return $phases
}

# k for a phase between -180 + 360k and 180 + 360k
proc half_turn {phase} {
    return [expr {entier(floor(($phase + 180) / 360.0))}]
}

# margins of one probe from lists of frequency, real and imaginary parts
proc probe_margins {frequencies reals imaginaries} {
    set phases [unwrapped_phases $reals $imaginaries]
    set levels {}
    foreach re $reals im $imaginaries {
        lappend levels [expr {10 * log10($re * $re + $im * $im)}]
    }

    # the worst 0 dB crossing: its phase margin and its frequency
    set phase_margin ""
    set unity_gain_hz ""
    set gain_margins {}
    set crossings 0

    for {set k 1} {$k < [llength $frequencies]} {incr k} {
        set f0 [lindex $frequencies [expr {$k - 1}]]
        set f1 [lindex $frequencies $k]
        set db0 [lindex $levels [expr {$k - 1}]]
        set db1 [lindex $levels $k]
        set phase0 [lindex $phases [expr {$k - 1}]]
        set phase1 [lindex $phases $k]

        # 0 dB crossings, either direction
        if {($db0 > 0) != ($db1 > 0)} {
            set share [expr {$db0 / ($db0 - $db1)}]
            set margin [expr {180 + $phase0 + $share * ($phase1 - $phase0)}]
            # the unity-gain frequency given is that of the crossing that sets the margin, so a
            # probe whose gain rises through 1 at low frequency reports the crossing that matters
            if {$phase_margin eq "" || $margin < $phase_margin} {
                set phase_margin $margin
                set unity_gain_hz [expr {exp(log($f0) + $share * (log($f1) - log($f0)))}]
            }
        }

        # negative real axis crossings
        set turn0 [half_turn $phase0]
        set turn1 [half_turn $phase1]
        set direction [expr {$turn1 < $turn0 ? 1 : -1}]
        set first [expr {min($turn0, $turn1) + 1}]
        set last [expr {max($turn0, $turn1)}]
        for {set turn $first} {$turn <= $last} {incr turn} {
            set share [expr {($phase0 - (360 * $turn - 180)) / ($phase0 - $phase1)}]
            set db [expr {$db0 + $share * ($db1 - $db0)}]
            if {$db >= 0} {
                incr crossings $direction
            } else {
                lappend gain_margins [expr {-$db}]
            }
        }
    }

    set result [dict create crossings $crossings]
    if {[lindex $levels end] >= 0} {
        # no phase margin while the gain is still 1 or more at the top of the sweep, because the
        # crossing that decides it lies beyond the range of the models
        dict set result open_top_db [lindex $levels end]
    } elseif {$phase_margin eq ""} {
        error "the loop gain never reaches 0 dB"
    } else {
        if {$crossings != 0} {
            set phase_margin [expr {-abs($phase_margin)}]
        }
        dict set result phase_margin_deg $phase_margin
    }
    if {$unity_gain_hz ne ""} {
        dict set result unity_gain_hz $unity_gain_hz
    }
    if {[llength $gain_margins]} {
        dict set result gain_margin_db [tcl::mathfunc::min {*}$gain_margins]
    }
    return $result
}

# frequencies and the complex values of one column pair
proc probe_columns {rows column} {
    set frequencies {}
    set reals {}
    set imaginaries {}
    foreach row $rows {
        lappend frequencies [lindex $row 0]
        lappend reals [lindex $row $column]
        lappend imaginaries [lindex $row [expr {$column + 1}]]
    }
    return [list $frequencies $reals $imaginaries]
}

# margins of the sense and inner probes, with the drive return ratio as information
proc probe_loop_margins {rows} {
    foreach probe {sense inner} column {1 3} {
        set margins($probe) [probe_margins {*}[probe_columns $rows $column]]
    }
    set drive_notes {}
    if {[catch {probe_margins {*}[probe_columns $rows 7]} margins(drive)]} {
        set drive_notes [list "the drive return ratio gives no margin: $margins(drive)"]
        set margins(drive) {}
    }
    set top_hz [lindex $rows end 0]

    # combined figures
    set result [dict create]
    if {[dict exists $margins(sense) phase_margin_deg] && [dict exists $margins(inner) phase_margin_deg]} {
        dict set result phase_margin_deg [expr {min([dict get $margins(sense) phase_margin_deg],
                                                   [dict get $margins(inner) phase_margin_deg])}]
    }
    set gain_margins {}
    foreach probe {sense inner} {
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

    # per-probe figures; the drive break is information only
    set notes $drive_notes
    foreach probe {sense inner drive} {
        dict for {name value} $margins($probe) {
            if {$name eq "open_top_db"} {
                if {$probe eq "drive"} {
                    lappend notes [format "the drive return ratio is still %.1f dB at %.4g Hz, the top of the sweep" \
                        $value $top_hz]
                } else {
                    lappend notes [format "the %s loop gain is still %.1f dB at %.4g Hz, the top of the sweep,\
                        so neither the %s probe nor the loop has a phase margin" $probe $value $top_hz $probe]
                }
            } else {
                dict set result ${probe}_$name $value
            }
        }
    }
    if {[llength $notes]} {
        dict set result notes $notes
    }
    return $result
}

# the probes' margins and the margin equivalent to the least-damped closed-loop pair, the worst
# of them as the figure; a fit that cannot decide raises, so the row gets no value
proc loop_margins {rows} {
    set result [probe_loop_margins $rows]
    if {[catch {closed_loop_damping {*}[probe_columns $rows 5]} damping]} {
        dict unset result phase_margin_deg
        dict lappend result notes "the closed-loop fit did not decide, so there is no phase margin: $damping"
        return $result
    }
    foreach name {damping_ratio pair_hz damping_margin_deg} {
        if {[dict exists $damping $name]} {
            dict set result $name [dict get $damping $name]
        }
    }
    if {[dict exists $result phase_margin_deg] && [dict exists $damping damping_margin_deg]} {
        dict set result phase_margin_deg [expr {min([dict get $result phase_margin_deg],
                                                   [dict get $damping damping_margin_deg])}]
    }
    if {[dict exists $damping notes]} {
        dict lappend result notes {*}[dict get $damping notes]
    }
    return $result
}

proc format_margins {result} {
    set lines {}
    dict for {name value} $result {
        if {$name eq "notes"} {
            lappend lines {*}$value
        } elseif {[string match *_crossings $name]} {
            lappend lines [format "%s = %d" $name $value]
        } elseif {[string match *_hz $name]} {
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
