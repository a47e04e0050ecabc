# drawing procedures shared by the block scripts; lengths in um

set mos_cache [dict create]
array set via_below {via1 metal1 via2 metal2 via3 metal3 via4 metal4}
array set via_above {via1 metal2 via2 metal3 via3 metal4 via4 metal5}

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc hwire {layer y x1 x2 {width 0.3}} {
    set h [expr {$width / 2.0}]
    rect $layer $x1 [expr {$y - $h}] $x2 [expr {$y + $h}]
}

proc vwire {layer x y1 y2 {width 0.3}} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {$x - $h}] $y1 [expr {$x + $h}] $y2
}

# a 0.26 um cut square with 0.36 um pads on both metals clears every endcap rule
proc via {type x y} {
    global via_below via_above
    foreach layer [list $via_below($type) $via_above($type)] {
        rect $layer [expr {$x - 0.18}] [expr {$y - 0.18}] [expr {$x + 0.18}] [expr {$y + 0.18}]
    }
    rect $type [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# Stacked vias from metal(from) up to metal(to). A lone 0.36 um pad is under the 0.144 um2
# minimum area of metal2 to metal4, so the middle pads are stretched to 0.44 um, along y or,
# with across set, along x.
proc stack {from to x y {across 0}} {
    for {set m $from} {$m < $to} {incr m} {
        via via$m $x $y
    }
    set dx [expr {$across ? 0.22 : 0.18}]
    set dy [expr {$across ? 0.18 : 0.22}]
    for {set m [expr {$from + 1}]} {$m < $to} {incr m} {
        rect metal$m [expr {$x - $dx}] [expr {$y - $dy}] [expr {$x + $dx}] [expr {$y + $dy}]
    }
}

proc pin {net layer x y {size 0.6}} {
    set h [expr {$size / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    box values ${x}um ${y}um ${x}um ${y}um
    label $net FreeSans 0.3 0 0 0 c $layer
    port make
}

# substrate and well ties: a strip of diffusion with one row of contacts and metal1 over it
proc ptap {x1 y1 x2 y2} {
    rect psubdiff $x1 $y1 $x2 $y2
    set yc [expr {($y1 + $y2) / 2.0}]
    rect psubdiffcont [expr {$x1 + 0.1}] [expr {$yc - 0.08}] [expr {$x2 - 0.1}] [expr {$yc + 0.08}]
    rect metal1 [expr {$x1 + 0.05}] [expr {$yc - 0.12}] [expr {$x2 - 0.05}] [expr {$yc + 0.12}]
}

proc ntap {x1 y1 x2 y2} {
    rect nsubdiff $x1 $y1 $x2 $y2
    set yc [expr {($y1 + $y2) / 2.0}]
    rect nsubdiffcont [expr {$x1 + 0.1}] [expr {$yc - 0.08}] [expr {$x2 - 0.1}] [expr {$yc + 0.08}]
    rect metal1 [expr {$x1 + 0.05}] [expr {$yc - 0.12}] [expr {$x2 - 0.05}] [expr {$yc + 0.12}]
}

# vertical tie strips, for the sides of a device row
proc ptapv {x1 y1 x2 y2} {
    rect psubdiff $x1 $y1 $x2 $y2
    set xc [expr {($x1 + $x2) / 2.0}]
    rect psubdiffcont [expr {$xc - 0.08}] [expr {$y1 + 0.1}] [expr {$xc + 0.08}] [expr {$y2 - 0.1}]
    rect metal1 [expr {$xc - 0.12}] [expr {$y1 + 0.05}] [expr {$xc + 0.12}] [expr {$y2 - 0.05}]
}

proc ntapv {x1 y1 x2 y2} {
    rect nsubdiff $x1 $y1 $x2 $y2
    set xc [expr {($x1 + $x2) / 2.0}]
    rect nsubdiffcont [expr {$xc - 0.08}] [expr {$y1 + 0.1}] [expr {$xc + 0.08}] [expr {$y2 - 0.1}]
    rect metal1 [expr {$xc - 0.12}] [expr {$y1 + 0.05}] [expr {$xc + 0.12}] [expr {$y2 - 0.05}]
}

# A kit MOS cell placed with its origin at x y. Every finger has its gate contact on top only,
# no guard ring and no via on the gate, so rings, taps and gate straps are drawn by the caller;
# the kit's guard ring makes Magic fill the pSD hole around an NMOS when anything is drawn over it.
# The result is a dict: cols (source/drain contact columns, left to right, first one a drain),
# fingers (gate centres), col (y range of the column metal), diff (y range of the channel),
# head (y range of the gate contacts) and gate (x range of the gate strap). With flip set the cell
# is mirrored about y, so the gate contacts are below the channel.
proc mos {inst type w l nf x y {flip 0}} {
    global mos_cache
    set key [list $type $w $l $nf]
    if {![dict exists $mos_cache $key]} {
        set cell [magic::gencell_makecell sg13g2::$type w $w l $l nf $nf guard 0 \
                      topc 1 botc 0 viagate 0]
        dict set mos_cache $key $cell
    }
    set cell [dict get $mos_cache $key]
    box values ${x}um ${y}um ${x}um ${y}um
    if {$flip} {
        getcell $cell v child 0 0 parent ${x}um ${y}um
    } else {
        getcell $cell child 0 0 parent ${x}um ${y}um
    }
    identify $inst

    set pitch [expr {$l + 0.38}]
    set cols {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend cols [expr {$x + ($k - $nf / 2.0) * $pitch}]
    }
    set fingers {}
    for {set k 0} {$k < $nf} {incr k} {
        lappend fingers [expr {$x + ($k + 0.5 - $nf / 2.0) * $pitch}]
    }
    set dbot [expr {$y - $w / 2.0 - 0.095}]
    set dtop [expr {$y + $w / 2.0 - 0.095}]
    set gl [expr {[lindex $fingers 0] - max($l, 0.16) / 2.0}]
    set gr [expr {[lindex $fingers end] + max($l, 0.16) / 2.0}]
    set col [list [expr {$dbot + 0.07}] [expr {$dtop - 0.07}]]
    set diff [list $dbot $dtop]
    set head [list [expr {$dtop + 0.14}] [expr {$dtop + 0.30}]]
    if {$flip} {
        foreach name {col diff head} {
            lassign [set $name] lo hi
            set $name [list [expr {2 * $y - $hi}] [expr {2 * $y - $lo}]]
        }
    }
    return [dict create cell $cell cols $cols fingers $fingers col $col diff $diff head $head \
                gate [list $gl $gr]]
}

# a device's source/drain column x, gate finger x and gate contact centre y
proc column {dev k} {
    lindex [dict get $dev cols] $k
}

proc finger {dev k} {
    lindex [dict get $dev fingers] $k
}

# column metal1 carried to a tie or a strap at y; a short column's metal2 goes along for its area
proc tie_column {dev k y} {
    lassign [dict get $dev col] lo hi
    set x [column $dev $k]
    vwire metal1 $x [expr {min($y, $lo)}] [expr {max($y, $hi)}]
    if {$hi - $lo < 0.7} {
        vwire metal2 $x [expr {min($y, $lo)}] [expr {max($y, $hi)}] 0.2
    }
}

proc headline {dev} {
    lassign [dict get $dev head] lo hi
    expr {($lo + $hi) / 2.0}
}

# metal1 across every gate contact of a device, from x1 to x2 (defaults: the device's own gates)
proc gatestrap {dev {x1 ""} {x2 ""}} {
    lassign [dict get $dev head] yb yt
    lassign [dict get $dev gate] gl gr
    if {$x1 eq ""} {set x1 $gl}
    if {$x2 eq ""} {set x2 $gr}
    rect metal1 $x1 [expr {$yb - 0.02}] $x2 [expr {$yt + 0.02}]
}

# one block cell, drawn by the body script with its lower left corner at 0 0
proc block {name body} {
    load $name -silent
    box values 0 0 0 0
    uplevel #0 $body
    box values 0 0 0 0
}

# TopVia1 between metal5 and TopMetal1 (metal6 in Magic), with pads that clear TV1 and TM1 rules
proc topvia {x y} {
    rect metal5 [expr {$x - 0.5}] [expr {$y - 0.5}] [expr {$x + 0.5}] [expr {$y + 0.5}]
    rect metal6 [expr {$x - 0.9}] [expr {$y - 0.9}] [expr {$x + 0.9}] [expr {$y + 0.9}]
    rect via5 [expr {$x - 0.4}] [expr {$y - 0.4}] [expr {$x + 0.4}] [expr {$y + 0.4}]
}

# count kit MIM capacitors, w um square, in rows of nx from the lower left corner x y, at a pitch of
# w + 2.2 um. Neighbouring top plates (TopMetal1) and bottom plates (metal5) are joined by 2 um
# bars across the gaps. Returns the outline of the rows.
proc mimarray {prefix w nx count x y} {
    global mos_cache
    set key [list cap_cmim $w]
    if {![dict exists $mos_cache $key]} {
        dict set mos_cache $key [magic::gencell_makecell sg13g2::cap_cmim w $w l $w]
    }
    set cell [dict get $mos_cache $key]
    set pitch [expr {$w + 2.2}]
    set half [expr {$w / 2.0}]
    for {set k 0} {$k < $count} {incr k} {
        set i [expr {$k % $nx}]
        set j [expr {$k / $nx}]
        set xc [expr {$x + 1.1 + $half + $i * $pitch}]
        set yc [expr {$y + 1.1 + $half + $j * $pitch}]
        getcell $cell child 0 0 parent ${xc}um ${yc}um
        identify ${prefix}_$k
        if {$i > 0} {
            set xl [expr {$xc - $pitch + $half - 0.5}]
            rect metal6 $xl [expr {$yc - 1}] [expr {$xc - $half + 0.5}] [expr {$yc + 1}]
            rect metal5 $xl [expr {$yc - 1}] [expr {$xc - $half + 0.5}] [expr {$yc + 1}]
        }
        if {$j > 0} {
            set yl [expr {$yc - $pitch + $half - 0.5}]
            rect metal6 [expr {$xc - 1}] $yl [expr {$xc + 1}] [expr {$yc - $half + 0.5}]
            rect metal5 [expr {$xc - 1}] $yl [expr {$xc + 1}] [expr {$yc - $half + 0.5}]
        }
    }
    set rows [expr {($count + $nx - 1) / $nx}]
    return [list $x $y [expr {$x + min($nx, $count) * $pitch}] [expr {$y + $rows * $pitch}]]
}
