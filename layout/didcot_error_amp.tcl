set amp_width 37.4
set amp_height 48.0

# via1 just past the gate contacts, on the side away from the channel
proc amp_gate_via {dev x} {
    lassign [dict get $dev head] lo hi
    lassign [dict get $dev diff] dlo dhi
    if {$lo > $dhi} {
        set y [expr {$hi + 0.15}]
    } else {
        set y [expr {$lo - 0.15}]
    }
    via via1 $x $y
    return $y
}

# one half of the input pair: eleven fingers and one dummy finger on the outer end
proc amp_pair_half {dev side bus} {
    lassign [dict get $dev col] clo chi
    lassign [dict get $dev head] hlo hhi
    set flipped [expr {$hlo < $clo}]

    for {set k 0} {$k <= 12} {incr k} {
        set outer [expr {($side eq "left" && $k == 0) || ($side eq "right" && $k == 12)}]
        if {$outer || $k % 2 == 1} {
            via via2 [column $dev $k] [dict get $bus TAIL]
        } else {
            via via2 [column $dev $k] [dict get $bus drain]
        }
    }

    if {$side eq "left"} {
        set first 1
        set last 11
        set dummy 0
        set outer_x [column $dev 0]
        set x1 0.71
        set x2 [expr {[finger $dev 0] + 0.3}]
    } else {
        set first 0
        set last 10
        set dummy 11
        set outer_x [column $dev 12]
        set x1 [expr {[finger $dev 11] - 0.3}]
        set x2 36.61
    }
    gatestrap $dev [expr {[finger $dev $first] - 0.5}] [expr {[finger $dev $last] + 0.5}]

    # dummy gate to the outer column and the side tie
    rect metal1 $x1 [expr {$hlo - 0.02}] $x2 [expr {$hhi + 0.02}]
    if {$flipped} {
        rect metal1 [expr {$outer_x - 0.15}] [expr {$hlo - 0.02}] [expr {$outer_x + 0.15}] [expr {$clo + 0.1}]
    } else {
        rect metal1 [expr {$outer_x - 0.15}] [expr {$chi - 0.1}] [expr {$outer_x + 0.15}] [expr {$hhi + 0.02}]
    }
}

# gate stubs of one pair half down or up to its channel line
proc amp_pair_gate {dev side positions line} {
    set y [headline $dev]
    foreach p $positions {
        if {$side eq "left"} {
            set x [finger $dev [expr {$p + 1}]]
        } else {
            set x [finger $dev $p]
        }
        via via1 $x $y
        vwire metal2 $x $y $line 0.3
        via via2 $x $line
    }
}

# Column metal2 carried to a metal3 track at y. A short column's metal1 is stretched away from
# the gate contacts, as the kit's pad alone is under the metal1 minimum area.
proc amp_drop {dev k y} {
    lassign [dict get $dev col] lo hi
    lassign [dict get $dev diff] dlo dhi
    lassign [dict get $dev head] hlo hhi
    set x [column $dev $k]
    vwire metal2 $x [expr {min($y, $lo)}] [expr {max($y, $hi)}] 0.2
    via via2 $x $y
    if {$hi - $lo < 0.7} {
        if {$hlo > $dhi} {
            vwire metal1 $x [expr {$lo - 0.3}] $hi
        } else {
            vwire metal1 $x $lo [expr {$hi + 0.3}]
        }
    }
}

# gate contacts joined by metal1 to x, a via1 at x beyond the contacts and metal2 to a track at y
proc amp_gate_drop {dev x y} {
    lassign [dict get $dev head] lo hi
    lassign [dict get $dev gate] gl gr
    rect metal1 [expr {min($x - 0.18, $gl)}] $lo [expr {max($x + 0.18, $gr)}] $hi
    lassign [dict get $dev diff] dlo dhi
    if {$lo > $dhi} {
        set yv [expr {$hi + 0.15}]
    } else {
        set yv [expr {$lo - 0.15}]
    }
    via via1 $x $yv
    vwire metal2 $x [expr {min($y, $yv) - 0.22}] [expr {max($y, $yv) + 0.22}] 0.36
    via via2 $x $y
}

