set out build/layout            ;# run from the project root
source layout/procs.tcl
cellname create stack_shunts
load stack_shunts

# FLOORPLAN
# The north edge faces the core's base and collector buses. The 5 pF block fills the west with
# base above it, Cx sits in the north-east corner under coll, and S4 and S6 stand between them
# along the north edge, where their sources rise straight to vss_rf. The resistors hang below the
# switches towards bsh, csh and vss on the south edge.

set cx_side 18                  ;# Cx, square
set cs4_side 57.7
set margin 4.0                  ;# ring edge to the capacitors' Metal5
set captop [expr {$margin + $cs4_side + 1.2}]
set height [expr {$captop + 3.7}]
set finger 10                   ;# switch finger width
set row [expr {$height - 6.6 - $finger / 2.0}]  ;# switch row
lassign [switch_rails $row $finger] pad1 pad2 bus1 bus2 heads   ;# source pads, drain buses
set drive 4.5                   ;# bsh and csh pads

set cs4 [expr {$margin + ($cs4_side + 1.2) / 2}]
set s4 [expr {$margin + $cs4_side + 1.2 + 6.95}]
set s6 [expr {$s4 + 11.55}]
set cx [expr {$s6 + 5.2 + 1.5 + ($cx_side + 1.2) / 2}]
set width [expr {$cx + ($cx_side + 1.2) / 2 + $margin}]

# TIE RING
# Metal1 and Metal2 over the ptap. vss is the only net that taps the substrate.
tie_ring $width $height 2

# BLOCKS
# One cap_cmim each, bottom plates on the switch side. Each top plate rises to TopMetal2 through a
# TopVia2 bar along its north edge, and the bar runs on up to the pin.
capacitor [expr {$cs4_side ** 2}] $cs4_side 1 $cs4 $margin
capacitor [expr {$cx_side ** 2}] $cx_side 1 $cx [expr {$captop - $cx_side - 1.2}]
foreach {net x side} [list base $cs4 $cs4_side coll $cx $cx_side] {
    set half [expr {$side / 2 - 2.5}]
    rect via6 [expr {$x - $half}] [expr {$captop - 5.1}] [expr {$x + $half}] [expr {$captop - 2.1}]
    rect m7 [expr {$x - $half}] [expr {$captop - 5.1}] [expr {$x + $half}] [expr {$captop - 2.1}]
    rect m7 [expr {$x - 3}] [expr {$captop - 5.1}] [expr {$x + 3}] $height
    pin $net m7 [expr {$x - 3}] [expr {$height - 2}] [expr {$x + 3}] $height
}

# SWITCHES
# 10 um fingers at 0.51 um pitch. The outer strips rise to the source pad, so that each drain
# (b4, x) takes the inner strips and the least junction.
foreach {name x w nf} [list s4 $s4 100 10 s6 $s6 200 20] {
    lassign [mos sg13_lv_nmos $w 0.13 $nf $x $row] sbar dbar gend
    set half [expr {$nf * 0.255 + 0.1}]
    stack 2 7 [expr {$x - $half}] $pad1 [expr {$x + $half}] $pad2
    stack 2 5 [lindex $sbar 0] $bus1 [lindex $sbar 2] $bus2
    set gate($name) $gend
    set bus($name) [list [lindex $sbar 0] [lindex $sbar 2]]
    set strap($name) [list [expr {$x - $half}] [expr {$x + $half}]]
}

# vss_rf straps, one a switch, joined only at the pin
foreach name {s4 s6} {
    lassign $strap($name) x1 x2
    rect m7 $x1 $pad1 $x2 $height
}
pin vss_rf m7 [lindex $strap(s4) 0] [expr {$height - 2}] [lindex $strap(s6) 1] $height

# b4 west to the 5 pF block, x east to Cx, both on Metal5
rect m5 [expr {$cs4 + $cs4_side / 2}] $bus1 [lindex $bus(s4) 1] $bus2
rect m5 [lindex $bus(s6) 0] $bus1 [expr {$cx - $cx_side / 2}] $bus2

# RESISTORS
# 39 um segments. Each gate resistor stands under its gate lead, and its bias resistor, five
# segments, under the drain bus beside it. The bias riser is set from the bus and not from the
# row, because the switch's lower gate bar moves with the finger width and a riser at a fixed
# offset shorts it to the drain strips. The lower head of each gate resistor lies on its drive
# pad.
foreach {switch gates bias} {s4 rg4 rb4 s6 rg6 rbx} {
    lassign $gate($switch) gx gy
    lassign [resistor 0.5 39 1 $gx $heads] top($gates) bottom($gates)
    lassign [resistor 0.5 195 5 [expr {$gx + 4.2}] $heads] top($bias) bottom($bias)
    wire m1 0.3 $gx $gy $gx $heads
    lassign $top($bias) x y
    rect m1 [expr {$x - 0.23}] $y [expr {$x + 0.23}] [expr {$bus1 + 0.6}]
    via 1 2 $x [expr {$bus1 + 0.3}]
    lassign $bottom($bias) x y
    wire m1 0.3 $x $y $x 1.5
}

# PORTS
foreach {net name} {bsh rg4 csh rg6} {
    lassign $bottom($name) x y
    wire m1 0.3 $x $y $x $drive
    via 1 7 $x $drive
    pin $net m7 [expr {$x - 1.2}] 0 [expr {$x + 1.2}] $drive
}
set x [expr {([lindex $bottom(rg4) 0] + [lindex $bottom(rg6) 0]) / 2}]
stack 1 7 [expr {$x - 1.2}] 0.3 [expr {$x + 1.2}] 2.7
pin vss m7 [expr {$x - 1.2}] 0.3 [expr {$x + 1.2}] 2.3

# OUTPUT
select top cell
expand
gds write $out/stack_shunts_magic.gds
quit -noprompt
