# drain column up in metal2 to a metal3 track
proc pushpull_up {dev k y} {
    set x [column $dev $k]
    vwire metal2 $x [expr {[lindex [dict get $dev col] 1] - 0.2}] $y 0.2
    via via2 $x $y
}

# the column metal2 of a narrow device is under the minimum area when nothing else lands on it
proc pushpull_stretch {dev k} {
    lassign [dict get $dev col] cb ct
    if {$ct - $cb < 0.7} {
        vwire metal2 [column $dev $k] [expr {$cb - 0.35}] [expr {$cb + 0.1}] 0.2
    }
}

# source column down in metal1 to its tie
proc pushpull_down {dev k y} {
    set x [column $dev $k]
    vwire metal1 $x $y [expr {[lindex [dict get $dev col] 0] + 0.2}]
    pushpull_stretch $dev $k
}

# diode: drain column up in metal1 to the gate strap
proc pushpull_diode {dev k} {
    set x [column $dev $k]
    lassign [dict get $dev head] yb yt
    vwire metal1 $x [expr {[lindex [dict get $dev col] 1] - 0.2}] [expr {$yt + 0.02}]
    pushpull_stretch $dev $k
}

# drain stub meeting a riser at x (default: over the column): via2, metal3 along the track, via3
proc pushpull_turn {dev k y {x ""}} {
    set xd [column $dev $k]
    if {$x eq ""} {set x $xd}
    pushpull_up $dev $k $y
    via via3 $x $y
    rect metal3 [expr {min($x, $xd) - 0.21}] [expr {$y - 0.18}] [expr {max($x, $xd) + 0.21}] \
        [expr {$y + 0.18}]
}

# Centre of an nf-finger device beside dev, 0.8 um between the facing columns. The pitch is
# taken from dev, so the devices of a mirror row must share one length; pushpull_clear catches
# a row that does not.
proc pushpull_after {dev nf} {
    set cols [dict get $dev cols]
    set pitch [expr {[lindex $cols 1] - [lindex $cols 0]}]
    expr {[lindex $cols end] + 0.8 + $nf * $pitch / 2.0}
}

proc pushpull_before {dev nf} {
    set cols [dict get $dev cols]
    set pitch [expr {[lindex $cols 1] - [lindex $cols 0]}]
    expr {[lindex $cols 0] - 0.8 - $nf * $pitch / 2.0}
}

proc pushpull_clear {args} {
    foreach left [lrange $args 0 end-1] right [lrange $args 1 end] {
        if {[lindex [dict get $right cols] 0] - [lindex [dict get $left cols] end] < 0.8 - 1e-6} {
            error "push-pull devices overlap near x = [lindex [dict get $left cols] end]"
        }
    }
}

proc pushpull_track {y x1 x2} {
    hwire metal3 $y [expr {min($x1, $x2) - 0.18}] [expr {max($x1, $x2) + 0.18}] 0.36
}

proc pushpull_riser {x y1 y2} {
    vwire metal4 $x [expr {min($y1, $y2) - 0.18}] [expr {max($y1, $y2) + 0.18}] 0.36
}

# Output mirror row: two units, the diode, two units. Unit drains go to the output track, the
# diode's drain to its input riser along the turn track, sources to the tie.
proc pushpull_mirror {left diode right out tie turn riser xout} {
    foreach dev [list $left $right] {
        pushpull_up $dev 0 $out
        pushpull_down $dev 1 $tie
        pushpull_up $dev 2 $out
    }
    pushpull_diode $diode 0
    pushpull_turn $diode 0 $turn $riser
    pushpull_down $diode 1 $tie
    gatestrap $left "" [lindex [dict get $right gate] 1]
    pushpull_track $out [column $left 0] $xout
    via via3 $xout $out
}

