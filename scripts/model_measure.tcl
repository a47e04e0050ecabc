# measurements that turn block and macro simulations into the model's parameters

proc slurp {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

proc spit {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# runs deck.sp in its folder; an exit status or an error line in the log fails it
proc run_deck {folder} {
    set here [pwd]
    cd $folder
    set status [catch {exec ngspice -b deck.sp >run.log 2>@1}]
    cd $here
    set log [slurp [file join $folder run.log]]
    if {$status || [regexp -line -nocase {^\s*error} $log]} {
        error "ngspice failed, see [file join $folder run.log]"
    }
    return $log
}

# rows of numbers that ngspice's wrdata wrote, each row with the same count of columns; a first
# line of vector names (wr_vecnames) is passed over
proc read_rows {path {columns 0}} {
    if {![file exists $path]} {
        error "no file $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    set rows {}
    set lines [split [string trim $text] \n]
    if {[regexp {^\s*[A-Za-z_]\w*(\s+[A-Za-z_]\w*)*\s*$} [lindex $lines 0]]} {
        set lines [lrange $lines 1 end]
    }
    foreach line $lines {
        set line [string trim $line]
        if {$line eq ""} continue
        set row {}
        foreach word [regexp -all -inline {\S+} $line] {
            if {![string is double -strict $word]} {
                error "$path: not a number: $word"
            }
            lappend row [expr {double($word)}]
        }
        if {$columns == 0} {
            set columns [llength $row]
        } elseif {[llength $row] != $columns} {
            error "$path: [llength $row] columns where $columns were expected"
        }
        lappend rows $row
    }
    if {[llength $rows] < 3} {
        error "$path holds too few rows"
    }
    return $rows
}

# one column of every row
proc column {rows index} {
    set values {}
    foreach row $rows {
        lappend values [lindex $row $index]
    }
    return $values
}

# least-squares line through the points, as {intercept slope}
proc line_fit {xs ys} {
    set count [llength $xs]
    if {$count < 2 || $count != [llength $ys]} {
        error "a line needs two or more points"
    }
    set sx 0.0; set sy 0.0; set sxx 0.0; set sxy 0.0
    foreach x $xs y $ys {
        set sx [expr {$sx + $x}]
        set sy [expr {$sy + $y}]
        set sxx [expr {$sxx + $x * $x}]
        set sxy [expr {$sxy + $x * $y}]
    }
    set spread [expr {$count * $sxx - $sx * $sx}]
    if {$spread == 0} {
        error "the points share one abscissa"
    }
    set slope [expr {($count * $sxy - $sx * $sy) / $spread}]
    return [list [expr {($sy - $slope * $sx) / $count}] $slope]
}

# line through the interpolated point at x0, least squares over every point; {y0 slope}
proc anchored_line {xs ys x0} {
    if {[llength $xs] < 2 || [llength $xs] != [llength $ys]} {
        error "a line needs two or more points"
    }
    # the ordinate where the abscissas first pass x0
    set y0 [first_crossing $ys $xs $x0]
    set sxx 0.0
    set sxy 0.0
    foreach x $xs y $ys {
        set sxx [expr {$sxx + ($x - $x0) * ($x - $x0)}]
        set sxy [expr {$sxy + ($x - $x0) * ($y - $y0)}]
    }
    return [list $y0 [expr {$sxy / $sxx}]]
}

# abscissa of the first crossing of level, interpolated
proc first_crossing {xs ys level} {
    set previous_x ""
    foreach x $xs y $ys {
        if {$previous_x ne "" && ($previous_y - $level) * ($y - $level) <= 0 && $previous_y != $y} {
            return [expr {$previous_x + ($level - $previous_y) * ($x - $previous_x) / ($y - $previous_y)}]
        }
        set previous_x $x
        set previous_y $y
    }
    error "never crosses $level"
}

# levels before a step at time start and at the end of the record
proc step_levels {times values start} {
    set before ""
    foreach time $times value $values {
        if {$time <= $start} {
            set before $value
        }
    }
    if {$before eq ""} {
        error "the record starts after the step"
    }
    set after [lindex $values end]
    if {abs($after - $before) < 1e-4} {
        error "the node did not move"
    }
    return [list $before $after]
}

# time for a share of the step, from the step, interpolated between samples
proc step_time {times values start share} {
    lassign [step_levels $times $values $start] before after
    set reach [expr {$share * abs($after - $before)}]
    set previous_time ""
    foreach time $times value $values {
        set moved [expr {abs($value - $before)}]
        if {$time > $start && $moved >= $reach} {
            if {$previous_time eq "" || $moved == $previous_moved} {
                return [expr {$time - $start}]
            }
            return [expr {$previous_time + ($reach - $previous_moved) * ($time - $previous_time) / ($moved - $previous_moved) - $start}]
        }
        if {$time >= $start} {
            set previous_time $time
            set previous_moved $moved
        }
    }
    error "never reaches [expr {100 * $share}] % of its step"
}

# pole frequency of a first-order response from its 63 % time
proc step_pole_hz {times values start} {
    return [expr {1 / (2 * acos(-1) * [step_time $times $values $start 0.632])}]
}

# magnitude of the 20 to 80 % rate, V/s
proc step_slew {times values start} {
    lassign [step_levels $times $values $start] before after
    set rise [expr {[step_time $times $values $start 0.8] - [step_time $times $values $start 0.2]}]
    if {$rise <= 0} {
        error "the step has no 20 to 80 % time"
    }
    return [expr {0.6 * abs($after - $before) / $rise}]
}

# square law of a pass device, {k threshold} from sqrt(I) = sqrt(k) (Vsg - Vt) between two currents
proc square_law {source_gate currents low high} {
    set xs {}
    set ys {}
    foreach voltage $source_gate current $currents {
        if {$current >= $low && $current <= $high} {
            lappend xs $voltage
            lappend ys [expr {sqrt($current)}]
        }
    }
    if {[llength $xs] < 3} {
        error "too few points between $low and $high A"
    }
    lassign [line_fit $xs $ys] intercept slope
    if {$slope <= 0} {
        error "the current does not rise with the gate drive"
    }
    return [list [expr {$slope * $slope}] [expr {-$intercept / $slope}]]
}

# DC gain in dB and unity-gain frequency of a loop gain given as frequency, real and imaginary parts
proc unity_gain {frequencies reals imaginaries} {
    set logs {}
    set gains {}
    foreach frequency $frequencies re $reals im $imaginaries {
        lappend logs [expr {log10($frequency)}]
        lappend gains [expr {20 * log10(hypot($re, $im))}]
    }
    if {[lindex $gains 0] <= 0} {
        error "the loop gain is below 1 at the first frequency"
    }
    return [list [lindex $gains 0] [expr {pow(10, [first_crossing $logs $gains 0])}]]
}

# supply coupling of the model that gives the transistors' PSR, from two model runs:
# the transfer with no coupling and with coupling g_test, magnitudes and phases in radians;
# it may be negative where the pass pair's own output conductance already passes more ripple
proc supply_coupling {target_db bare_magnitude bare_phase coupled_magnitude coupled_phase g_test} {
    set bare_re [expr {$bare_magnitude * cos($bare_phase)}]
    set bare_im [expr {$bare_magnitude * sin($bare_phase)}]
    set per_re [expr {($coupled_magnitude * cos($coupled_phase) - $bare_re) / $g_test}]
    set per_im [expr {($coupled_magnitude * sin($coupled_phase) - $bare_im) / $g_test}]
    set target [expr {pow(10, $target_db / 20.0)}]

    # |bare + g per|^2 = target^2, the positive root
    set a [expr {$per_re * $per_re + $per_im * $per_im}]
    set b [expr {2 * ($bare_re * $per_re + $bare_im * $per_im)}]
    set c [expr {$bare_re * $bare_re + $bare_im * $bare_im - $target * $target}]
    if {$a == 0} {
        error "the supply coupling does not move the output"
    }
    set discriminant [expr {$b * $b - 4 * $a * $c}]
    if {$discriminant < 0} {
        error "no supply coupling reaches $target_db dB"
    }

    # the smaller coupling of the two that reach it
    set roots [list [expr {(-$b + sqrt($discriminant)) / (2 * $a)}] [expr {(-$b - sqrt($discriminant)) / (2 * $a)}]]
    return [lindex [lsort -command {apply {{x y} {expr {abs($x) < abs($y) ? -1 : abs($x) > abs($y)}}}} $roots] 0]
}

# the model's undershoot against the transistors', in percent
proc undershoot_error {model transistors} {
    foreach value [list $model $transistors] {
        if {![string is double -strict $value] || $value <= 0} {
            error "an undershoot of $value mV"
        }
    }
    return [expr {100.0 * abs($model - $transistors) / $transistors}]
}
