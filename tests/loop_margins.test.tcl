source [file join [file dirname [file normalize [info script]]] .. scripts loop_margins.tcl]
source [file join [file dirname [file normalize [info script]]] support.tcl]

# a row with the closed-loop transfer -T/(1 + T) of the sense loop and the drive ratio equal to it
proc full_row {frequency sense_re sense_im inner_re inner_im} {
    set scale [expr {(1 + $sense_re) * (1 + $sense_re) + $sense_im * $sense_im}]
    set closed_re [expr {-($sense_re * (1 + $sense_re) + $sense_im * $sense_im) / $scale}]
    set closed_im [expr {-$sense_im / $scale}]
    return [list $frequency $sense_re $sense_im $inner_re $inner_im $closed_re $closed_im $sense_re $sense_im]
}

# rows of T0 / ((1 + jf/p1)(1 + jf/p2)...) from 10 Hz to 1 GHz, 20 points a decade, the same on both probes
proc pole_rows {gain poles} {
    set rows {}
    for {set k 0} {$k <= 160} {incr k} {
        set frequency [expr {10 * pow(10, $k / 20.0)}]
        set magnitude $gain
        set phase 0
        foreach pole $poles {
            set magnitude [expr {$magnitude / hypot(1, $frequency / $pole)}]
            set phase [expr {$phase - atan($frequency / $pole)}]
        }
        set re [expr {$magnitude * cos($phase)}]
        set im [expr {$magnitude * sin($phase)}]
        lappend rows [full_row $frequency $re $im $re $im]
    }
    return $rows
}

# rows from points given as frequency, gain in dB and phase in degrees
proc point_rows {sense_points {inner_points {}}} {
    if {![llength $inner_points]} {
        set inner_points $sense_points
    }
    set rows {}
    foreach {frequency sense_db sense_deg} $sense_points {inner_frequency inner_db inner_deg} $inner_points {
        set row [list $frequency]
        foreach db [list $sense_db $inner_db] deg [list $sense_deg $inner_deg] {
            set magnitude [expr {pow(10, $db / 20.0)}]
            set radians [expr {$deg * acos(-1) / 180}]
            lappend row [expr {$magnitude * cos($radians)}] [expr {$magnitude * sin($radians)}]
        }
        lappend rows [full_row {*}$row]
    }
    return $rows
}

# sense columns from one set of rows and inner columns from another
proc mixed_rows {sense_rows inner_rows} {
    set rows {}
    foreach sense $sense_rows inner $inner_rows {
        lappend rows [full_row [lindex $sense 0] {*}[lrange $sense 1 2] {*}[lrange $inner 3 4]]
    }
    return $rows
}

proc rows_text {rows} {
    set text "frequency sense_re sense_im inner_re inner_im closed_re closed_im drive_re drive_im\n"
    foreach row $rows {
        append text [join $row " "] \n
    }
    return $text
}

proc scratch_file {name text} {
    return [scratch_in loop_margins $name $text]
}

proc absent {result args} {
    foreach name $args {
        if {[dict exists $result $name]} {
            error "$name = [dict get $result $name] was given, and no figure was expected"
        }
    }
}

proc run_script {path} {
    set status [catch {exec tclsh scripts/loop_margins.tcl $path 2>@1} output]
    return [list $status $output]
}

# loop gain that a stand-in case in tests/cases has written, which run.tcl runs first
proc case_loop_data {case} {
    set path [file join build tests $case loop_gain.txt]
    if {![file exists $path]} {
        error "$path is missing, the $case case did not write it"
    }
    return [read_loop_data $path]
}

# a file that the reader and the script must both refuse, the script with no figure
proc expect_refused {path what} {
    if {![catch {read_loop_data $path}]} {
        error "$what was read"
    }
    lassign [run_script $path] status output
    if {!$status || [string match *=* $output]} {
        error "the script printed '$output' with status $status"
    }
}

