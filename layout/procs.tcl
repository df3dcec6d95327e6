# Setup and drawing procedures shared by the layout scripts, which run from the project root

random seed 1
drc off
crashbackups stop
units microns

proc um {value} { return [format %.3fum [expr {round($value * 200) / 200.0}]] }

proc rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

# Metal$from to Metal$to and the vias between them on one rectangle. TopVia1 is held back
# from the edge, because Magic encloses it in TopMetal1 by less than the kit's 0.42 um.
proc stack {from to x1 y1 x2 y2} {
    for {set n $from} {$n <= $to} {incr n} { rect m$n $x1 $y1 $x2 $y2 }
    for {set n $from} {$n < $to} {incr n} {
        set inset [expr {$n == 5 ? 0.35 : 0}]
        rect via$n [expr {min($x1, $x2) + $inset}] [expr {min($y1, $y2) + $inset}] [expr {max($x1, $x2) - $inset}] [expr {max($y1, $y2) - $inset}]
    }
}

# smallest stack on a point
proc via {from to x y} {
    set half [expr {$to >= 7 ? 1.2 : $to == 6 ? 0.9 : 0.3}]
    stack $from $to [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Manhattan path through x1 y1 x2 y2 ...
proc wire {layer width args} {
    set half [expr {$width / 2.0}]
    foreach {x1 y1} [lrange $args 0 end-2] {x2 y2} [lrange $args 2 end] {
        rect $layer [expr {min($x1, $x2) - $half}] [expr {min($y1, $y2) - $half}] [expr {max($x1, $x2) + $half}] [expr {max($y1, $y2) + $half}]
    }
}

proc place {cell x y {orient 0}} {
    box values [um $x] [um $y] [um $x] [um $y]
    getcell $cell $orient child 0 0
}

# Magic attaches a label only to paint of the edit cell, so each pin paints its own metal
proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
}

# ptap ring under a 3 um ring of Metal1 to Metal$top at the edge of the cell
proc tie_ring {width height top} {
    box values [um 1.5] [um 1.5] [um [expr {$width - 1.5}]] [um [expr {$height - 1.5}]]
    sg13g2::subconn_guard_draw
    stack 1 $top 0 0 $width 3
    stack 1 $top 0 [expr {$height - 3}] $width $height
    stack 1 $top 0 0 3 $height
    stack 1 $top [expr {$width - 3}] 0 $width $height
}

proc tap {x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    sg13g2::subconn_draw
}

# Each pin {net level x y} to its net's Metal4 track, on Metal5 from above the track and on
# Metal3 from below it. Returns the columns that each net's track must reach.
proc risers {pins track} {
    set extent [dict create]
    foreach entry $pins {
        lassign $entry net level x y
        set ty [dict get $track $net]
        set riser [expr {$y > $ty ? 5 : 3}]
        if {$level < $riser} { via $level $riser $x $y }
        wire m$riser 0.4 $x $y $x $ty
        via [expr {$riser == 5 ? 4 : 3}] [expr {$riser == 5 ? 5 : 4}] $x $ty
        dict lappend extent $net $x
    }
    return $extent
}

# label points of a generated cell, in its own coordinates
proc terminals {cell} {
    set keep [cellname list self]
    load $cell
    box values -1000um -1000um 1000um 1000um
    select area label
    set found [dict create]
    foreach text [setlabel text] where [setlabel box] {
        dict set found $text [lrange $where 0 1]
    }
    select clear
    load $keep
    return $found
}

# MOS of total width w in nf fingers centred at x y. Sources are strapped on Metal2 below
# the active area, drains above it, and the gate is led out to the left on Metal1.
# Returns the source bar, the drain bar and the end of the gate lead.
proc mos {device w l nf x y} {
    set w [expr {double($w) / $nf}]
    set cell [magic::gencell_makecell sg13g2::$device w $w l $l nf $nf conn_gates 1 viagate 0 guard 0]
    set labels [terminals $cell]
    place $cell $x $y
    lassign [dict get $labels [expr {$nf > 1 ? "D0" : "D"}]] x0 yc
    set pitch [expr {[lindex [dict get $labels [expr {$nf > 1 ? "S1" : "S"}]] 0] - $x0}]
    set x0 [expr {$x + $x0}]
    set yc [expr {$y + $yc}]
    set bottom [expr {$yc - $w / 2}]
    set top [expr {$yc + $w / 2}]
    set xn [expr {$x0 + $nf * $pitch}]
    for {set k 0} {$k <= $nf} {incr k} {
        set xk [expr {$x0 + $k * $pitch}]
        rect m2 [expr {$xk - 0.1}] $yc [expr {$xk + 0.1}] [expr {$k % 2 ? $bottom - 0.9 : $top + 0.9}]
    }
    set source [list [expr {$x0 + $pitch - 0.1}] [expr {$bottom - 0.9}] [expr {$xn - ($nf % 2 ? 0 : $pitch) + 0.1}] [expr {$bottom - 0.5}]]
    set drain [list [expr {$x0 - 0.1}] [expr {$top + 0.5}] [expr {$xn - ($nf % 2 ? $pitch : 0) + 0.1}] [expr {$top + 0.9}]]
    rect m2 {*}$source
    rect m2 {*}$drain
    set gy [expr {$y + [lindex [dict get $labels G] 1]}]
    rect m1 [expr {$x0 - 1.1}] [expr {$gy - 0.08}] $x0 [expr {$gy + 0.08}]
    return [list $source $drain [list [expr {$x0 - 0.8}] $gy]]
}

# Rails of a row of switches drawn by mos with fingers of the given width, centred on row: the pad
# above and the bus below that take its strap bars, and the resistor heads under the bus.
# Returns pad1 pad2 bus1 bus2 heads.
proc switch_rails {row finger} {
    set pad1 [expr {$row + $finger / 2.0 + 0.5}]
    set bus2 [expr {$row - $finger / 2.0 - 0.5}]
    set bus1 [expr {$bus2 - 2.4}]
    return [list $pad1 [expr {$pad1 + 2.6}] $bus1 $bus2 [expr {$bus1 - 2.1}]]
}

# rppd of total length l in n equal segments joined in series on Metal1, its top heads at
# y. Returns the two end heads, both on top when n is even.
proc resistor {w l n x y} {
    set cell [magic::gencell_makecell sg13g2::rppd w $w l [expr {double($l) / $n}] nx $n bar 0 guard 0 vias 0]
    set labels [terminals $cell]
    set y [expr {$y - [lindex [dict get $labels [expr {$n > 1 ? "R1_0" : "R1"}]] 1]}]
    place $cell $x $y
    for {set k 0} {$k < $n} {incr k} {
        set suffix [expr {$n > 1 ? "_$k" : ""}]
        lassign [dict get $labels R1$suffix] xt yt
        lassign [dict get $labels R2$suffix] xb yb
        set top($k) [list [expr {$x + $xt}] [expr {$y + $yt}]]
        set bottom($k) [list [expr {$x + $xb}] [expr {$y + $yb}]]
    }
    for {set k 0} {$k < $n - 1} {incr k} {
        set side [expr {$k % 2 ? "top" : "bottom"}]
        lassign [set ${side}($k)] xa ya
        lassign [set ${side}([expr {$k + 1}])] xb
        rect m1 [expr {$xa - 0.23}] [expr {$ya - 0.08}] [expr {$xb + 0.23}] [expr {$ya + 0.08}]
    }
    return [list $top(0) [set [expr {$n % 2 ? "bottom" : "top"}]([expr {$n - 1}])]]
}

# cap_cmim of the given area in nx units of width w side by side, its Metal5 centred on x
# with its lower edge at y
proc capacitor {area w nx x y} {
    set l [expr {round($area / $nx / $w / 0.005) * 0.005}]
    set cell [magic::gencell_makecell sg13g2::cap_cmim w $w l $l nx $nx ny 1 wmax 75 lmax 75]
    place $cell $x [expr {$y + ($l + 1.2) / 2}]
}

# top plate up to TopMetal2
proc plate {x y} { rect via6 [expr {$x - 1.5}] [expr {$y - 1.5}] [expr {$x + 1.5}] [expr {$y + 1.5}] }

# The kit's deep n-well drawing leaves nBuLay 0.36 um under its NWell ring, and the ring
# needs 0.62 um (nmosi.d), so nBuLay is grown by 0.3 um.
proc isolated_well {x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    sg13g2::deep_nwell_draw
    rect dnwell [expr {$x1 - 0.3}] [expr {$y1 - 0.3}] [expr {$x2 + 0.3}] [expr {$y2 + 0.3}]
}
