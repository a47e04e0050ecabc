drc off
source layout/lib.tcl
file mkdir build/layout

set pins [dict create]
set size [dict create]
source layout/didcot_error_amp.tcl
source layout/didcot_push_pull.tcl
source layout/didcot_atps.tcl

# block pins on the core's nets
set nets {
    didcot_error_amp {VIN VIN VSS VSS INP FB INN VREF OUT EA_OUT IBIAS IBIAS_EA EN EN READY READY}
    didcot_push_pull {VIN VIN VSS VSS IN DRIVE OUT GATE_SLAVE IBIAS IBIAS_PP EN READY RANGE RANGE}
    didcot_atps {VIN VIN VSS VSS IN DRIVE OUT GATE_MASTER IBIAS IBIAS_ATPS EN READY RANGE RANGE}
}

# Channel tracks, bottom to top. GATE_SLAVE is the node that wiring hurts most: 44 fF on a
# full-width track, 10 fF of it to DRIVE across the push-pull stage, cost 8 degrees of margin,
# so it stays short and VSS lies between it and the other gates.
set tracks {GATE_SLAVE VSS DRIVE EA_OUT VIN GATE_MASTER EN READY RANGE IBIAS_PP IBIAS_EA IBIAS_ATPS FB VREF VOUT}
set right_pins {GATE_MASTER}
set inner_nets {READY}

# metal4 columns already taken, so the capacitor drops stay 1.2 um clear of the block pins
set columns {}
proc freecolumn {x low high} {
    global columns
    for {set step 0} {$step < 200} {incr step} {
        set try [expr {$x + ($step % 2 ? -1 : 1) * 0.2 * (($step + 1) / 2)}]
        if {$try < $low || $try > $high} {continue}
        set clear 1
        foreach used $columns {
            if {abs($used - $try) < 1.2} {set clear 0}
        }
        if {$clear} {
            lappend columns $try
            return $try
        }
    }
    error "no free metal4 column near $x"
}

# Bottom plates come down from a metal5 tab under the first row, top plates from a TopMetal1
# strip to a TopVia1 4.5 um below the array, away from the plate's metal5.
proc capdown {outline width bottom top} {
    global track
    lassign $outline x y right
    set xb [freecolumn [expr {$x + 3.0}] [expr {$x + 2.0}] [expr {$right - 2.0}]]
    rect metal5 [expr {$xb - 1.0}] [expr {$y - 2.5}] [expr {$xb + 1.0}] [expr {$y + 1.0}]
    via via4 $xb [expr {$y - 2.0}]
    vwire metal4 $xb [expr {[dict get $track $bottom] - 0.3}] [expr {$y - 1.8}] 0.4
    via via3 $xb [dict get $track $bottom]

    # the strip must land inside one unit's top plate
    set pitch [expr {$width + 2.2}]
    set unit [expr {int(($xb - $x) / $pitch) + 1}]
    set low [expr {$x + 2.5 + $unit * $pitch}]
    set xt [freecolumn $low $low [expr {$low + $width - 2.8}]]
    rect metal6 [expr {$xt - 1.0}] [expr {$y - 5.5}] [expr {$xt + 1.0}] [expr {$y + 6.0}]
    topvia $xt [expr {$y - 4.5}]
    vwire metal5 $xt [expr {$y - 6.2}] [expr {$y - 4.5}] 1.0
    via via4 $xt [expr {$y - 6.0}]
    vwire metal4 $xt [expr {[dict get $track $top] - 0.3}] [expr {$y - 5.8}] 0.4
    via via3 $xt [dict get $track $top]
    return [list $xb $xt]
}

block didcot_core {
    # The push-pull stage is mirrored so its output is near the left edge, and the error
    # amplifier so its NMOS row faces the capacitors, away from the ATPS.
    set x 4.0
    set top 0.0
    foreach name {didcot_push_pull didcot_error_amp didcot_atps} instance {xpp xea xatps} \
        mirror {1 1 0} {
        lassign [dict get $size $name] width height
        if {$mirror} {
            getcell $name h child 0 0 parent [expr {$x + $width}]um 0um
        } else {
            getcell $name child 0 0 parent ${x}um 0um
        }
        identify $instance
        foreach {port net} [dict get $nets $name] {
            lassign [dict get $pins $name $port] px py
            set px [expr {$mirror ? $x + $width - $px : $x + $px}]
            lappend drops [list $net $px $py]
        }
        set top [expr {max($top, $height)}]
        set x [expr {$x + $width + 4.0}]
    }
    set right $x

    set channel [expr {$top + 2.0}]
    set k 0
    foreach net $tracks {
        dict set track $net [expr {$channel + 0.7 + 1.4 * $k}]
        incr k
    }
    set ceiling [expr {$channel + 1.4 * $k + 1.0}]

    # block pins up to their tracks in metal4
    foreach drop $drops {
        lassign $drop net px py
        set ty [dict get $track $net]
        vwire metal4 $px [expr {$py - 0.3}] [expr {$ty + 0.3}] 0.4
        via via3 $px $ty
        lappend columns $px
        dict lappend reach $net $px
    }

    # Miller capacitor (EA_OUT over VOUT) above the channel
    set capy [expr {$ceiling + 7.0}]
    set cm [mimarray xcm 24.3 4 8 4.0 $capy]
    foreach column [capdown $cm 24.3 VOUT EA_OUT] net {VOUT EA_OUT} {
        dict lappend reach $net $column
    }

    # metal3 tracks, 0.6 um wide, from the pin at the core's edge to the farthest drop
    foreach net $tracks {
        set y [dict get $track $net]
        set reached [dict get $reach $net]
        if {$net in $inner_nets} {
            hwire metal3 $y [expr {[tcl::mathfunc::min {*}$reached] - 0.3}] \
                [expr {[tcl::mathfunc::max {*}$reached] + 0.3}] 0.6
        } elseif {$net in $right_pins} {
            hwire metal3 $y [expr {[tcl::mathfunc::min {*}$reached] - 0.3}] $right 0.6
            pin $net metal3 [expr {$right - 0.3}] $y 0.6
        } else {
            hwire metal3 $y 0.0 [expr {[tcl::mathfunc::max {*}$reached] + 0.3}] 0.6
            pin $net metal3 0.3 $y 0.6
        }
    }
}

gds write build/layout/didcot_core.gds
quit -noprompt
