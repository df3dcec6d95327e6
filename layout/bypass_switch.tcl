set out build/layout            ;# run from the project root
source layout/procs.tcl
cellname create bypass_switch
load bypass_switch

# FLOORPLAN
# 216 um by 91.2 um. Cb1 fills the west and Cb2 the east, with rf_in and rf_out on those edges
# at the capacitors' centre line. The switches run along the north edge of the middle column,
# where S3's source rises straight to vss_rf, and the resistors and pull-downs hang below them
# towards sw, swn and vss on the south edge.

set width 216
set height 91.2
set centre 108.5                ;# middle column
set row 80                      ;# switch row
set heads 72.5                  ;# top heads of the resistors
set line 45.6                   ;# capacitor centre line, rf_in and rf_out
set pad1 [expr {$row + 3}]      ;# pads above the switches
set pad2 [expr {$row + 5.6}]
set pulldowns 12
set sw_line 29
set swn_line 25

# TIE RING
# Metal1 and Metal2 over the ptap. vss is the only net that taps the substrate.
tie_ring $width $height 2

# DC BLOCKS
# Two 40 um by 80 um units each. Cb1's top plate is rf_in and its bottom plate n1, Cb2's top
# plate n2 and its bottom plate rf_out. The bottom plates are joined on Metal5, and each top
# plate is reached from TopMetal2 through a TopVia2 strip down the middle of every unit.
set cb1 46.5
set cb2 [expr {$centre + 58.5}]
foreach x [list $cb1 $cb2] {
    capacitor 6400 40 2 $x 5
    rect m5 [expr {$x - 0.3}] 5 [expr {$x + 0.3}] 86.2
    foreach unit {-20.9 20.9} {
        set xu [expr {$x + $unit}]
        rect via6 [expr {$xu - 1.5}] 10 [expr {$xu + 1.5}] 81
        rect m7 [expr {$xu - 1.5}] 10 [expr {$xu + 1.5}] $pad2
    }
}

# rf_in across Cb1's top plates
rect m7 0 [expr {$line - 1.3}] [expr {$cb1 + 22.4}] [expr {$line + 1.3}]

# rf_out from a tab of Cb2's bottom plate
rect m5 [expr {$cb2 + 41.5}] [expr {$line - 1.3}] [expr {$width - 3}] [expr {$line + 1.3}]
stack 5 7 [expr {$width - 6}] [expr {$line - 1.3}] [expr {$width - 3}] [expr {$line + 1.3}]
rect m7 [expr {$width - 6}] [expr {$line - 1.3}] $width [expr {$line + 1.3}]

# SWITCHES
# S1, S3 and S2 side by side. Each takes its mid fingers below onto one bus, and its other
# fingers above onto a pad that rises to TopMetal2, so that n1, vss_rf and n2 leave on
# TopMetal2 and mid stays on Metal2 and Metal3 under the vss_rf strip.
foreach {name x} [list s1 [expr {$centre - 10}] s3 $centre s2 [expr {$centre + 10}]] {
    lassign [mos sg13_lv_nmos 50 0.13 10 $x $row] sbar dbar gend
    stack 2 7 [expr {$x - 2.65}] $pad1 [expr {$x + 2.65}] $pad2
    set gate($name) $gend
}
stack 2 3 [expr {$centre - 12.14}] [expr {$row - 5.4}] [expr {$centre + 12.14}] [expr {$row - 3}]

# n1 from S1 to a tab of Cb1's bottom plate, n2 from S2 onto Cb2's top plate strips
rect m5 [expr {$cb1 + 41.4}] $pad1 [expr {$cb1 + 45.9}] $pad2
stack 5 7 [expr {$cb1 + 42.9}] $pad1 [expr {$cb1 + 45.9}] $pad2
rect m7 [expr {$cb1 + 42.9}] $pad1 [expr {$centre - 7.35}] $pad2
rect m7 [expr {$centre + 7.35}] $pad1 [expr {$cb2 + 22.4}] $pad2

# vss_rf from S3 straight to its pin, and on down the middle column between n1 and n2 as a
# TopMetal1 and TopMetal2 shield
rect m7 [expr {$centre - 2.65}] $pad1 [expr {$centre + 2.65}] $height
stack 6 7 [expr {$centre - 2.4}] 35 [expr {$centre + 2.4}] $pad1