set tests {
    loop_margins_single_pole {
        set result [loop_margins [pole_rows 1000 1e3]]
        near phase_margin_deg [dict get $result phase_margin_deg] 90.06 0.1
        near unity_gain_hz [dict get $result unity_gain_hz] 1e6 1e4
        if {[dict exists $result gain_margin_db]} {
            error "a single pole gave a gain margin"
        }
    }
    loop_margins_two_poles {
        set result [loop_margins [pole_rows 1000 {1e3 1e6}]]
        near phase_margin_deg [dict get $result phase_margin_deg] 51.90 0.2
        near unity_gain_hz [dict get $result unity_gain_hz] 786151 8000
        near inner_phase_margin_deg [dict get $result inner_phase_margin_deg] 51.90 0.2
    }
    loop_margins_three_poles {
        # the probe reads 27 degrees, but (1 + s/p)^3 = -4 puts the closed-loop pair at a damping
        # ratio of 0.1484, and that sets the figure
        set result [loop_margins [pole_rows 4 {1e5 1e5 1e5}]]
        near sense_phase_margin_deg [dict get $result sense_phase_margin_deg] 27.14 0.5
        near damping_ratio [dict get $result damping_ratio] 0.1484 0.005
        near pair_hz [dict get $result pair_hz] 139010 1500
        near phase_margin_deg [dict get $result phase_margin_deg] [equivalent_margin 0.1484] 0.5
        near gain_margin_db [dict get $result gain_margin_db] 6.02 0.15
        near unity_gain_hz [dict get $result unity_gain_hz] 123282 1500
    }
    loop_margins_conditionally_stable {
        set rows [point_rows {
            1e3 40 -90   1e4 35 -170   1e5 30 -200   1e6 20 -200   1e7 10 -120   1e8 -10 -120   1e9 -20 -120
        }]
        set result [probe_loop_margins $rows]
        near phase_margin_deg [dict get $result phase_margin_deg] 60 0.01
        near sense_crossings [dict get $result sense_crossings] 0 0
        near inner_crossings [dict get $result inner_crossings] 0 0
        absent $result gain_margin_db
    }
    loop_margins_worse_crossing_last {
        set rows [point_rows {
            1e3 20 -100   1e4 -10 -100   1e5 10 -150   1e6 -20 -150   1e7 -30 -150
        }]
        set result [probe_loop_margins $rows]
        near phase_margin_deg [dict get $result phase_margin_deg] 30 0.01
        near unity_gain_hz [dict get $result unity_gain_hz] [expr {1e5 * pow(10, 10 / 30.0)}] 20
    }
    loop_margins_worse_crossing_first {
        set rows [point_rows {
            1e3 20 -150   1e4 -10 -150   1e5 10 -100   1e6 -20 -100   1e7 -30 -100
        }]
        set result [probe_loop_margins $rows]
        near phase_margin_deg [dict get $result phase_margin_deg] 30 0.01
        near unity_gain_hz [dict get $result unity_gain_hz] [expr {1e3 * pow(10, 20 / 30.0)}] 1
    }
    loop_margins_worse_probe_sense {
        set rows [point_rows {1e3 20 -140  1e4 -20 -140} {1e3 20 -110  1e4 -20 -110}]
        set result [probe_loop_margins $rows]
        near phase_margin_deg [dict get $result phase_margin_deg] 40 0.01
        near inner_phase_margin_deg [dict get $result inner_phase_margin_deg] 70 0.01
    }
    loop_margins_worse_probe_pass {
        set rows [point_rows {1e3 20 -110  1e4 -20 -110} {1e3 20 -140  1e4 -20 -140}]
        set result [probe_loop_margins $rows]
        near phase_margin_deg [dict get $result phase_margin_deg] 40 0.01
        near sense_phase_margin_deg [dict get $result sense_phase_margin_deg] 70 0.01
    }
    loop_margins_gain_margin_worst_probe {
        set wide {1e3 20 -90  1e4 -10 -170  1e5 -20 -190}
        set narrow {1e3 20 -90  1e4 -10 -170  1e5 -12 -190}
        set result [probe_loop_margins [point_rows $wide $narrow]]
        near sense_gain_margin_db [dict get $result sense_gain_margin_db] 15 0.01
        near inner_gain_margin_db [dict get $result inner_gain_margin_db] 11 0.01
        near gain_margin_db [dict get $result gain_margin_db] 11 0.01
        set result [probe_loop_margins [point_rows $narrow $wide]]
        near gain_margin_db [dict get $result gain_margin_db] 11 0.01
    }
    loop_margins_no_crossing {
        if {![catch {probe_loop_margins [pole_rows 0.5 1e3]}]} {
            error "a loop gain below 0 dB gave margins"
        }
        lassign [run_script [scratch_file flat.txt [rows_text [pole_rows 0.5 1e3]]]] status output
        if {!$status || [string match *=* $output]} {
            error "the script printed '$output' with status $status"
        }
    }
    loop_margins_garbled_file {
        expect_refused [scratch_file garbled.txt "frequency sense_re sense_im inner_re inner_im closed_re closed_im drive_re drive_im\n10 100 -1 100 -1 -1 0 100 -1\n100 10 nan 10 -10 -1 0 10 -10\n"] "a garbled file"
    }
    loop_margins_empty_file {
        expect_refused [scratch_file empty.txt ""] "an empty file"
    }
    loop_margins_falling_frequencies {
        expect_refused [scratch_file falling.txt "10 100 -1 100 -1 -1 0 100 -1\n100 10 -10 10 -10 -1 0 10 -10\n50 1 -1 1 -1 -0.6 0.2 1 -1\n"] "a file with falling frequencies"
    }
    loop_margins_deck_on_stand_in {
        set result [loop_margins [case_loop_data loop_gain_two_pole]]
        foreach probe {sense inner} {
            near ${probe}_phase_margin_deg [dict get $result ${probe}_phase_margin_deg] 66.26 0.2
            near ${probe}_unity_gain_hz [dict get $result ${probe}_unity_gain_hz] 906066 9000
        }
        if {[dict exists $result gain_margin_db]} {
            error "two poles gave a gain margin"
        }
    }
    loop_margins_deck_dead {
        set folder [file join build tests loop_gain_dead]
        if {![file isdirectory $folder]} {
            error "$folder is missing, the loop_gain_dead case did not run"
        }
        lassign [run_script $folder] status output
        if {!$status || [string match *=* $output]} {
            error "the script printed '$output' with status $status"
        }
    }
    loop_margins_deck_five_poles {
        set result [loop_margins [case_loop_data loop_gain_five_pole]]
        foreach probe {sense inner} {
            near ${probe}_phase_margin_deg [dict get $result ${probe}_phase_margin_deg] -197.1 0.5
            near ${probe}_crossings [dict get $result ${probe}_crossings] 1 0
        }
        near phase_margin_deg [dict get $result phase_margin_deg] -197.1 0.5
    }
}

