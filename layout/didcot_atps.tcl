proc atps_device {inst type w l nf left bottom {flip 0}} {
    set x [expr {$left + $nf * ($l + 0.38) / 2.0 + 0.15}]
    if {$flip} {
        set y [expr {$bottom + $w / 2.0 - 0.095}]
    } else {
        set y [expr {$bottom + $w / 2.0 + 0.095}]
    }
    return [mos $inst $type $w $l $nf $x $y $flip]
}

# column metal2 carried to a track at y, with the via2 there
proc atps_drop {dev k y} {
    lassign [dict get $dev col] lo hi
    set x [column $dev $k]
    vwire metal2 $x [expr {min($y, $lo)}] [expr {max($y, $hi)}] 0.2
    via via2 $x $y
}

# gate contact of one finger joined by metal1 to x
proc atps_gate {dev k x} {
    lassign [dict get $dev head] lo hi
    set f [finger $dev $k]
    rect metal1 [expr {min($x, $f - 0.08)}] [expr {$lo - 0.02}] [expr {max($x, $f + 0.08)}] \
        [expr {$hi + 0.02}]
}

# metal1 from y to a turn, then metal2 from the turn to a metal3 track
proc atps_riser {x y turn track {width 0.2}} {
    vwire metal1 $x $y $turn
    via via1 $x $turn
    vwire metal2 $x $turn $track $width
    via via2 $x $track
}

