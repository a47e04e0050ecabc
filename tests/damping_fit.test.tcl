source [file join [file dirname [file normalize [info script]]] .. scripts damping_fit.tcl]
source [file join [file dirname [file normalize [info script]]] support.tcl]

# gain times the factors from 10 Hz to 1 GHz, 20 points a decade, as {frequencies reals imaginaries};
# a factor is {pole HZ}, {zero HZ}, {pair HZ ZETA} or {zero_pair HZ ZETA}, each 1 at DC, and a
# negative HZ or ZETA puts it in the right half-plane
proc damping_transfer {gain factors} {
    set frequencies {}
    set reals {}
    set imaginaries {}
    for {set k 0} {$k <= 160} {incr k} {
        set frequency [expr {10 * pow(10, $k / 20.0)}]
        set re $gain
        set im 0.0
        foreach factor $factors {
            lassign $factor kind hz zeta
            set x [expr {$frequency / $hz}]
            if {$kind in {pole zero}} {
                set a 1.0
                set b $x
            } else {
                set a [expr {1 - $x * $x}]
                set b [expr {2 * $zeta * $x}]
            }
            if {$kind in {pole pair}} {
                set size [expr {$a * $a + $b * $b}]
                set a [expr {$a / $size}]
                set b [expr {-$b / $size}]
            }
            set product [expr {$re * $a - $im * $b}]
            set im [expr {$re * $b + $im * $a}]
            set re $product
        }
        lappend frequencies $frequency
        lappend reals $re
        lappend imaginaries $im
    }
    return [list $frequencies $reals $imaginaries]
}

# -T/(1 + T) from the loop gain T
proc damping_closed_loop {samples} {
    lassign $samples frequencies reals imaginaries
    set closed_re {}
    set closed_im {}
    foreach re $reals im $imaginaries {
        set size [expr {(1 + $re) ** 2 + $im * $im}]
        lappend closed_re [expr {-($re * (1 + $re) + $im * $im) / $size}]
        lappend closed_im [expr {-$im / $size}]
    }
    return [list $frequencies $closed_re $closed_im]
}

proc damping_of {gain factors} {
    return [closed_loop_damping {*}[damping_transfer $gain $factors]]
}

proc damping_refused {what script} {
    if {![catch {uplevel 1 $script}]} {
        error "$what was accepted"
    }
}