# diode: gate contacts joined to column k
proc amp_diode {dev k} {
    lassign [dict get $dev head] lo hi
    lassign [dict get $dev col] clo chi
    lassign [dict get $dev gate] gl gr
    set x [column $dev $k]
    rect metal1 [expr {min($x - 0.08, $gl)}] $lo [expr {max($x + 0.08, $gr)}] $hi
    vwire metal1 $x [expr {min($lo, $clo)}] [expr {max($hi, $chi)}] 0.16
}

# enable clamp and READY latch, an NMOS row over the tail mirror and a PMOS row under the pins
proc amp_clamp_draw {vss_x out_x en_x vin_x ready_x} {
    set nmos sg13_lv_nmos
    set pmos sg13_lv_pmos
    set vss_line 40.22
    set waiting_line 42.1
    set gate_line 42.7
    set pending_line 43.3
    set ready_line 43.9
    set out_line 44.5
    set en_line 45.15
    set vin_tie 47.32

    # ties
    ptap 0.5 40.0 36.8 40.44
    stack 1 4 $vss_x $vss_line
    rect nwell 0.3 44.6 37.0 47.9
    ntap 0.61 47.1 36.69 47.54
    stack 1 4 $vin_x $vin_tie

    # nmos row, channels from 40.85 up
    set off [mos xmcoff $nmos 0.3 0.13 1 3.6 41.095]
    set replica [mos xmcreplica $nmos 1 0.5 1 5.6 41.445]
    set unit [mos xmcunit $nmos 1 4 1 9.2 41.445]
    set clamp [mos xmclamp $nmos 1 0.5 4 14.8 41.445]
    set pass [mos xmrpass $nmos 0.3 0.13 1 18.0 41.095]
    set ground [mos xmrground $nmos 0.3 0.13 1 19.3 41.095]
    set sense [mos xmrsense $nmos 1 4 1 23.0 41.445]
    set hold [mos xmrhold $nmos 0.3 2 1 27.6 41.095]
    set invn [mos xmrinvn $nmos 0.5 0.13 1 32.0 41.195]
    set waitn [mos xmrwaitn $nmos 0.3 0.13 1 34.6 41.095]

    # pmos row, channels up to 46.6, gate contacts below
    set ref [mos xmcref $pmos 0.3 10 1 7.6 46.355 1]
    set trip [mos xmrtrip $pmos 0.3 16 1 23.0 46.355 1]
    set waitp [mos xmrwaitp $pmos 0.3 0.13 1 32.0 46.355 1]
    set reset [mos xmrreset $pmos 1 0.13 1 33.3 46.005 1]
    set invp [mos xmrinvp $pmos 1 0.13 1 35.6 46.005 1]

    # clamp reference and replica
    amp_drop $off 0 $gate_line
    tie_column $off 1 $vss_line
    amp_gate_drop $off 4.4 $ready_line
    amp_drop $replica 0 $gate_line
    amp_diode $replica 0
    hwire metal1 41.3 [column $replica 1] [column $unit 0] 0.2
    amp_diode $unit 0
    tie_column $unit 1 $vss_line
    amp_drop $ref 0 $gate_line
    tie_column $ref 1 $vin_tie
    amp_gate_drop $ref 7.6 $ready_line

    # clamp follower, drains to VIN below the row and sources to OUT above it
    gatestrap $clamp 12.86
    amp_gate_drop $clamp 13.04 $gate_line
    foreach k {0 2 4} {
        amp_drop $clamp $k $vss_line
    }
    foreach k {1 3} {
        amp_drop $clamp $k $out_line
    }
    hwire metal3 $vss_line [column $clamp 0] $vin_x
    via via3 $vin_x $vss_line
    hwire metal3 $gate_line [column $ref 0] 13.04

    # sense gate, passed from OUT until READY and then grounded
    amp_drop $pass 0 $out_line
    amp_gate_drop $pass 17.2 $waiting_line
    hwire metal1 41.0 [column $pass 1] [column $ground 0] 0.16
    vwire metal2 [column $pass 1] 40.3 41.08 0.2
    amp_drop $ground 0 $gate_line
    tie_column $ground 1 $vss_line
    amp_gate_drop $ground 20.1 $ready_line
    amp_gate_drop $sense 21.4 $gate_line
    hwire metal3 $gate_line [column $ground 0] 21.4

    # latch
    amp_drop $sense 0 $pending_line
    tie_column $sense 1 $vss_line
    amp_drop $hold 0 $pending_line
    tie_column $hold 1 $vss_line
    amp_gate_drop $hold 27.6 $ready_line
    amp_drop $invn 0 $ready_line
    tie_column $invn 1 $vss_line
    amp_gate_drop $invn 32.85 $pending_line
    amp_drop $trip 0 $pending_line
    tie_column $trip 1 $vin_tie
    amp_gate_drop $trip 23.0 $ready_line
    amp_drop $reset 0 $pending_line
    tie_column $reset 1 $vin_tie
    amp_gate_drop $reset 33.9 $en_line
    amp_drop $invp 0 $ready_line
    tie_column $invp 1 $vin_tie
    amp_gate_drop $invp 36.4 $pending_line
    tie_column $waitp 0 $vin_tie
    amp_drop $waitp 1 $waiting_line
    amp_gate_drop $waitp [column $waitp 0] $ready_line
    amp_drop $waitn 0 $waiting_line
    tie_column $waitn 1 $vss_line
    amp_gate_drop $waitn 35.4 $ready_line

    # tracks to the block's lines
    hwire metal3 $pending_line [column $trip 0] 36.4
    hwire metal3 $ready_line 4.4 35.4
    hwire metal3 $waiting_line 17.2 [column $waitn 0]
    via via3 $ready_x $ready_line
    hwire metal3 $out_line [column $clamp 1] $out_x
    via via3 $out_x $out_line
    hwire metal3 $en_line $en_x 33.9
    via via3 $en_x $en_line
    return $ready_line
}