# RESISTORS
# Segments of 39 um, an odd number each, so that every resistor has its switch-side head on
# top and its vss or drive head below
foreach {name l n x} [list \
    rb1 195 5 [expr {$centre - 17.55}] \
    rg1 39 1 [expr {$centre - 13.35}] \
    rg3 39 1 [expr {$centre - 3.35}] \
    rbm 195 5 [expr {$centre + 1.65}] \
    rg2 39 1 [expr {$centre + 6.65}] \
    rb2 195 5 [expr {$centre + 10.81}]] {
    lassign [resistor 0.5 $l $n $x $heads] top($name) bottom($name)
}

# gates down to their resistors, g1 and g2 on to the pull-downs on Metal3
foreach {name switch} {rg1 s1 rg3 s3 rg2 s2} {
    lassign $gate($switch) gx gy
    wire m1 0.3 $gx $gy $gx $heads
}
foreach name {rg1 rg2} {
    lassign $top($name) x y
    via 1 3 $x [expr {$y + 0.9}]
}

# n1 to Cb1's bottom plate
lassign $top(rb1) x y
rect m1 [expr {$x - 0.23}] $y [expr {$x + 0.23}] [expr {$y + 1.0}]
via 1 5 $x [expr {$y + 0.9}]
rect m5 [expr {$cb1 + 41.4}] [expr {$y + 0.6}] [expr {$x + 0.3}] [expr {$y + 1.2}]

# mid up to the bus
lassign $top(rbm) x y
rect m1 [expr {$x - 0.23}] $y [expr {$x + 0.23}] [expr {$row - 4.8}]
via 1 2 $x [expr {$row - 5.1}]

# n2 round the east end of the bus to S2's pad
lassign $top(rb2) x y
set riser [expr {$centre + 14.5}]
wire m1 0.3 $x $y $x [expr {$y + 1.0}] $riser [expr {$y + 1.0}] $riser [expr {$row + 4.3}]
via 1 2 $riser [expr {$row + 4.3}]
rect m2 [expr {$centre + 12.65}] $pad1 [expr {$riser + 0.3}] $pad2

# vss heads to the south ring
foreach name {rb1 rbm rb2} {
    lassign $bottom($name) x y
    wire m1 0.3 $x $y $x 1.5
}

# sw and swn lines
foreach {name level} [list rg1 $sw_line rg2 $sw_line rg3 $swn_line] {
    lassign $bottom($name) x y
    wire m1 0.3 $x $y $x $level
    via 1 2 $x $level
}
wire m2 0.4 [lindex $bottom(rg1) 0] $sw_line [lindex $bottom(rg2) 0] $sw_line

# PULL-DOWNS
# Drains to g1 and g2 on Metal3, gates to the swn line, sources to the south ring
set swn {}
foreach {name x} [list rg1 [expr {$centre - 8}] rg2 [expr {$centre + 9}]] {
    lassign [mos sg13_hv_nmos 10 0.45 2 $x $pulldowns] sbar dbar gend
    lassign $top($name) xg yg
    set yd [expr {$pulldowns + 3.2}]
    wire m3 0.3 $xg [expr {$yg + 0.9}] $xg $yd $x $yd
    via 2 3 $x $yd
    lassign $gend xs ys
    via 1 2 $xs $ys
    wire m2 0.3 $xs $ys $xs $swn_line
    lappend swn $xs
    rect m2 [expr {$x - 0.1}] 1.5 [expr {$x + 0.1}] [lindex $sbar 3]
}
wire m2 0.4 [lindex $swn 0] $swn_line [lindex $swn 1] $swn_line

# PORTS
foreach {x y} [list [expr {$centre - 1}] $sw_line [expr {$centre - 6}] $swn_line] {
    stack 2 7 [expr {$x - 1.2}] [expr {$y - 1.2}] [expr {$x + 1.2}] [expr {$y + 1.2}]
    rect m7 [expr {$x - 1.2}] 0 [expr {$x + 1.2}] [expr {$y + 1.2}]
}
stack 1 7 [expr {$centre + 2.8}] 0.3 [expr {$centre + 5.2}] 2.7

pin rf_in m7 0 [expr {$line - 1.3}] 2 [expr {$line + 1.3}]
pin rf_out m7 [expr {$width - 2}] [expr {$line - 1.3}] $width [expr {$line + 1.3}]
pin sw m7 [expr {$centre - 2.2}] 0 [expr {$centre + 0.2}] 2
pin swn m7 [expr {$centre - 7.2}] 0 [expr {$centre - 4.8}] 2
pin vss m7 [expr {$centre + 2.8}] 0.3 [expr {$centre + 5.2}] 2.3
pin vss_rf m7 [expr {$centre - 2.4}] [expr {$height - 2}] [expr {$centre + 2.4}] $height

# OUTPUT
select top cell
expand
gds write $out/bypass_switch_magic.gds
quit -noprompt
