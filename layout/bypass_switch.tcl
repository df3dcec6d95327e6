set out build/layout            ;# run from the project root
source layout/procs.tcl
cellname create bypass_switch
load bypass_switch

# FLOORPLAN
# 203.2 um by 94.7 um. S1 stands in the west column at rf_in and S2 in the east column at
# rf_out, each over its gate and channel resistors and its pull-down. Cb1 and Cb2 fill the
# space between them, and the middle column holds S3, its resistors and the vss_rf strip up to
# its pin on the north edge. sw and swn run along the south edge below the capacitors.

set width 203.2
set height 94.7
set base 8.5                    ;# lower edge of the capacitors
set s1 9.1                      ;# west column
set cb1 55.2
set centre 101.9                ;# middle column
set cb2 148.0
set s2 194.6                    ;# east column
set finger 10                   ;# switch finger width
set row [expr {$height - 8.7 - $finger / 2.0}]  ;# switch row
lassign [switch_rails $row $finger] pad1 pad2 bus1 bus2 heads
set pulldowns 20
set sw_line 6.0
set swn_line 4.2

# TIE RING
# Metal1 and Metal2 over the ptap. vss is the only net that taps the substrate.
tie_ring $width $height 2

# DC BLOCKS
# Two 40 um by 80 um units each. The top plates are n1 and n2, reached from TopMetal2 through
# a TopVia2 strip down the middle of every unit. Both bottom plates are mid, joined on Metal5
# across the middle column.
foreach x [list $cb1 $cb2] {
    capacitor 6400 40 2 $x $base
    rect m5 [expr {$x - 0.3}] $base [expr {$x + 0.3}] [expr {$base + 81.2}]
    foreach unit {-20.9 20.9} {
        set xu [expr {$x + $unit}]
        rect via6 [expr {$xu - 1.5}] [expr {$base + 5}] [expr {$xu + 1.5}] [expr {$base + 76}]
        rect m7 [expr {$xu - 1.5}] [expr {$base + 5}] [expr {$xu + 1.5}] [expr {$base + 76}]
    }
}

# SWITCHES
# Five 10 um fingers at 0.51 um pitch, each switch at the west end of its column, where its gate
# lead stands over its gate resistor. Three strips, the west one among them, go up onto a pad and
# the other three down onto a bus. The pads rise to TopMetal2 with rf_in, vss_rf and rf_out. The
# buses carry n1 and n2 on TopMetal2 and mid on Metal5.
foreach {name x} [list s1 $s1 s3 $centre s2 $s2] {
    lassign [mos sg13_lv_nmos 50 0.13 5 [expr {$x - 1.275}] $row] sbar dbar gend
    set west($name) [lindex $dbar 0]
    set east($name) [lindex $sbar 2]
    stack 2 7 $west($name) $pad1 $east($name) $pad2
    set gate($name) $gend
}
stack 2 7 $west(s1) $bus1 $east(s1) $bus2
stack 2 7 $west(s2) $bus1 $east(s2) $bus2
stack 2 5 $west(s3) $bus1 $east(s3) $bus2

# rf_in and rf_out from the pads straight to the edges on TopMetal2. Each pin's own capacitance
# to the substrate couples the pins through the ground return, so nothing more is hung on them.
rect m7 0 $pad1 $east(s1) $pad2
rect m7 $west(s2) $pad1 $width $pad2

# n1 and n2 across the top plate strips, mid across the middle column to both bottom plates
rect m7 $west(s1) $bus1 [expr {$cb1 + 22.4}] $bus2
rect m7 [expr {$cb2 - 22.4}] $bus1 $east(s2) $bus2
rect m5 [expr {$cb1 + 41}] $bus1 [expr {$cb2 - 41}] $bus2

# vss_rf from S3 straight to its pin, and on down the middle column between the blocks as a
# TopMetal1 and TopMetal2 shield
rect m7 [expr {$centre - 2.65}] $pad1 [expr {$centre + 2.65}] $height
stack 6 7 [expr {$centre - 2.4}] $base [expr {$centre + 2.4}] $pad1

