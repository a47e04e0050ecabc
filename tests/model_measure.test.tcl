source [file join [file dirname [file normalize [info script]]] .. scripts model_measure.tcl]
source [file join [file dirname [file normalize [info script]]] support.tcl]


# the stand-in deck's waveforms, written once
proc model_standin {name} {
    set folder [file join build tests model_measure]
    if {![file exists [file join $folder model_slew.txt]]} {
        file mkdir $folder
        file copy -force tests/cases/model_gate_standin.cir [file join $folder standin.cir]
        set here [pwd]
        cd $folder
        set status [catch {exec ngspice -b standin.cir >standin.log 2>@1}]
        cd $here
        if {$status} {
            error "the stand-in deck failed"
        }
    }
    return [read_rows [file join $folder $name] 2]
}

proc model_refused {script what} {
    if {![catch {uplevel 1 $script} message]} {
        error "$what was accepted"
    }
}

set tests {
    model_pole_known {
        set rows [model_standin model_pole.txt]
        near f_pole_hz [step_pole_hz [column $rows 0] [column $rows 1] 1e-6] 15.92e6 0.5e6
    }
    model_slew_known {
        set rows [model_standin model_slew.txt]
        near slew_v_per_s [step_slew [column $rows 0] [column $rows 1] 1e-6] 1e6 0.05e6
    }
    model_slew_sign {
        set times {0 1 2 3 4 5 6}
        set rising [step_slew $times {0 0 0.25 0.5 0.75 1 1} 1]
        set falling [step_slew $times {1 1 0.75 0.5 0.25 0 0} 1]
        near rising $rising 0.25 1e-9
        near falling $falling 0.25 1e-9
    }
    model_square_law_known {
        set voltages {}
        set currents {}
        for {set step 0} {$step <= 60} {incr step} {
            set voltage [expr {0.3 + 0.01 * $step}]
            lappend voltages $voltage
            lappend currents [expr {$voltage > 0.37 ? 0.01 * ($voltage - 0.37) ** 2 : 0}]
        }
        lassign [square_law $voltages $currents 1e-5 1e-3] k threshold
        near k $k 0.01 1e-6
        near threshold $threshold 0.37 1e-6
    }
    model_unity_gain_known {
        set frequencies {}
        set reals {}
        set imaginaries {}
        for {set step 0} {$step <= 140} {incr step} {
            set frequency [expr {10 * pow(10, $step / 20.0)}]
            set denominator [expr {1 + ($frequency / 1e3) ** 2}]
            lappend frequencies $frequency
            lappend reals [expr {1000 / $denominator}]
            lappend imaginaries [expr {-1000 * $frequency / 1e3 / $denominator}]
        }
        lassign [unity_gain $frequencies $reals $imaginaries] gain_db unity
        near gain_db $gain_db 60 0.01
        near unity_hz $unity 1e6 0.02e6
    }
    model_line_fit_both_orders {
        set forward [line_fit {0 1 2 3} {1 3 5 7.2}]
        set backward [line_fit {3 2 1 0} {7.2 5 3 1}]
        near slope [lindex $forward 1] [lindex $backward 1] 1e-12
        near intercept [lindex $forward 0] [lindex $backward 0] 1e-12
        near slope [lindex $forward 1] 2.06 1e-9
    }
    model_anchored_line_known {
        # y = 0.5 + 2 x at and below the anchor and 0.5 + 3 x above it, as a gate that bends
        set xs {-0.01 0 0.05 0.1 0.15 0.2}
        set ys {}
        foreach x $xs {
            lappend ys [expr {$x > 0 ? 0.5 + 3 * $x : 0.5 + 2 * $x}]
        }
        lassign [anchored_line $xs $ys 0.025] y0 slope
        near y0 $y0 0.575 1e-9
        near slope $slope 2.99356 1e-4
    }
    model_anchored_line_both_orders {
        set forward [anchored_line {0 1 2 3} {1 3 5.5 6} 0.5]
        set backward [anchored_line {3 2 1 0} {6 5.5 3 1} 0.5]
        near y0 [lindex $forward 0] 2 1e-12
        near y0 [lindex $backward 0] 2 1e-12
        near slope [lindex $forward 1] [lindex $backward 1] 1e-12
    }
    model_anchored_line_refused {
        model_refused {anchored_line {0 1 2} {1 2 3} 5} "an anchor outside the points"
        model_refused {anchored_line {0 1 2} {1 2} 1} "unequal lists"
        model_refused {anchored_line {0} {1} 0} "one point"
    }
    model_supply_coupling_smaller_root {
        # bare 0.01 and 1 per siemens in phase: 0.0316 is reached at +0.0216 and at -0.0416
        set target [expr {20 * log10(0.0316228)}]
        near positive [supply_coupling $target 0.01 0 0.011 0 1e-3] 0.0216228 1e-6
        # the same with the coupling in antiphase: the roots change sign and order
        near negative [supply_coupling $target 0.01 0 0.009 0 1e-3] -0.0216228 1e-6
    }
    model_undershoot_error_both_orders {
        near high [undershoot_error 125 100] 25 1e-9
        near low [undershoot_error 100 125] 20 1e-9
        near under [undershoot_error 75 100] 25 1e-9
    }
    model_first_crossing_first {
        near falling [first_crossing {0 1 2 3 4} {1 0.6 0.2 0.6 1} 0.4] 1.5 1e-9
        near rising [first_crossing {0 1 2 3 4} {0 0.2 0.6 0.2 0} 0.4] 1.5 1e-9
    }
    model_missing_file {
        model_refused {read_rows build/tests/model_measure/absent.txt} "a missing file"
    }
    model_garbled_file {
        set path [scratch_in model_measure garbled.txt "0 0.1\n1e-9 0.2\n2e-9 nan-ish\n3e-9 0.4\n"]
        model_refused {read_rows $path} "a garbled row"
        set path [scratch_in model_measure ragged.txt "0 0.1\n1e-9 0.2 0.3\n2e-9 0.3\n"]
        model_refused {read_rows $path 2} "a row with three columns"
        set path [scratch_in model_measure short.txt "0 0.1\n"]
        model_refused {read_rows $path} "a single row"
    }
    model_dead_inputs {
        model_refused {step_pole_hz {0 1 2 3} {0.5 0.5 0.5 0.5} 1} "a node that never moves"
        model_refused {unity_gain {10 100 1000} {0.5 0.4 0.1} {0 0 0}} "a loop gain under 1"
        model_refused {undershoot_error 0 100} "a model with no undershoot"
        model_refused {undershoot_error 80 garbled} "a garbled transistor figure"
        model_refused {square_law {0.4 0.5 0.6} {0 0 0} 1e-5 1e-3} "a device that never conducts"
    }
}