lappend tests loop_margins_inner_dip_returns {
    set rows [point_rows {1e3 60 -90  1e4 40 -100  1e5 20 -105  1e6 0 -110  1e7 -20 -115  1e8 -40 -120  1e9 -60 -125} {
        1e3 40 -90   1e4 35 -170   1e5 30 -200   1e6 20 -200   1e7 10 -120   1e8 -10 -120   1e9 -20 -120
    }]
    set result [probe_loop_margins $rows]
    near inner_phase_margin_deg [dict get $result inner_phase_margin_deg] 60 0.01
    near sense_phase_margin_deg [dict get $result sense_phase_margin_deg] 70 0.01
    near inner_crossings [dict get $result inner_crossings] 0 0
}
lappend tests loop_margins_inner_falls_through {
    set rows [point_rows {1e3 60 -90  1e4 40 -100  1e5 20 -105  1e6 0 -110  1e7 -20 -115  1e8 -40 -120  1e9 -60 -125} {
        1e3 40 -90   1e4 35 -170   1e5 30 -200   1e6 20 -220   1e7 10 -240   1e8 -10 -240   1e9 -20 -240
    }]
    set result [probe_loop_margins $rows]
    near phase_margin_deg [dict get $result phase_margin_deg] -60 0.01
    near inner_crossings [dict get $result inner_crossings] 1 0
    near sense_crossings [dict get $result sense_crossings] 0 0
}
lappend tests loop_margins_sense_falls_through {
    set rows [point_rows {
        1e3 40 -90   1e4 35 -170   1e5 30 -200   1e6 20 -220   1e7 10 -240   1e8 -10 -240   1e9 -20 -240
    } {1e3 60 -90  1e4 40 -100  1e5 20 -105  1e6 0 -110  1e7 -20 -115  1e8 -40 -120  1e9 -60 -125}]
    set result [probe_loop_margins $rows]
    near phase_margin_deg [dict get $result phase_margin_deg] -60 0.01
    near sense_crossings [dict get $result sense_crossings] 1 0
    near inner_crossings [dict get $result inner_crossings] 0 0
}
lappend tests loop_margins_rising_crossing {
    # 180 + 200 is positive, so only the crossing count makes this margin negative
    set rows [point_rows {1e3 60 -90  1e4 40 -100  1e5 20 -105  1e6 0 -110  1e7 -20 -115} {
        1e3 40 170   1e4 30 200   1e5 -10 200   1e6 -20 200   1e7 -30 200
    }]
    set result [probe_loop_margins $rows]
    near inner_crossings [dict get $result inner_crossings] -1 0
    near inner_phase_margin_deg [dict get $result inner_phase_margin_deg] -380 0.01
    near phase_margin_deg [dict get $result phase_margin_deg] -380 0.01
}
lappend tests loop_margins_inner_five_poles {
    set result [loop_margins [mixed_rows [pole_rows 1000 1e3] [pole_rows 1000 {1e6 1e6 1e6 1e6 1e6}]]]
    near inner_phase_margin_deg [dict get $result inner_phase_margin_deg] -197.25 0.5
    near inner_crossings [dict get $result inner_crossings] 1 0
    near sense_phase_margin_deg [dict get $result sense_phase_margin_deg] 90.06 0.1
    near sense_crossings [dict get $result sense_crossings] 0 0
    near phase_margin_deg [dict get $result phase_margin_deg] -197.25 0.5
    absent $result gain_margin_db inner_gain_margin_db
}
lappend tests loop_margins_inner_leading_phase {
    set rows [point_rows {1e3 60 -90  1e4 40 -100  1e5 20 -105  1e6 0 -110  1e7 -20 -115  1e8 -40 -120  1e9 -60 -125} {
        1e3 40 -10   1e4 35 -60   1e5 25 -90   1e6 10 0.6   1e7 -10 0.6   1e8 -30 -20   1e9 -50 -60
    }]
    set result [probe_loop_margins $rows]
    near inner_phase_margin_deg [dict get $result inner_phase_margin_deg] 180.6 0.1
    near inner_crossings [dict get $result inner_crossings] 0 0
    near phase_margin_deg [dict get $result phase_margin_deg] 70 0.01
}
lappend tests loop_margins_gain_margin_past_180 {
    set rows [point_rows {1e3 60 -90  1e4 40 -100  1e5 20 -105  1e6 0 -110  1e7 -20 -115  1e8 -40 -120} {
        1e3 40 -10   1e4 20 0.6   1e5 -20 0.6   1e6 -20 170   1e7 -20 190   1e8 -30 190
    }]
    set result [probe_loop_margins $rows]
    near inner_gain_margin_db [dict get $result inner_gain_margin_db] 20 0.01
    near inner_crossings [dict get $result inner_crossings] 0 0
    near inner_phase_margin_deg [dict get $result inner_phase_margin_deg] 180.6 0.01
}
lappend tests loop_margins_open_at_top {
    set rows [point_rows {1e3 40 -90  1e6 20 -100  1e9 -20 -110} {1e3 40 -90  1e6 10 -60  1e9 5 -20}]
    set result [probe_loop_margins $rows]
    absent $result inner_phase_margin_deg phase_margin_deg
    near sense_phase_margin_deg [dict get $result sense_phase_margin_deg] 75 0.01
}
lappend tests loop_margins_open_at_top_command {
    set rows [point_rows {1e3 40 -90  1e6 10 -60  1e9 5 -20} {1e3 40 -90  1e6 20 -100  1e9 -20 -110}]
    lassign [run_script [scratch_file open_at_top.txt [rows_text $rows]]] status output
    if {$status} {
        error "the script failed with '$output'"
    }
    if {[regexp -line {^(sense_)?phase_margin_deg\s*=} $output]} {
        error "a phase margin was printed: $output"
    }
    if {![regexp -line {^inner_phase_margin_deg = 75\.000$} $output]} {
        error "the inner phase margin is missing: $output"
    }
    if {![regexp -line {^[^=]*sense[^=]*$} $output]} {
        error "no line says why the sense probe has no phase margin: $output"
    }
}