# RESISTORS
# Segments of 39 um, an odd number each, so that every resistor has its switch-side head on
# top and its vss or drive head below
foreach {name l n x} [list \
    rg1 39 1 [expr {$s1 - 3.35}] \
    rb1 195 5 [expr {$s1 + 0.85}] \
    rg3 39 1 [expr {$centre - 3.35}] \
    rbm 195 5 [expr {$centre + 0.85}] \
    rg2 39 1 [expr {$s2 - 3.35}] \
    rb2 195 5 [expr {$s2 + 0.85}]] {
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

# n1, mid and n2 up to the buses
foreach name {rb1 rbm rb2} {
    lassign $top($name) x y
    rect m1 [expr {$x - 0.23}] $y [expr {$x + 0.23}] [expr {$bus1 + 0.6}]
    via 1 2 $x [expr {$bus1 + 0.3}]
}

# vss heads to the south ring
foreach name {rb1 rbm rb2} {
    lassign $bottom($name) x y
    wire m1 0.3 $x $y $x 1.5
}

# sw and swn lines, sw on Metal2 and swn on Metal3
foreach {name level metal} [list rg1 $sw_line 2 rg2 $sw_line 2 rg3 $swn_line 3] {
    lassign $bottom($name) x y
    wire m1 0.3 $x $y $x $level
    via 1 $metal $x $level
}
wire m2 0.4 [lindex $bottom(rg1) 0] $sw_line [lindex $bottom(rg2) 0] $sw_line

# PULL-DOWNS
# Drains to g1 and g2 on Metal3, gates down to the swn line, sources out to the side rings on
# Metal2, which keeps them off the sw line
set swn {}
foreach {name x ring} [list rg1 $s1 1.5 rg2 $s2 [expr {$width - 1.5}]] {
    lassign [mos sg13_hv_nmos 10 0.45 2 $x $pulldowns] sbar dbar gend
    lassign $top($name) xg yg
    set yd [expr {$pulldowns + 3.2}]
    wire m3 0.3 $xg [expr {$yg + 0.9}] $xg $yd $x $yd
    via 2 3 $x $yd
    lassign $gend xs ys
    wire m1 0.3 $xs $ys $xs $swn_line
    via 1 3 $xs $swn_line
    lappend swn $xs
    rect m2 $ring [lindex $sbar 1] [expr {$x + 0.1}] [lindex $sbar 3]
}
wire m3 0.4 [lindex $swn 0] $swn_line [lindex $swn 1] $swn_line

# PORTS
set sw_pin [expr {$centre - 15}]
set swn_pin [expr {$centre - 9}]
set vss_pin [expr {$centre + 9}]
stack 2 7 [expr {$sw_pin - 1.2}] [expr {$sw_line - 1.2}] [expr {$sw_pin + 1.2}] [expr {$sw_line + 1.2}]
rect m7 [expr {$sw_pin - 1.2}] 0 [expr {$sw_pin + 1.2}] [expr {$sw_line + 1.2}]
stack 3 7 [expr {$swn_pin - 1.2}] [expr {$swn_line - 1.2}] [expr {$swn_pin + 1.2}] [expr {$swn_line + 1.2}]
rect m7 [expr {$swn_pin - 1.2}] 0 [expr {$swn_pin + 1.2}] [expr {$swn_line + 1.2}]
stack 1 7 [expr {$vss_pin - 1.2}] 0.3 [expr {$vss_pin + 1.2}] 2.7

pin rf_in m7 0 $pad1 2 $pad2
pin rf_out m7 [expr {$width - 2}] $pad1 $width $pad2
pin sw m7 [expr {$sw_pin - 1.2}] 0 [expr {$sw_pin + 1.2}] 2
pin swn m7 [expr {$swn_pin - 1.2}] 0 [expr {$swn_pin + 1.2}] 2
pin vss m7 [expr {$vss_pin - 1.2}] 0.3 [expr {$vss_pin + 1.2}] 2.3
pin vss_rf m7 [expr {$centre - 2.4}] [expr {$height - 2}] [expr {$centre + 2.4}] $height

# OUTPUT
select top cell
expand
gds write $out/bypass_switch_magic.gds
quit -noprompt