set tests {
    damping_fit_known_answer {
        set result [damping_of 1.0 {{zero 5e6} {pole 1e6} {pair 3e6 0.22} {pair 20e6 0.6} {pole 150e6}}]
        near damping_ratio [dict get $result damping_ratio] 0.22 0.02
        near pair_hz [dict get $result pair_hz] 3e6 9e4
    }
    damping_fit_single_pair {
        set result [damping_of 1.0 {{pair 5e6 0.5} {pole 200e6}}]
        near damping_ratio [dict get $result damping_ratio] 0.5 0.02
        near damping_margin_deg [dict get $result damping_margin_deg] 51.8 1.5
        near pair_hz [dict get $result pair_hz] 5e6 1.5e5
    }
    damping_fit_low_pair_first {
        set result [damping_of 1.0 {{zero 8e6} {pair 3e6 0.22} {pair 20e6 0.6} {pole 150e6}}]
        near damping_ratio [dict get $result damping_ratio] 0.22 0.02
        near pair_hz [dict get $result pair_hz] 3e6 9e4
    }
    damping_fit_low_pair_last {
        set result [damping_of 1.0 {{zero 8e6} {pair 3e6 0.6} {pair 20e6 0.22} {pole 150e6}}]
        near damping_ratio [dict get $result damping_ratio] 0.22 0.02
        near pair_hz [dict get $result pair_hz] 20e6 6e5
    }
    damping_fit_growing_pair {
        set result [damping_of 1.0 {{pair 4e6 -0.05} {pair 30e6 0.7} {pole 100e6}}]
        set zeta [dict get $result damping_ratio]
        set margin [dict get $result damping_margin_deg]
        if {$zeta >= 0 || $margin >= 0} {
            error "damping_ratio = $zeta and damping_margin_deg = $margin, expected both negative"
        }
        near damping_ratio $zeta -0.05 0.02
        near pair_hz [dict get $result pair_hz] 4e6 1.2e5
    }
    damping_fit_growing_real_pole {
        set result [damping_of 1.0 {{pole 1e6} {pole -5e6} {pair 20e6 0.6}}]
        near damping_ratio [dict get $result damping_ratio] -1 0
        near pair_hz [dict get $result pair_hz] 5e6 1.5e5
        if {[dict get $result damping_margin_deg] >= 0} {
            error "damping_margin_deg = [dict get $result damping_margin_deg], expected a negative margin"
        }
    }
    damping_fit_five_pole_loop {
        # T = 1000 / (1 + s / 2pi 1 MHz)^5 closes with a growing pair at 3.226 MHz, damping ratio -0.688,
        # and its 100 dB a decade fall above 1 MHz makes a stiff fit
        set result [closed_loop_damping {*}[damping_closed_loop [damping_transfer 1000 {{pole 1e6} {pole 1e6} {pole 1e6} {pole 1e6} {pole 1e6}}]]]
        near damping_ratio [dict get $result damping_ratio] -0.688 0.02
        near pair_hz [dict get $result pair_hz] 3.226e6 1e5
    }
    damping_fit_doublet_set_aside {
        # the zero pair sits 0.1 % above the pole pair, so the pair carries about 0.3 % of the transfer
        set result [damping_of 1.0 {{pair 2e6 0.5} {pair 8e6 0.02} {zero_pair 8.008e6 0.02} {pole 100e6}}]
        near damping_ratio [dict get $result damping_ratio] 0.5 0.02
        near pair_hz [dict get $result pair_hz] 2e6 6e4
    }
    damping_fit_real_poles_only {
        set result [damping_of 1.0 {{pole 1e5} {pole 3e6} {pole 40e6}}]
        foreach figure {damping_ratio pair_hz damping_margin_deg} {
            if {[dict exists $result $figure]} {
                error "$figure = [dict get $result $figure] was given for a loop with real poles only"
            }
        }
        if {![string match "*no complex pair*" [dict get $result notes]]} {
            error "no note says the loop showed no complex pair: [dict get $result notes]"
        }
    }
    damping_fit_poor_fit_raises {
        # a 20 ns delay turns the phase 18 times between 100 MHz and 1 GHz, more than order 14 can follow
        lassign [damping_transfer 1.0 {{pair 3e6 0.3}}] frequencies reals imaginaries
        set delayed_re {}
        set delayed_im {}
        foreach frequency $frequencies re $reals im $imaginaries {
            set angle [expr {-2 * acos(-1) * $frequency * 20e-9}]
            lappend delayed_re [expr {$re * cos($angle) - $im * sin($angle)}]
            lappend delayed_im [expr {$re * sin($angle) + $im * cos($angle)}]
        }
        damping_refused "a loop that no order fits" {
            closed_loop_damping $frequencies $delayed_re $delayed_im
        }
    }
    damping_fit_vector_fit_poles {
        set fit [vector_fit {*}[damping_transfer 1.0 {{pair 3e6 0.22} {pole 50e6}}] 4]
        if {[dict get $fit error] > 1e-6} {
            error "error = [dict get $fit error] for a transfer that the order fits exactly"
        }
        set omega [expr {2 * acos(-1) * 3e6}]
        set found 0
        foreach pole [dict get $fit poles] {
            lassign $pole re im
            if {abs($re + 0.22 * $omega) < 1e-6 * $omega && abs($im - sqrt(1 - 0.22 * 0.22) * $omega) < 1e-6 * $omega} {
                incr found
            }
        }
        if {$found != 1} {
            error "the 3 MHz pair is not among the poles [dict get $fit poles]"
        }
    }
    damping_fit_equivalent_margin {
        near margin(0.42) [equivalent_margin 0.42] 45.0 0.1
        near margin(0.48) [equivalent_margin 0.48] 50.2 0.1
        near margin(0.55) [equivalent_margin 0.55] 55.7 0.1
        near margin(-0.42) [equivalent_margin -0.42] -45.0 0.1
        near margin(0) [equivalent_margin 0] 0 1e-9
    }
    damping_fit_garbled_input {
        lassign [damping_transfer 1.0 {{pair 3e6 0.3}}] frequencies reals imaginaries
        damping_refused "lists of unequal length" {
            closed_loop_damping $frequencies [lrange $reals 1 end] $imaginaries
        }
        damping_refused "a non-number" {
            closed_loop_damping $frequencies [lreplace $reals 40 40 1.0e] $imaginaries
        }
        damping_refused "a NaN" {
            vector_fit $frequencies [lreplace $reals 40 40 NaN] $imaginaries 10
        }
        damping_refused "frequencies that do not rise" {
            closed_loop_damping [lreplace $frequencies 40 41 [lindex $frequencies 41] [lindex $frequencies 40]] \
                $reals $imaginaries
        }
        damping_refused "too few points" {
            closed_loop_damping [lrange $frequencies 0 9] [lrange $reals 0 9] [lrange $imaginaries 0 9]
        }
        damping_refused "too few points for the order" {
            vector_fit [lrange $frequencies 0 9] [lrange $reals 0 9] [lrange $imaginaries 0 9] 10
        }
    }
}