# 60 dB with a pole at 1 kHz and a right-half-plane pair at 1 MHz (damping 0.3) on the inner probe.
# The closed loop has roots at 0.59 MHz +- j1.16 MHz, but the phase rises through the pair and never
# crosses -180 degrees, so a net count that assumes a stable open loop reads a healthy margin.
proc unstable_inner_rows {{closed_from_inner 0}} {
    set rows {}
    foreach row [pole_rows 1000 1e3] {
        lassign $row frequency re im
        set x [expr {$frequency / 1e6}]
        set pair_re [expr {1 - $x * $x}]
        set pair_im [expr {-0.6 * $x}]
        set scale [expr {$pair_re * $pair_re + $pair_im * $pair_im}]
        set inner_re [expr {($re * $pair_re + $im * $pair_im) / $scale}]
        set inner_im [expr {($im * $pair_re - $re * $pair_im) / $scale}]
        set row [full_row $frequency $re $im $inner_re $inner_im]
        if {$closed_from_inner} {
            set closed [full_row $frequency $inner_re $inner_im $inner_re $inner_im]
            set row [lreplace $row 5 6 {*}[lrange $closed 5 6]]
        }
        lappend rows $row
    }
    return $rows
}
lappend tests loop_margins_inner_unstable_open_loop {
    set result [probe_loop_margins [unstable_inner_rows]]
    if {![dict exists $result phase_margin_deg] || [dict get $result phase_margin_deg] >= 0} {
        error "phase_margin_deg = [dict get $result phase_margin_deg], expected a negative margin"
    }
}
dict set listed_misses loop_margins_inner_unstable_open_loop \
    "the net count of -180 degree crossings assumes that the probe's open loop has no right-half-plane pole"