proc amp_draw {} {
    global amp_width amp_height pins size

    set vss_x 2.5
    set inn_x 12.0
    set ibias_x 17.11
    set tail_x 18.66
    set inp_x 25.3
    set disable_x 28.855
    set out_x 29.845
    set en_x 31.6
    set drain_x 33.5
    set vin_x 35.0
    set ready_x 20.0
    set top [expr {$amp_height - 0.5}]

    # nmos row
    ptap 0.5 0.3 36.8 0.74
    set mirror [mos xm10 sg13_lv_nmos 1 4 4 18.66 1.735]
    set xm17 [mos xm17 sg13_lv_nmos 0.3 0.13 1 28.6 1.385]
    set xm18 [mos xm18 sg13_lv_nmos 0.5 0.13 1 30.1 1.485]
    set xm15 [mos xm15 sg13_lv_nmos 2 0.5 1 31.5 2.235]
    set mirror_line 4.3
    set out_line 4.9

    # nmos mirror: out, diode, diode, out
    lassign [dict get $mirror col] clo chi
    gatestrap $mirror
    foreach k {1 3} {
        vwire metal1 [column $mirror $k] 0.52 [expr {$clo + 0.2}]
    }
    set x [column $mirror 2]
    vwire metal1 $x [expr {$chi - 0.1}] [expr {[headline $mirror] + 0.1}]
    vwire metal2 $x $clo $mirror_line 0.2
    via via2 $x $mirror_line
    foreach k {0 4} {
        set x [column $mirror $k]
        vwire metal2 $x $clo $out_line 0.2
        via via2 $x $out_line
    }
    hwire metal3 $mirror_line [column $mirror 2] 31.06
    hwire metal3 $out_line [column $mirror 0] $out_x
    via via3 $out_x $out_line

    # disable inverter nmos
    vwire metal1 [column $xm17 0] 0.52 1.3
    lassign [dict get $xm17 head] hlo hhi
    rect metal1 [expr {28.6 - 0.13}] $hlo [expr {28.6 + 0.13}] 2.7
    stack 1 3 28.6 2.7 1
    set x [column $xm17 1]
    vwire metal2 $x 1.29 2.09 0.2
    stack 2 4 $x 2.09
    hwire metal2 2.09 $x 30.1
    vwire metal1 $x 0.95 1.3
    vwire metal2 [column $xm17 0] 0.7 1.3 0.2
    vwire metal4 $disable_x 2.09 37.47

    # out to mirror reset switch
    amp_gate_via $xm18 30.1
    stack 2 4 [column $xm18 0] 1.39
    hwire metal1 1.39 [column $xm18 1] [column $xm15 0]
    vwire metal2 [column $xm18 1] 0.7 1.4 0.2

    # input drain to mirror switch
    gatestrap $xm15
    stack 1 4 $en_x 3.59
    set x [column $xm15 0]
    vwire metal2 $x 2.0 $mirror_line 0.2
    via via2 $x $mirror_line
    set x [column $xm15 1]
    stack 2 3 $x 1.6
    hwire metal3 1.6 $x $drain_x
    via via3 $drain_x 1.6
    hwire metal3 2.7 28.6 $en_x
    via via3 $en_x 2.7

    # input pair well and tie ring
    # The pair's bulk is TAIL in the schematic, so it gets a well of its own and its dummy
    # fingers are tied to TAIL as well, which lets LVS drop them.
    rect nwell 0.3 5.4 37.02 30.19
    ntap 0.61 5.71 36.71 6.15
    ntap 0.61 29.44 36.71 29.88
    ntapv 0.61 6.15 1.05 29.44
    ntapv 36.27 6.15 36.71 29.44
    foreach x {0.83 36.49} {
        rect metal1 [expr {$x - 0.12}] 5.9 [expr {$x + 0.12}] 6.3
        rect metal1 [expr {$x - 0.12}] 29.3 [expr {$x + 0.12}] 29.7
    }

    # input pair, cross-quad: inp inn over inn inp
    set bottom_left [mos xm9b sg13_lv_pmos 10 1 12 9.93 11.695]
    set bottom_right [mos xm8b sg13_lv_pmos 10 1 12 27.39 11.695]
    set top_left [mos xm8a sg13_lv_pmos 10 1 12 9.93 23.895 1]
    set top_right [mos xm9a sg13_lv_pmos 10 1 12 27.39 23.895 1]
    set inn_line 17.47
    set inp_line 18.12
    lassign {8.6 11.6 14.6} bottom_inp bottom_tail bottom_out
    lassign {20.99 23.99 26.99} top_out top_tail top_inp

    amp_pair_half $bottom_left left [dict create TAIL $bottom_tail drain $bottom_out]
    amp_pair_half $bottom_right right [dict create TAIL $bottom_tail drain $bottom_inp]
    amp_pair_half $top_left left [dict create TAIL $top_tail drain $top_inp]
    amp_pair_half $top_right right [dict create TAIL $top_tail drain $top_out]
    foreach y [list $bottom_inp $bottom_tail $bottom_out $top_out $top_tail $top_inp] {
        hwire metal3 $y 1.4 35.92 0.6
    }

    amp_pair_gate $bottom_left left {2 8} $inn_line
    amp_pair_gate $bottom_right right {2 8} $inp_line
    amp_pair_gate $top_left left {1 9} $inp_line
    amp_pair_gate $top_right right {1 9} $inn_line
    hwire metal3 $inn_line 4.5 33.0
    hwire metal3 $inp_line 4.5 33.0
    via via3 $inn_x $inn_line
    via via3 $inp_x $inp_line

    foreach y [list $bottom_tail $top_tail 34.8] {
        via via3 $tail_x $y
    }
    vwire metal4 $tail_x $bottom_tail 34.8
    foreach y [list $bottom_out $top_out] {
        via via3 $out_x $y
    }
    foreach y [list $bottom_inp $top_inp] {
        via via3 $drain_x $y
    }
    vwire metal4 $drain_x 1.6 $top_inp

    # tail mirror well, 1.8 um clear of the pair's well: dummy out out diode out out out dummy
    rect nwell 0.3 32.05 37.0 39.3
    ntap 0.61 37.25 36.69 37.69
    set tie_y 37.47
    for {set i 0} {$i < 8} {incr i} {
        set cx [expr {7.81 + 3.1 * $i}]
        set unit [mos xm1_$i sg13_lv_pmos 4 2 1 $cx 34.705 1]
        lassign [dict get $unit col] clo chi
        set drain [column $unit 0]
        set source [column $unit 1]
        vwire metal1 $source [expr {$chi - 0.1}] $tie_y
        if {$i == 0 || $i == 7} {
            vwire metal1 $drain [expr {$chi - 0.1}] $tie_y
            set x [expr {$i == 0 ? $drain : $source}]
            rect metal1 [expr {min($x - 0.15, $cx - 0.5)}] 32.48 [expr {max($x + 0.15, $cx + 0.5)}] 32.68
            rect metal1 [expr {$x - 0.15}] 32.48 [expr {$x + 0.15}] [expr {$clo + 0.1}]
        } elseif {$i == 3} {
            vwire metal1 $drain 32.58 [expr {$clo + 0.1}]
        } else {
            via via2 $drain 34.8
        }
    }
    rect metal1 9.91 32.48 27.41 32.68
    hwire metal3 34.8 9.72 25.22 0.6
    stack 1 4 $ibias_x 32.58

    # enable switches
    set xm7 [mos xm7 sg13_lv_pmos 0.5 0.5 1 17.55 38.485]
    set xm14 [mos xm14 sg13_lv_pmos 0.3 10 1 24.655 38.385]
    set xm16 [mos xm16 sg13_lv_pmos 0.3 0.13 1 30.855 38.385]
    set en_y 39.35
    foreach dev [list $xm7 $xm14 $xm16] source {1 0 1} {
        lassign [dict get $dev col] clo chi
        vwire metal1 [column $dev $source] $tie_y [expr {$clo + 0.1}]
        vwire metal2 [column $dev $source] 37.6 [expr {$clo + 0.1}] 0.2
        set x [finger $dev 0]
        set y [amp_gate_via $dev $x]
        vwire metal2 $x $y $en_y 0.36
    }
    hwire metal2 $en_y 17.55 $en_x
    stack 2 4 $en_x $en_y
    stack 2 4 [column $xm7 0] 38.39
    stack 2 4 [column $xm14 1] 38.29
    vwire metal1 [column $xm14 1] 37.95 38.3
    vwire metal2 [column $xm14 1] 38.07 38.51 0.36
    vwire metal1 [column $xm16 0] 37.95 38.3
    set x [column $xm16 0]
    vwire metal2 $x $tie_y 38.29 0.2
    via via2 $x $tie_y
    hwire metal3 $tie_y $disable_x $x
    via via3 $disable_x $tie_y
    stack 1 4 $vin_x $tie_y

    set ready_line [amp_clamp_draw $vss_x $out_x $en_x $vin_x $ready_x]

    # lines up to the pins
    vwire metal4 $vss_x 0.52 $top
    stack 1 4 $vss_x 0.52
    vwire metal4 $inn_x $inn_line $top
    vwire metal4 $ibias_x 32.58 $top
    vwire metal4 $inp_x $inp_line $top
    vwire metal4 $out_x 1.39 $top
    vwire metal4 $en_x 2.7 $top
    vwire metal4 $vin_x $tie_y $top
    vwire metal4 $ready_x $ready_line $top
    foreach net {VSS INN IBIAS INP OUT EN VIN READY} \
        x [list $vss_x $inn_x $ibias_x $inp_x $out_x $en_x $vin_x $ready_x] {
        pin $net metal4 $x $top
        dict set pins didcot_error_amp $net [list $x $top]
    }
    dict set size didcot_error_amp [list $amp_width $amp_height]
}

block didcot_error_amp amp_draw
