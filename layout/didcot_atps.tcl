proc atps_device {inst type w l nf left bottom {flip 0}} {
    set x [expr {$left + $nf * ($l + 0.38) / 2.0 + 0.15}]
    if {$flip} {
        set y [expr {$bottom + $w / 2.0 - 0.095}]
    } else {
        set y [expr {$bottom + $w / 2.0 + 0.095}]
    }
    return [mos $inst $type $w $l $nf $x $y $flip]
}

# column metal1 carried to a tie or a strap at y; a short column's metal2 goes along for its area
proc atps_tie {dev k y} {
    lassign [dict get $dev col] lo hi
    set x [column $dev $k]
    vwire metal1 $x [expr {min($y, $lo)}] [expr {max($y, $hi)}]
    if {$hi - $lo < 0.7} {
        vwire metal2 $x [expr {min($y, $lo)}] [expr {max($y, $hi)}] 0.2
    }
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

# drawn in a proc so that its names stay out of the global namespace
proc atps_draw {} {
    global pins size
    set nmos sg13_lv_nmos
    set pmos sg13_lv_pmos
    set width 64.56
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
            atps_tie $dev $k $tie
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
    atps_tie $bias 0 $ibias
    foreach dev $mirror sources {{1} {1} {1} {0} {1}} {
        foreach k $sources {
            atps_tie $dev $k $vin_high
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
    foreach dev [list $keepleft $keepright] {
        atps_drop $dev 0 $track_out
        atps_drop $dev 2 $track_out
    }
    atps_drop $thresholdleft 0 $track_compare
    atps_drop $thresholdright 1 $track_compare
    atps_drop $bias 0 $track_ibias

    # small pmos wiring
    foreach dev [list $enable $off $inverterp] k {1 0 0} {
        atps_tie $dev $k $vin_low
    }
    atps_tie $nandp 1 $vin_low
    for {set k 1} {$k < 8} {incr k 2} {
        atps_tie $diodes $k $vin_low
    }
    lassign [dict get $diodes head] lo hi
    rect metal1 26.15 [expr {$lo - 0.02}] 30.53 [expr {$hi + 0.02}]
    for {set k 0} {$k <= 8} {incr k 2} {
        atps_tie $diodes $k [headline $diodes]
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
        atps_tie $dev $k $vss_rail
    }
    atps_tie $switch 0 $vss_rail
    atps_drop $inverterp 1 $track_on
    atps_drop $invertern 0 $track_on
    atps_drop $nandp 0 $track_off
    atps_drop $nandp 2 $track_off
    atps_drop $nandn 2 $track_off
    vwire metal2 [column $nandn 1] 24.9 [lindex [dict get $nandn col] 1] 0.2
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
    atps_tie $downdiode 0 [headline $downleft]
    atps_tie $downdiode 1 $vss_rail
    foreach dev [list $downleft $downright] {
        foreach k {1 3} {
            atps_tie $dev $k $vss_rail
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

    # tracks
    hwire metal3 $track_ibias [column $bias 0] [column $enable 0]
    hwire metal3 $track_on 23.84 41.1
    hwire metal3 $track_off 31.03 39.29
    hwire metal3 $track_compare [column $thresholdleft 0] [column $input 4]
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