# an inner probe whose gain rises through 1 at low frequency, as the DRIVE break reads below the
# corner of the inductor that opens SENSE; the unity-gain frequency is the crossing near 3 MHz
lappend tests loop_margins_inner_rises_through_one {
    set sense {10 80 -90  1e2 60 -90  1e4 20 -95  1e6 -20 -100  1e7 -40 -110  1e8 -60 -120}
    set inner {10 -6 90  1e2 20 80  1e4 40 0  1e6 10 -100  1e7 -10 -140  1e8 -30 -160}
    set result [probe_loop_margins [point_rows $sense $inner]]
    near inner_phase_margin_deg [dict get $result inner_phase_margin_deg] 60 0.01
    near inner_unity_gain_hz [dict get $result inner_unity_gain_hz] [expr {pow(10, 6.5)}] 1
    near sense_unity_gain_hz [dict get $result sense_unity_gain_hz] 1e5 1
    near phase_margin_deg [dict get $result phase_margin_deg] 60 0.01
}

# rows whose closed-loop column is 1 / (1 + 2 zeta s/w + (s/w)^2) at f0, with healthy probes
proc pair_rows {zeta f0} {
    set rows {}
    foreach row [pole_rows 1000 1e3] {
        set x [expr {[lindex $row 0] / $f0}]
        set re [expr {1 - $x * $x}]
        set im [expr {2 * $zeta * $x}]
        set scale [expr {$re * $re + $im * $im}]
        lset row 5 [expr {$re / $scale}]
        lset row 6 [expr {-$im / $scale}]
        lappend rows $row
    }
    return $rows
}

# a pair of damping 0.22 under probes that read 90 degrees: the pair sets the figure
lappend tests loop_margins_damping_sets_figure {
    set result [loop_margins [pair_rows 0.22 3e6]]
    near sense_phase_margin_deg [dict get $result sense_phase_margin_deg] 90.06 0.1
    near damping_ratio [dict get $result damping_ratio] 0.22 0.01
    near pair_hz [dict get $result pair_hz] 3e6 3e4
    near phase_margin_deg [dict get $result phase_margin_deg] [equivalent_margin 0.22] 0.5
}

# a well-damped pair under an inner probe at 45 degrees: the probe sets the figure
lappend tests loop_margins_probe_sets_figure {
    set sense [pair_rows 0.7 3e6]
    set inner [pole_rows 1000 {1e3 1e6}]
    set rows {}
    foreach row $sense other $inner {
        lappend rows [lreplace $row 3 4 {*}[lrange $other 3 4]]
    }
    set result [loop_margins $rows]
    near inner_phase_margin_deg [dict get $result inner_phase_margin_deg] 51.90 0.2
    near damping_ratio [dict get $result damping_ratio] 0.7 0.02
    near phase_margin_deg [dict get $result phase_margin_deg] 51.90 0.2
}

# a growing pair under healthy probes must give a negative figure
lappend tests loop_margins_growing_pair {
    set result [loop_margins [pair_rows -0.05 5e6]]
    if {[dict get $result phase_margin_deg] >= 0} {
        error "phase_margin_deg = [dict get $result phase_margin_deg], expected a negative margin"
    }
}

# the inner loop of loop_margins_inner_unstable_open_loop with its own closed loop in the closed
# column: the probe count misses it, the fitted pair does not
lappend tests loop_margins_unstable_open_loop_closed {
    set result [loop_margins [unstable_inner_rows 1]]
    if {![dict exists $result phase_margin_deg] || [dict get $result phase_margin_deg] >= 0} {
        error "phase_margin_deg = [dict get $result phase_margin_deg], expected a negative margin"
    }
}

# a closed-loop column that no order fits leaves no figure, with a note
lappend tests loop_margins_fit_undecided {
    set rows {}
    foreach row [pole_rows 1000 1e3] {
        set phase [expr {-2 * acos(-1) * [lindex $row 0] * 20e-9}]
        lset row 5 [expr {cos($phase)}]
        lset row 6 [expr {sin($phase)}]
        lappend rows $row
    }
    set result [loop_margins $rows]
    absent $result phase_margin_deg
    if {![string match "*did not decide*" [dict get $result notes]]} {
        error "no note on the undecided fit: [dict get $result notes]"
    }
}