proc pushpull_draw {} {
    global pins size
    set width 78.0
    set height 48.0
    set y0 25.0
    set pitch 24.2
    set top [expr {$height - 0.5}]

    # boost capacitor, four units with joined plates
    set cap [magic::gencell_makecell sg13g2::cap_cmim w 22.2 l 22.2 guard 0]
    foreach i {0 1} {
        foreach j {0 1} {
            set xc [expr {11.7 + $i * $pitch}]
            set yc [expr {11.7 + $j * $pitch}]
            box values ${xc}um ${yc}um ${xc}um ${yc}um
            getcell $cap child 0 0 parent ${xc}um ${yc}um
            identify xcboost_$i$j
        }
    }
    foreach k {0 1} {
        set c [expr {11.7 + $k * $pitch}]
        rect metal5 23.0 [expr {$c - 1.0}] 24.6 [expr {$c + 1.0}]
        rect metal5 [expr {$c - 1.0}] 23.0 [expr {$c + 1.0}] 24.6
        rect metal6 22.4 [expr {$c - 1.0}] 25.2 [expr {$c + 1.0}]
        rect metal6 [expr {$c - 1.0}] 22.4 [expr {$c + 1.0}] 25.2
    }

    # row y positions
    set n3tie [expr {$y0 + 0.82}]
    set n3gate [expr {$y0 + 2.66}]
    set n3t1 [expr {$y0 + 3.34}]
    set n2tie [expr {$y0 + 4.2}]
    set n2gate [expr {$y0 + 6.04}]
    set n2t1 [expr {$y0 + 6.72}]
    set n2t2 [expr {$y0 + 7.32}]
    set n1tie [expr {$y0 + 8.2}]
    set n1gate [expr {$y0 + 9.54}]
    set n1t1 [expr {$y0 + 10.22}]
    set n1t2 [expr {$y0 + 10.82}]
    set n1t3 [expr {$y0 + 11.42}]
    set p2tie [expr {$y0 + 12.3}]
    set p2t1 [expr {$y0 + 14.82}]
    set p2t2 [expr {$y0 + 15.42}]
    set p1tie [expr {$y0 + 16.3}]
    set p1t1 [expr {$y0 + 19.82}]

    # riser x positions
    set xplate 48.8
    set xboost 50.2
    set xin 51.05
    set xvin 59.0
    set xen 69.83
    set xdisable 71.54
    set xrange 72.85
    set xout 75.9
    set xvss 77.6

    # substrate ties
    foreach y [list $n3tie $n2tie $n1tie] {
        ptap 51.3 [expr {$y - 0.22}] 77.85 [expr {$y + 0.22}]
        stack 1 4 $xvss $y
    }

    # boost pull-down row: 12 units, the diode, 12 units
    set boutl [mos xmbout_a sg13_lv_nmos 1.0 0.5 12 56.93 [expr {$y0 + 2.035}]]
    set bdiode [mos xmbdiode sg13_lv_nmos 0.5 0.5 1 63.45 [expr {$y0 + 2.285}]]
    set boutr [mos xmbout_b sg13_lv_nmos 1.0 0.5 12 69.97 [expr {$y0 + 2.035}]]
    foreach dev [list $boutl $boutr] {
        for {set k 0} {$k <= 12} {incr k} {
            if {$k % 2} {
                pushpull_down $dev $k $n3tie
            } else {
                pushpull_up $dev $k $n3t1
            }
        }
    }
    pushpull_diode $bdiode 0
    pushpull_down $bdiode 1 $n3tie
    set yg [headline $boutl]
    gatestrap $boutl [expr {$xin - 0.18}] [lindex [dict get $boutr gate] 1]
    stack 1 3 $xin $yg
    hwire metal3 $yg [expr {$xboost - 0.18}] [expr {$xin + 0.18}] 0.36
    stack 3 5 $xboost $yg
    pushpull_track $n3t1 [column $boutl 0] $xout
    via via3 $xout $n3t1

    # boost node up to the capacitor top plate
    rect metal5 48.9 [expr {$n3gate - 1.0}] 50.6 [expr {$n3gate + 1.0}]
    rect metal6 46.0 [expr {$n3gate - 1.0}] 50.35 [expr {$n3gate + 1.0}]
    rect via5 49.05 [expr {$n3gate - 0.4}] 49.85 [expr {$n3gate + 0.4}]

    # matched input devices, then the source switches
    set boostin [mos xmbin sg13_lv_nmos 1.0 4.0 1 53.84 [expr {$y0 + 5.415}]]
    set replica [mos xmreplica sg13_lv_nmos 1.0 4.0 1 59.02 [expr {$y0 + 5.415}]]
    set input [mos xminput sg13_lv_nmos 1.0 4.0 1 64.2 [expr {$y0 + 5.415}]]
    set switch [mos xmswitch sg13_lv_nmos 1.0 0.13 4 68.21 [expr {$y0 + 5.415}]]
    set sourceoff [mos xmsourceoff sg13_lv_nmos 1.0 0.13 1 70.685 [expr {$y0 + 5.415}]]
    foreach dev [list $boostin $replica $input] {
        pushpull_up $dev 1 $n2t1
    }
    pushpull_up $boostin 0 $n2t1
    pushpull_turn $replica 0 $n2t2
    pushpull_turn $input 0 $n2t2
    foreach k {0 2 4} {
        pushpull_up $switch $k $n2t1
    }
    foreach k {1 3} {
        pushpull_down $switch $k $n2tie
    }
    pushpull_up $sourceoff 0 $n2t1
    pushpull_down $sourceoff 1 $n2tie
    pushpull_track $n2t1 [column $boostin 1] [column $sourceoff 0]
    pushpull_track $n2t1 $xboost [column $boostin 0]
    via via3 $xboost $n2t1
    set yg [headline $input]
    gatestrap $boostin [expr {$xin - 0.18}] [lindex [dict get $input gate] 1]
    stack 1 4 $xin $yg
    gatestrap $switch "" [expr {$xen + 0.18}]
    stack 1 4 $xen $yg
    gatestrap $sourceoff "" [expr {$xdisable + 0.18}]
    stack 1 4 $xdisable $yg

    # plate switch, pull-down mirror, inverters
    set plate [mos xmplate sg13_lv_nmos 2.0 0.13 1 51.905 [expr {$y0 + 9.915}]]
    set ydown [expr {$y0 + 9.165}]
    set ydownunit [expr {$y0 + 9.415}]
    set downl [mos xmdown_a sg13_lv_nmos 1.0 0.3 2 55.45 $ydownunit]
    set ddiode [mos xmdowndiode sg13_lv_nmos 1.0 0.3 1 [pushpull_after $downl 1] $ydownunit]
    set downr [mos xmdown_b sg13_lv_nmos 1.0 0.3 2 [pushpull_after $ddiode 2] $ydownunit]
    set disablen [mos xmdisablen sg13_lv_nmos 0.5 0.13 1 70.685 $ydown]
    set econn [mos xmeconn sg13_lv_nmos 0.5 0.13 1 71.995 $ydown]
    pushpull_clear $plate $downl $ddiode $downr $disablen
    pushpull_up $plate 0 $n1t3
    pushpull_down $plate 1 $n1tie
    pushpull_track $n1t3 $xplate [column $plate 0]
    stack 3 5 $xplate $n1t3
    rect metal5 47.3 [expr {$n1t3 - 0.4}] 49.0 [expr {$n1t3 + 0.4}]
    set yg [headline $plate]
    gatestrap $plate "" 52.94
    stack 1 3 52.76 $yg
    rect metal3 52.58 $n1t2 52.94 $yg
    pushpull_track $n1t2 52.76 [column $econn 1]
    pushpull_mirror $downl $ddiode $downr $n1t1 $n1tie $n1t3 [column $replica 0] $xout
    set yg [headline $disablen]
    pushpull_down $disablen 0 $n1tie
    pushpull_up $disablen 1 $n1t3
    pushpull_track $n1t3 [column $disablen 1] $xdisable
    via via3 $xdisable $n1t3
    gatestrap $disablen [expr {$xen - 0.18}] ""
    stack 1 4 $xen $yg
    pushpull_down $econn 0 $n1tie
    pushpull_up $econn 1 $n1t2
    via via3 [column $econn 1] $n1t2
    gatestrap $econn "" [expr {$xrange + 0.18}]
    stack 1 4 $xrange $yg

    # n-well with both pmos rows
    rect nwell 50.7 [expr {$y0 + 11.8}] 73.3 [expr {$y0 + 19.55}]
    ntap 51.7 [expr {$p1tie - 0.22}] 69.6 [expr {$p1tie + 0.22}]
    stack 1 4 $xvin $p2tie
    stack 1 4 $xvin $p1tie

    # Pull-up mirror, off switch, inverters. The mirror is placed leftwards from xmup_b, as the
    # devices on its right are held by the EN, DISABLE and RANGE risers.
    set yup [expr {$y0 + 13.515}]
    set yupunit [expr {$y0 + 14.015}]
    set upr [mos xmup_b sg13_lv_pmos 2.0 0.2 2 63.97 $yupunit]
    set udiode [mos xmupdiode sg13_lv_pmos 2.0 0.2 1 [pushpull_before $upr 1] $yupunit]
    set upl [mos xmup_a sg13_lv_pmos 2.0 0.2 2 [pushpull_before $udiode 2] $yupunit]
    set off [mos xmoff sg13_lv_pmos 1.0 0.13 1 68.975 $yup]
    set disablep [mos xmdisablep sg13_lv_pmos 0.5 0.13 1 70.685 [expr {$y0 + 13.765}]]
    set econp [mos xmeconp sg13_lv_pmos 0.5 0.13 1 71.995 [expr {$y0 + 13.765}]]
    pushpull_clear $upl $udiode $upr $off
    ntap [expr {[column $upl 0] - 1.35}] [expr {$p2tie - 0.22}] 72.1 [expr {$p2tie + 0.22}]
    pushpull_mirror $upl $udiode $upr $p2t1 $p2tie $p2t2 [column $input 0] $xout
    pushpull_up $off 0 $p2t1
    pushpull_down $off 1 $p2tie
    set yg [headline $off]
    gatestrap $off "" [lindex [dict get $disablep gate] 1]
    stack 1 4 $xen $yg
    pushpull_down $disablep 0 $p2tie
    pushpull_up $disablep 1 $p2t2
    pushpull_track $p2t2 [column $disablep 1] $xdisable
    via via3 $xdisable $p2t2
    pushpull_down $econp 0 $p2tie
    pushpull_turn $econp 1 $p2t2
    gatestrap $econp "" [expr {$xrange + 0.18}]
    stack 1 4 $xrange $yg

    # Reference row: boost reference, four reference units, bias diode. The reference units are
    # 1.9 um wide against the diode's 2 um, so the three sit side by side with their tops in line.
    set ref [mos xmref sg13_lv_pmos 1.9 2.0 4 59.21 [expr {$y0 + 18.065}]]
    set bref [mos xmbref sg13_lv_pmos 2.0 2.0 1 [pushpull_before $ref 1] [expr {$y0 + 18.015}]]
    set bias [mos xmbias sg13_lv_pmos 2.0 2.0 1 [pushpull_after $ref 1] [expr {$y0 + 18.015}]]
    set enable [mos xmenable sg13_lv_pmos 0.5 0.5 1 68.79 [expr {$y0 + 18.765}]]
    pushpull_clear $bref $ref $bias $enable
    foreach k {0 2 4} {
        pushpull_down $ref $k $p1tie
    }
    foreach k {1 3} {
        pushpull_up $ref $k $p1t1
    }
    pushpull_up $bref 0 $p1t1
    pushpull_down $bref 1 $p1tie
    pushpull_down $bias 0 $p1tie
    pushpull_up $bias 1 $p1t1
    pushpull_diode $bias 1
    gatestrap $bref "" [expr {[column $bias 1] + 0.15}]
    pushpull_track $p1t1 $xboost [column $bref 0]
    via via3 $xboost $p1t1
    pushpull_track $p1t1 [column $ref 1] [column $ref 3]
    via via3 [column $ref 1] $p1t1
    pushpull_up $enable 0 $p1t1
    pushpull_down $enable 1 $p1tie
    pushpull_track $p1t1 [column $bias 1] [column $enable 0]
    via via3 [column $bias 1] $p1t1
    gatestrap $enable "" [expr {$xen + 0.18}]
    stack 1 4 $xen [headline $enable]

    # internal risers
    pushpull_riser $xboost $n3gate $p1t1
    pushpull_riser [column $replica 0] $n2t2 $p1t1
    pushpull_riser [column $input 0] $n2t2 $p2t2
    pushpull_riser $xdisable $n2gate $p2t2
    pushpull_riser [column $econn 1] $n1t2 $p2t2

    # ports
    foreach {net x ybottom} [list IN $xin $n2gate VIN $xvin $p2tie \
                                 IBIAS [column $bias 1] $p1t1 EN $xen $n2gate \
                                 RANGE $xrange $n1gate OUT $xout $n3t1 VSS $xvss $n3tie] {
        pushpull_riser $x $ybottom $top
        pin $net metal4 $x $top
        dict set pins didcot_push_pull $net [list $x $top]
    }
    dict set size didcot_push_pull [list $width $height]
}

block didcot_push_pull {
    pushpull_draw
}