# drawn in a proc so that its names stay out of the global namespace
proc atps_draw {} {
    global pins size
    set nmos sg13_lv_nmos
    set pmos sg13_lv_pmos
    set width 117.0
    set height 37.0
    set top [expr {$height - 0.5}]

    # gate capacitors on compare
    set caps {}
    foreach row {1 2} bottom {0.99 12.39} {
        lappend caps [atps_device xmcap_row$row $nmos 10 10 6 0.99 $bottom]
    }
    ptap 0.2 0.2 64.36 0.64
    ptap 0.2 11.6 64.36 12.04
    ptap 0.2 23.0 64.36 23.44
    # vss rail on the middle tie
    hwire metal1 11.82 0.2 64.36 0.4
    set vss_rail 23.22
    ptapv 0.2 0.2 0.64 23.44
    ptapv 63.92 0.2 64.36 28.94
    foreach dev $caps tie {0.42 11.82} {
        for {set k 0} {$k <= 6} {incr k} {
            tie_column $dev $k $tie
        }
        gatestrap $dev
    }

    # pmos mirror from ibias, diode in the middle
    set base 25.0
    set keepleft [atps_device xmkeep_left $pmos 10 2 2 1.0 $base 1]
    set thresholdleft [atps_device xmthreshold_left $pmos 7 2 1 6.56 $base 1]
    set bias [atps_device xmbias $pmos 2 2 1 9.74 $base 1]
    set thresholdright [atps_device xmthreshold_right $pmos 7 2 1 12.92 $base 1]
    set keepright [atps_device xmkeep_right $pmos 10 2 2 16.1 $base 1]
    set mirror [list $keepleft $thresholdleft $bias $thresholdright $keepright]

    # switches, diodes and logic in the well, tops aligned
    set crest 26.1
    set enable [atps_device xmenable $pmos 0.5 0.5 1 22.16 [expr {$crest - 0.5}]]
    set off [atps_device xmoff $pmos 1 0.13 1 24.34 [expr {$crest - 1}]]
    set diodes [atps_device xmdiode $pmos 0.6 0.13 8 26.15 [expr {$crest - 0.6}]]
    set inverterp [atps_device xminvp $pmos 0.5 0.13 1 31.53 [expr {$crest - 0.5}]]
    set nandp [atps_device xmnandp $pmos 0.5 0.13 2 33.34 [expr {$crest - 0.5}]]

    # logic and switches outside the well
    set nandn [atps_device xmnandn $nmos 0.5 0.13 2 35.66 [expr {$crest - 0.5}]]
    set invertern [atps_device xminvn $nmos 0.5 0.13 1 37.98 [expr {$crest - 0.5}]]
    set clamp [atps_device xmclamp $nmos 0.5 0.13 1 39.79 [expr {$crest - 0.5}]]
    set switch [atps_device xmswitch $nmos 4 0.13 1 41.6 23.79]

    # nmos mirror onto compare, diode in the middle
    set downleft [atps_device xmdown_left $nmos 3.75 1 4 43.5 23.79]
    set downdiode [atps_device xmdowndiode $nmos 0.5 1 1 49.72 27.04]
    set downright [atps_device xmdown_right $nmos 3.75 1 4 51.8 23.79]

    # inputs
    set input [atps_device xminput $nmos 1 4 4 40.96 29.3]
    ptap 40.7 28.5 64.36 28.94

    # well and its ties
    set vin_low 24.52
    set vin_high 35.57
    rect nwell 0.2 24.0 35.16 36.1
    ntap 0.6 35.35 21.9 35.79
    ntap 21.4 24.3 34.6 24.74
    vwire metal1 21.6 $vin_low $vin_high

    # mirror wiring
    set ibias 24.78
    rect metal1 [lindex [dict get $keepleft gate] 0] [expr {$ibias - 0.1}] \
        [lindex [dict get $keepright gate] 1] [expr {$ibias + 0.1}]
    tie_column $bias 0 $ibias
    foreach dev $mirror sources {{1} {1} {1} {0} {1}} {
        foreach k $sources {
            tie_column $dev $k $vin_high
        }
    }
    set track_ibias 27.5
    set track_on 28.1
    set track_off 28.7
    set track_compare 29.6
    set track_source 30.2
    set track_enable 30.8
    set track_out 33.5
    set track_down 25.6
    set track_bias 32.2
    set track_range 32.8
    set track_nand 34.1
    set track_stack 34.7
    foreach dev [list $keepleft $keepright] {
        atps_drop $dev 0 $track_out
        atps_drop $dev 2 $track_out
    }
    atps_drop $thresholdleft 0 $track_compare
    atps_drop $thresholdright 1 $track_compare
    atps_drop $bias 0 $track_ibias

    # small pmos wiring
    foreach dev [list $enable $off $inverterp] k {1 0 0} {
        tie_column $dev $k $vin_low
    }
    tie_column $nandp 1 $vin_low
    for {set k 1} {$k < 8} {incr k 2} {
        tie_column $diodes $k $vin_low
    }
    lassign [dict get $diodes head] lo hi
    rect metal1 26.15 [expr {$lo - 0.02}] 30.53 [expr {$hi + 0.02}]
    for {set k 0} {$k <= 8} {incr k 2} {
        tie_column $diodes $k [headline $diodes]
        atps_drop $diodes $k $track_out
    }
    atps_drop $off 1 $track_out
    atps_drop $enable 0 $track_ibias
    atps_gate $enable 0 [finger $off 0]
    via via1 23.84 [headline $off]
    vwire metal2 23.84 [headline $off] $track_on 0.2
    via via2 23.84 $track_on

    # nand and inverter
    foreach dev [list $nandn $invertern $clamp] k {0 1 1} {
        tie_column $dev $k $vss_rail
    }
    tie_column $switch 0 $vss_rail
    atps_drop $inverterp 1 $track_on
    atps_drop $invertern 0 $track_on
    atps_drop $nandp 0 $track_off
    atps_drop $nandp 2 $track_nand
    atps_drop $nandn 2 $track_off
    atps_drop $nandn 1 $track_stack
    atps_drop $clamp 0 $track_compare
    atps_drop $switch 1 $track_source

    atps_gate $inverterp 0 31.03
    via via1 31.03 [headline $inverterp]
    vwire metal2 31.03 [headline $inverterp] $track_off 0.2
    via via2 31.03 $track_off

    atps_gate $invertern 0 [finger $clamp 0]
    via via1 39.29 [headline $clamp]
    vwire metal2 39.29 [headline $clamp] $track_off 0.2
    via via2 39.29 $track_off

    atps_gate $nandp 0 32.84
    via via1 32.84 [headline $nandp]
    vwire metal2 32.84 [headline $nandp] $track_enable 0.2
    via via2 32.84 $track_enable
    atps_gate $nandn 1 37.48
    via via1 37.48 [headline $nandn]
    vwire metal2 37.48 [headline $nandn] $track_enable 0.2
    via via2 37.48 $track_enable

    atps_gate $nandp 1 [finger $nandn 0]
    stack 1 4 35.16 [headline $nandn]

    atps_gate $switch 0 41.1
    stack 1 3 41.1 $track_on

    # nmos mirror wiring
    lassign [dict get $downleft head] lo hi
    rect metal1 [lindex [dict get $downleft gate] 0] [expr {$lo - 0.02}] \
        [lindex [dict get $downright gate] 1] [expr {$hi + 0.02}]
    tie_column $downdiode 0 [headline $downleft]
    tie_column $downdiode 1 $vss_rail
    foreach dev [list $downleft $downright] {
        foreach k {1 3} {
            tie_column $dev $k $vss_rail
        }
        foreach k {0 2 4} {
            atps_drop $dev $k $track_down
        }
    }
    set link [column $downdiode 0]
    foreach dev $caps {
        via via1 $link [headline $dev]
    }
    vwire metal2 $link [headline [lindex $caps 0]] $track_compare 0.2

    # input wiring
    foreach k {0 2 4} {
        atps_drop $input $k $track_compare
    }
    foreach k {1 3} {
        atps_drop $input $k $track_source
    }
    gatestrap $input
    set inlink [expr {round([finger $input 2] * 1000) / 1000.0}]
    vwire metal1 $inlink [headline $input] 31.2
    stack 1 4 $inlink 31.2

    # ramp capacitor, two halves
    set capa [atps_device xmrampcap_a $nmos 15 20 1 66.0 1.0]
    set capb [atps_device xmrampcap_b $nmos 15 20 1 66.0 17.4]
    ptap 64.0 0.2 [expr {$width - 0.2}] 0.64
    ptap 64.4 16.6 86.8 17.04
    ptap 64.4 33.0 86.8 33.44
    ptapv 64.36 0.2 65.0 33.44
    foreach k {0 1} {
        tie_column $capa $k 0.42
        tie_column $capb $k 16.82
    }
    gatestrap $capa
    gatestrap $capb
    set link [finger $capa 0]
    via via1 $link [headline $capa]
    via via1 $link [headline $capb]
    vwire metal2 $link 13.0 [headline $capb]
    via via2 $link 13.0

    # long devices: sink, detector, fall mirror, ramp diode
    set sink [atps_device xmsink $nmos 3.75 16 1 88.0 1.0]
    set detect [atps_device xmdetect $nmos 0.5 16 1 88.0 5.8]
    set falldiode [atps_device xmfalldiode $nmos 1 16 1 88.0 7.1]
    set fall [atps_device xmfall $nmos 1 16 1 88.0 8.9]
    set rampdiode [atps_device xmrampdiode $nmos 0.5 16 1 88.0 10.7]
    set low [column $sink 0]
    via via1 $low 0.42
    vwire metal2 $low 0.42 [lindex [dict get $fall col] 1] 0.3
    gatestrap $sink
    gatestrap $detect
    gatestrap $falldiode "" 104.66
    gatestrap $fall
    gatestrap $rampdiode 88.0
    tie_column $falldiode 1 [headline $falldiode]
    tie_column $rampdiode 0 [headline $rampdiode]
    vwire metal2 [column $rampdiode 0] 10.45 [headline $rampdiode] 0.2
    vwire metal2 [column $rampdiode 1] 10.45 11.25 0.2
    vwire metal2 [column $detect 1] 5.75 6.5 0.2
    vwire metal1 92.0 [lindex [dict get $falldiode head] 0] [lindex [dict get $fall head] 1]
    foreach dev [list $sink $detect $rampdiode] {
        via via1 97.0 [headline $dev]
    }
    vwire metal2 97.0 [headline $sink] 13.0
    via via2 97.0 13.0

    # escapes to the right, each to its own riser
    set high [column $sink 1]
    foreach dev [list $sink $detect $falldiode $fall $rampdiode] x {106.0 106.8 107.6 108.4 109.2} \
        y [list $track_compare 13.7 14.4 19.5 15.8] {
        lassign [dict get $dev col] lo hi
        set mid [expr {($lo + $hi) / 2.0}]
        hwire metal1 $mid $high $x
        via via1 $x $mid
        vwire metal2 $x $mid $y 0.2
        if {$dev ne $fall} {
            via via2 $x $y
        }
    }

    # stop diode under the fall mirror, so RAMP rests just below the sink's threshold
    set stop [atps_device xmstop $nmos 4 16 1 88.0 17.5]
    gatestrap $stop 88.0
    tie_column $stop 0 [headline $stop]
    hwire metal1 19.5 [column $stop 1] 108.4
    via via1 108.4 19.5
    via via1 97.5 [headline $stop]
    vwire metal2 97.5 16.5 [headline $stop] 0.2
    via via2 97.5 16.5

    # switches and nand input in the substrate
    set diodeswitch [atps_device xmdiodeswitch $nmos 1 0.13 2 111.0 1.0]
    set fallswitch [atps_device xmfallswitch $nmos 0.5 0.13 1 113.0 1.5]
    set nanddone [atps_device xmnanddone $nmos 0.5 0.13 1 114.4 1.5]
    tie_column $diodeswitch 0 0.42
    tie_column $diodeswitch 2 0.42
    tie_column $nanddone 0 0.42
    atps_drop $diodeswitch 1 15.8
    atps_drop $fallswitch 0 16.5
    atps_drop $fallswitch 1 13.0
    atps_drop $nanddone 1 $track_stack
    set head [headline $diodeswitch]
    atps_gate $diodeswitch 0 110.6
    atps_riser 110.6 $head 2.8 $track_on
    rect metal1 [expr {[finger $diodeswitch 1] - 0.08}] [expr {$head - 0.1}] \
        [expr {[finger $fallswitch 0] + 0.08}] [expr {$head + 0.1}]
    atps_riser 112.66 $head 2.8 $track_range
    atps_gate $nanddone 0 115.7
    atps_riser 115.7 $head 2.8 13.7

    # pmos row in its own well, tops aligned
    set row_top 31.0
    set rampup [atps_device xmrampup $pmos 2 2 1 89.0 [expr {$row_top - 2}]]
    set fallref [atps_device xmfallref $pmos 1 2 1 92.4 [expr {$row_top - 1}]]
    set detectup [atps_device xmdetectup $pmos 1.9 2 1 95.8 [expr {$row_top - 1.9}]]
    set upswitch [atps_device xmupswitch $pmos 0.5 0.13 1 99.6 [expr {$row_top - 0.5}]]
    set hold [atps_device xmhold $pmos 0.5 0.13 2 101.2 [expr {$row_top - 0.5}]]
    set nandpdone [atps_device xmnandpdone $pmos 0.5 0.13 1 103.4 [expr {$row_top - 0.5}]]
    rect nwell 87.7 25.6 105.0 32.0
    ntap 88.2 27.6 104.6 28.04
    vwire metal1 88.4 27.82 $vin_high
    hwire metal1 $vin_high 21.6 88.55 0.24
    foreach dev [list $rampup $fallref $detectup] {
        tie_column $dev 1 27.82
    }
    tie_column $hold 0 27.82

    # trickle under the well tie, gate contacts below
    set trickle [atps_device xmtrickle $pmos 0.5 10 1 88.25 26.5 1]
    tie_column $trickle 0 27.82
    atps_drop $trickle 1 13.0
    gatestrap $trickle
    via via1 89.8 [headline $trickle]
    vwire metal2 89.8 [headline $trickle] [headline $rampup] 0.2
    via via1 89.8 [headline $rampup]
    vwire metal2 [column $hold 1] 29.9 [lindex [dict get $hold col] 1] 0.2

    # pmos wiring
    set up 26.5
    atps_drop $rampup 0 $up
    atps_drop $upswitch 1 $up
    hwire metal3 $up [column $rampup 0] [column $upswitch 1]
    atps_drop $fallref 0 14.4
    atps_drop $detectup 0 13.7
    atps_drop $upswitch 0 13.0
    atps_drop $hold 2 13.0
    atps_drop $nandpdone 0 $track_nand
    atps_drop $nandpdone 1 $track_off
    gatestrap $rampup [lindex [dict get $rampup gate] 0] [lindex [dict get $detectup gate] 1]
    set riser 92.04
    atps_riser $riser [headline $rampup] 31.8 $track_bias 0.36
    foreach dev [list $upswitch $hold] k {0 1} {
        set x [finger $dev $k]
        atps_gate $dev $k $x
        atps_riser $x [headline $dev] 31.8 $track_range
    }
    atps_gate $hold 0 100.8
    atps_riser 100.8 [headline $hold] 31.8 $track_on
    # DONE_B jogs over the stop diode's drain column
    atps_gate $nandpdone 0 104.6
    via via1 104.6 [headline $nandpdone]
    vwire metal2 104.6 23.0 [headline $nandpdone] 0.2
    via via2 104.6 23.0
    hwire metal3 23.0 104.6 110.0
    via via2 110.0 23.0
    vwire metal2 110.0 13.7 23.0 0.2
    via via2 110.0 13.7

    # ramp tracks
    hwire metal3 13.0 $link [column $fallswitch 1]
    hwire metal3 13.7 [column $detectup 0] 115.7
    hwire metal3 14.4 [column $fallref 0] 107.6
    hwire metal3 16.5 97.5 [column $fallswitch 0]
    hwire metal3 15.8 109.2 [column $diodeswitch 1]
    via via3 17.0 $track_bias
    hwire metal3 $track_bias 17.0 $riser
    via via3 35.16 $track_range
    hwire metal3 $track_range 35.16 112.66
    hwire metal3 $track_nand [column $nandp 2] [column $nandpdone 0]
    hwire metal3 $track_stack [column $nandn 1] [column $nanddone 1]

    # tracks
    hwire metal3 $track_ibias [column $bias 0] [column $enable 0]
    hwire metal3 $track_on 23.84 110.6
    hwire metal3 $track_off 31.03 [column $nandpdone 1]
    hwire metal3 $track_compare [column $thresholdleft 0] 106.0
    hwire metal3 $track_source [column $switch 1] [column $input 3]
    hwire metal3 $track_enable 32.84 37.48
    hwire metal3 $track_out [column $keepleft 0] 45.7
    hwire metal3 $track_down [column $downleft 0] [column $downright 4]

    # pins
    stack 1 4 5.0 $vin_high
    vwire metal4 5.0 $vin_high $top 0.36
    pin VIN metal4 5.0 $top
    via via3 17.0 $track_ibias
    vwire metal4 17.0 $track_ibias $top 0.36
    pin IBIAS metal4 17.0 $top
    via via3 33.2 $track_enable
    vwire metal4 33.2 $track_enable $top 0.36
    pin EN metal4 33.2 $top
    vwire metal4 35.16 [headline $nandn] $top 0.36
    pin RANGE metal4 35.16 $top
    via via3 45.7 $track_down
    via via3 45.7 $track_out
    vwire metal4 45.7 $track_down $top 0.36
    pin OUT metal4 45.7 $top
    vwire metal4 $inlink 31.2 $top 0.36
    pin IN metal4 $inlink $top
    stack 1 4 64.14 27.0
    vwire metal4 64.14 27.0 $top 0.36
    pin VSS metal4 64.14 $top

    dict set pins didcot_atps VIN [list 5.0 $top]
    dict set pins didcot_atps IBIAS [list 17.0 $top]
    dict set pins didcot_atps EN [list 33.2 $top]
    dict set pins didcot_atps RANGE [list 35.16 $top]
    dict set pins didcot_atps OUT [list 45.7 $top]
    dict set pins didcot_atps IN [list $inlink $top]
    dict set pins didcot_atps VSS [list 64.14 $top]
    dict set size didcot_atps [list $width $height]
}

block didcot_atps atps_draw
