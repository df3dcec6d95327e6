set out build/layout            ;# run from the project root
source layout/procs.tcl
gds readonly true
gds read $out/kit_cells.gds
cellname create lna_core
load lna_core

# PROCEDURES

# a pin on Metal1, Metal2 or Metal3 taken to its track in the routing channel
proc attach {net layer x y} {
    global pins
    lappend pins [list $net [string index $layer end] $x $y]
}

# FLOORPLAN
# 244 um by 246 um. Base, emit and coll land on the south edge, which faces the inductors,
# vcc, vss, iref and pd on the north edge, and vss_rf along the east edge. The Q1 rows and
# Q2 sit along the south edge, the resistor block and the routing channel with the MOS above
# them, and the capacitors fill the rest.

set width 244
set height 246
set pitch 1.85                  ;# npn13G2 emitter pitch
set slot 23.35                  ;# Nx=10 instance, substrate rings abutting
set single 6.7                  ;# Nx=1 instance
set west 30                     ;# west end of the Q1 rows
set row1 14                     ;# emitter line of the lower row, upright
set row2 26.56                  ;# emitter line of the upper row, mirrored
set middle [expr {($row1 + $row2) / 2.0}]
set q2 [expr {$west + 98}]      ;# west end of the Q2 row, on the middle line
set q2a [expr {$q2 + 3.35}]
set q2b [expr {$q2a + $slot}]
set column(re) 17.3             ;# west-end verticals of the Q1 array
set column(rb) 20.3
set column(ref) 23.3
set column(base) 26.9
set heads 74                    ;# top heads of the resistor block
set pins {}

# TIE RING
# Metal1 to Metal4 over the ptap, which is the vss return, and Metal5 on three sides. The
# east side's Metal5 is left to vss_rf, which must not tap the substrate.
tie_ring $width $height 4
stack 4 5 0 0 $width 3
stack 4 5 0 [expr {$height - 3}] $width $height
stack 4 5 0 0 3 $height

# Q1 ARRAY
# Two rows of three Q1 instances, the reference instances at the centroid and an Nx=1
# dummy at each row end. Row 2 is mirrored, so that both rows face their collectors into
# the middle channel and take their bases from the outer channels.
set rows [list \
    [list $row1 1 {dummy 1 q1 10 q1 10 ref 1 q1 10 dummy 1}] \
    [list $row2 -1 {dummy 1 q1 10 ref 1 q1 10 q1 10 dummy 1}]]
foreach row $rows {
    lassign $row y side kinds
    set left $west
    foreach {kind nx} $kinds {
        set x [expr {$left + 3.35}]
        set last [expr {$x + ($nx - 1) * $pitch}]
        set left [expr {$left + ($kind eq "q1" ? $slot : $single)}]
        place npn13g2_nx$nx $x $y [expr {$side > 0 ? 0 : "v"}]
        switch $kind {
            q1 {
                # base and collector fingers at every emitter
                for {set k 0} {$k < $nx} {incr k} {
                    set xk [expr {$x + $k * $pitch}]
                    rect m1 [expr {$xk - 0.3}] [expr {$y - 1.14 * $side}] [expr {$xk + 0.3}] [expr {$y - 6.0 * $side}]
                    rect via1 [expr {$xk - 0.3}] [expr {$y - 4.4 * $side}] [expr {$xk + 0.3}] [expr {$y - 6.0 * $side}]
                    rect m1 [expr {$xk - 0.3}] [expr {$y + 1.2 * $side}] [expr {$xk + 0.3}] [expr {$y + 6.0 * $side}]
                    rect via1 [expr {$xk - 0.3}] [expr {$y + 4.4 * $side}] [expr {$xk + 0.3}] [expr {$y + 6.0 * $side}]
                }
                # emitter straight up to TopMetal2
                stack 2 5 [expr {$x - 0.8}] [expr {$y - 0.6}] [expr {$last + 0.8}] [expr {$y + 0.6}]
                rect via5 [expr {$x - 0.8}] [expr {$y - 0.6}] [expr {$last + 0.8}] [expr {$y + 0.6}]
                rect via6 [expr {$x - 0.8}] [expr {$y - 1.0}] [expr {$last + 0.8}] [expr {$y + 1.0}]
            }
            ref {
                # base to rb and emitter to re in the outer channel, collector to ref in the middle
                rect m1 [expr {$x - 0.3}] [expr {$y - 1.14 * $side}] [expr {$x + 0.3}] [expr {$y - 3.7 * $side}]
                stack 1 3 [expr {$x - 0.3}] [expr {$y - 3.0 * $side}] [expr {$x + 0.3}] [expr {$y - 3.6 * $side}]
                rect m3 [expr {$column(rb) - 0.3}] [expr {$y - 3.0 * $side}] [expr {$x + 0.3}] [expr {$y - 3.6 * $side}]
                rect m1 [expr {$x - 0.3}] [expr {$y + 1.2 * $side}] [expr {$x + 0.3}] [expr {$y + 3.7 * $side}]
                stack 1 3 [expr {$x - 0.3}] [expr {$y + 3.0 * $side}] [expr {$x + 0.3}] [expr {$y + 3.6 * $side}]
                rect m3 [expr {$column(ref) - 0.3}] [expr {$y + 3.0 * $side}] [expr {$x + 0.3}] [expr {$y + 3.6 * $side}]
                stack 2 4 [expr {$x - 0.3}] [expr {$y - 0.5}] [expr {$x + 0.3}] [expr {$y + 0.5}]
                rect m4 [expr {$x - 0.3}] $y [expr {$x + 0.3}] [expr {$y - 5.6 * $side}]
                rect m4 [expr {$column(re) - 0.3}] [expr {$y - 5.0 * $side}] [expr {$x + 0.3}] [expr {$y - 5.6 * $side}]
            }
            dummy {
                # collector, base and emitter shorted to the tie beyond the row end
                rect m1 [expr {$x - 0.975}] [expr {$y - 1.26}] [expr {$x + 0.975}] [expr {$y + 1.46}]
                rect m1 [expr {$x < $west + $single ? $west - 1.2 : $left + 1.2}] [expr {$y - 0.3}] $x [expr {$y + 0.3}]
            }
        }
    }
}
set east $left

# row-end ties and the tie beyond the upper row
tap [expr {$west - 1.5}] 10 [expr {$west - 0.9}] 30.5
tap [expr {$east + 0.9}] 10 [expr {$east + 1.5}] 30.5
tap [expr {$west + 1}] [expr {$row2 + 7.0}] [expr {$east - 0.15}] [expr {$row2 + 7.5}]

# base buses in the outer channels, joined at both ends, the east joint on Metal3 across
# the middle bus
rect m2 [expr {$column(base) - 0.5}] [expr {$row1 - 6.2}] [expr {$east - 1.0}] [expr {$row1 - 4.2}]
rect m2 [expr {$column(base) - 0.5}] [expr {$row2 + 4.2}] [expr {$east - 1.0}] [expr {$row2 + 6.2}]
rect m2 [expr {$column(base) - 0.5}] [expr {$row1 - 6.2}] [expr {$column(base) + 0.5}] [expr {$row2 + 6.2}]
via 2 3 [expr {$east - 1.6}] [expr {$row1 - 5.2}]
via 2 3 [expr {$east - 1.6}] [expr {$row2 + 5.2}]
wire m3 0.6 [expr {$east - 1.6}] [expr {$row1 - 5.2}] [expr {$east - 1.6}] [expr {$row2 + 5.2}]

# rb, ref and re at the west end
wire m3 0.6 $column(rb) [expr {$row1 - 3.3}] $column(rb) [expr {$row2 + 3.3}]
wire m3 0.6 $column(ref) [expr {$row1 + 3.3}] $column(ref) [expr {$row2 - 3.3}]
wire m4 0.6 $column(re) [expr {$row1 - 5.3}] $column(re) [expr {$row2 + 5.3}]

# emitter: a TopMetal1 strip on each row, one TopMetal2 plate over both, and a neck to the
# south edge under the emitter centroid
set emit [expr {$west + 44.6}]
foreach y [list $row1 $row2] {
    rect m6 [expr {$west + 5.5}] [expr {$y - 1.3}] [expr {$east - 5.5}] [expr {$y + 1.3}]
}
rect m7 [expr {$west + 5.5}] [expr {$row1 - 2.0}] [expr {$east - 5.5}] [expr {$row2 + 2.0}]
rect m7 [expr {$emit - 10}] 0 [expr {$emit + 10}] [expr {$row1 - 2.0}]

# middle bus: Q1 collectors to the Q2 emitters
rect m2 [expr {$west + 9.5}] [expr {$row1 + 4.2}] [expr {$q2 + 1}] [expr {$row2 - 4.2}]
rect m2 $q2 [expr {$middle - 0.68}] [expr {$q2b + 18.3}] [expr {$middle + 0.68}]

# CASCODE
# Q2 mirrored on the middle line, collectors facing south. Each base takes its own
# stopper and, through a stack beside the row, its own bypass.
foreach x [list $q2a $q2b] net {b2a b2b} {
    place npn13g2_nx10 $x $middle v
    for {set k 0} {$k < 10} {incr k} {
        set xk [expr {$x + $k * $pitch}]
        rect m1 [expr {$xk - 0.3}] [expr {$middle - 1.2}] [expr {$xk + 0.3}] 13.0
        rect m1 [expr {$xk - 0.3}] [expr {$middle + 1.14}] [expr {$xk + 0.3}] 25.0
    }
    rect m1 [expr {$x - 1.2}] 24.4 [expr {$x + 9 * $pitch + 0.3}] 25.0
    set centre [expr {$x + 4.5 * $pitch}]
    lassign [resistor 8 0.5 1 $centre 28.0] vb2end b2end
    rect m1 [expr {$centre - 0.5}] 25.0 [expr {$centre + 0.5}] [lindex $b2end 1]
    rect m1 [expr {$centre - 0.5}] [lindex $vb2end 1] [expr {$centre + 0.5}] 29.8
    via 1 2 $centre 29.5
    set stopper($net) $centre
}
wire m2 0.6 $stopper(b2a) 29.5 230 29.5
via 1 7 [expr {$q2a - 0.35}] 26.2
via 1 7 [expr {$q2b - 0.9}] 26.2

# collector fingers to a stack under a TopMetal2 plate that runs to the south edge
stack 1 7 $q2 12.0 [expr {$q2b + 18.8}] 15.2
rect m7 $q2 0 [expr {$q2b + 18.8}] 15.2

# collector damper
lassign [resistor 2 0.5 1 177 14.5] ndamp coll
rect m1 [expr {$q2b + 18.8}] [expr {[lindex $coll 1] - 0.3}] 177.5 [expr {[lindex $coll 1] + 0.1}]
rect m1 176.5 [lindex $ndamp 1] 177.5 16.6
via 1 7 177 17.6

# RESISTOR BLOCK
# Segments of 20 to 36 um in series, both ends on top. A pin rises from each end.
set x 32
foreach {name l n ends} {
    rw2 506 16 {vb2 vss}
    rw1 272 8 {vcc vb2}
    rbot 68.5 2 {n2 vss}
    rref 291.7 8 {hs rb}
    rbl 195 6 {hs vss}
    rhd 39 2 {vcc_sw hd}
    rdly 195 6 {pd_int pdd}
    rpg 39 2 {pd_int pg}
} {
    foreach end [resistor 0.5 $l $n [expr {$x + ($n - 1) * 0.49}] $heads] net $ends {
        lassign $end ex ey
        rect m1 [expr {$ex - 0.23}] $ey [expr {$ex + 0.23}] [expr {$ey + 1.0}]
        attach $net m1 $ex [expr {$ey + 0.8}]
    }
    set x [expr {$x + ($n - 1) * 0.98 + 2.2}]
}

# single segments: the bottom head jogs east on Metal2 to its own pin
foreach name {rtop rfilt} l {5 10.7} x [list [expr {$x + 0.5}] [expr {$x + 3.5}]] ends {{n0 n1} {n1 vb2}} {
    lassign [resistor 0.5 $l 1 $x $heads] top bottom
    rect m1 [expr {$x - 0.23}] $heads [expr {$x + 0.23}] [expr {$heads + 1.0}]
    attach [lindex $ends 0] m1 $x [expr {$heads + 0.8}]
    set yb [expr {[lindex $bottom 1] - 0.8}]
    rect m1 [expr {$x - 0.23}] [lindex $bottom 1] [expr {$x + 0.23}] [expr {$yb - 0.3}]
    via 1 2 $x $yb
    wire m2 0.4 $x $yb [expr {$x + 1.3}] $yb
    attach [lindex $ends 1] m2 [expr {$x + 1.3}] $yb
}

# Rf beside the west end of the array, from hs to the base buses
set x [expr {$column(base) - 1.4}]
lassign [resistor 0.5 9.6 1 $x 48] top bottom
rect m1 [expr {$x - 0.23}] 48 [expr {$x + 0.23}] 49
attach hs m1 $x 48.8
rect m1 [expr {$x - 0.23}] [lindex $bottom 1] [expr {$x + 0.23}] 35.2
via 1 2 $x 35.5
rect m2 [expr {$x - 0.3}] [expr {$row2 + 6.2}] [expr {$column(base) + 0.5}] 35.8

# reference emitter resistor, re to the west ring
lassign [resistor 4.55 0.5 1 9 24] re ground
rect m1 8.5 24 9.5 25.8
via 1 4 9 25.5
wire m4 0.6 9 25.5 $column(re) 25.5
rect m1 8.5 21.6 9.5 [lindex $ground 1]
rect m1 3 21.6 9.5 22.2

# rb and ref up to the channel. The base, rb and re lines enclose the middle channel, so
# ref leaves it on Metal5.
attach rb m3 $column(rb) [expr {$row2 + 3.3}]
via 3 5 $column(ref) [expr {$row2 - 3.3}]
wire m5 0.6 $column(ref) [expr {$row2 - 3.3}] $column(ref) 36
via 3 5 $column(ref) 36
attach ref m3 $column(ref) 36

# NMOS BELOW THE CHANNEL
# substrate devices in a tie ring: the discharge switch, the ref clamp and the pd buffer
box values [um 96.5] [um 64.5] [um 120] [um 75.2]
sg13g2::subconn_guard_draw
foreach {name w l x drain gate source} {
    mdis 2 0.5 100 vcc_sw pd_int vss
    mclamp1 2 0.5 104.5 ref pd_int nclamp
    mclamp2 2 0.5 109 nclamp pdd vss
    mn1 1 0.45 113.5 pdn pd vss
    mn2 2 0.45 118 pd_int pdn vss
} {
    lassign [mos sg13_hv_nmos $w $l 1 $x 69.5] sbar dbar gend
    attach $source m2 [expr {[lindex $sbar 0] + 0.1}] [expr {[lindex $sbar 1] + 0.2}]
    attach $drain m2 [expr {[lindex $dbar 0] + 0.1}] [expr {[lindex $dbar 1] + 0.2}]
    attach $gate m1 [expr {[lindex $gend 0] - 0.2}] [lindex $gend 1]
}
attach vss m1 96.5 66

# PMOS ABOVE THE CHANNEL
# one n-well on vcc: the head switch, the divider switches and the pd buffer
box values [um 44] [um 98] [um 81.5] [um 115.5]
sg13g2::nwell_draw
foreach {name w l nf x drain gate source} {
    mhead 20 0.45 4 49.5 vcc_sw pg vcc
    mtop 40 0.45 4 58 vcc_sw pd_int n0
    mbot 10 0.45 2 66 n1 pd_int n2
    mp1 2 0.45 1 72 pdn pd vcc
    mp2 4 0.45 1 77 pd_int pdn vcc
} {
    lassign [mos sg13_hv_pmos $w $l $nf $x 106.5] sbar dbar gend
    attach $source m2 [expr {[lindex $sbar 2] - 0.1}] [expr {[lindex $sbar 1] + 0.2}]
    attach $drain m2 [expr {[lindex $dbar 0] + 0.1}] [expr {[lindex $dbar 1] + 0.2}]
    attach $gate m1 [expr {[lindex $gend 0] - 0.2}] [lindex $gend 1]
}
attach vcc m1 81.5 102

# ISOLATED P-WELL
# the sg13_lv helper and start-up clamp on hs, in an n-type box on hd
isolated_well 88 99 114 116
lassign [mos sg13_lv_nmos 20 0.5 4 97 108] hsbar hdbar hgate
lassign [mos sg13_lv_nmos 10 1 1 106 108.5] csbar cdbar cgate
tap 92 101 110 101.4
foreach bar [list $hsbar $csbar] {
    set xs [expr {[lindex $bar 0] + 0.1}]
    wire m2 0.2 $xs [lindex $bar 1] $xs 101.2
    via 1 2 $xs 101.2
}
attach hs m1 108 101.2
attach hd m2 [expr {[lindex $hdbar 0] + 0.1}] [expr {[lindex $hdbar 1] + 0.2}]
attach ref m1 [expr {[lindex $hgate 0] - 0.2}] [lindex $hgate 1]
attach ref m2 [expr {[lindex $cdbar 0] + 0.1}] [expr {[lindex $cdbar 1] + 0.2}]
attach ref m1 [expr {[lindex $cgate 0] - 0.4}] [lindex $cgate 1]
attach hd m1 87.97 104

# ROUTING CHANNEL
# Metal4 tracks 1 um apart between the resistor block and the NMOS below and the PMOS
# and the isolated well above. Pins below rise on Metal3 and pins above drop on Metal5,
# so that lines from the two sides never meet.
set track [dict create]
foreach net {vss n2 n0 n1 pd_int pdn hd rb ref hs vcc_sw vb2 pdd pg pd nclamp vcc} {
    dict set track $net [expr {76.5 + [dict size $track]}]
}
set extent [risers $pins $track]
dict lappend extent vss 0.3

# west risers to TopMetal2 above the channel, in the order of their lanes
set lanes {ref 7 rb 12 pd 17 vcc_sw 22 hs 27 pdd 32 pg 37}
foreach {net x} $lanes {
    set ty [dict get $track $net]
    via 4 5 $x $ty
    wire m5 0.4 $x $ty $x 96
    via 5 7 $x 96
    dict lappend extent $net $x
}

# east risers at the channel's end
foreach net {hd vb2 vcc} {
    via 4 7 121.7 [dict get $track $net]
    dict lappend extent $net 121.7
}

dict for {net xs} $extent {
    set ty [dict get $track $net]
    rect m4 [expr {[tcl::mathfunc::min {*}$xs] - 0.3}] [expr {$ty - 0.2}] [expr {[tcl::mathfunc::max {*}$xs] + 0.3}] [expr {$ty + 0.2}]
}

# CAPACITORS
# Units of at most 5625 um2 (MIM.g). The bottom plates of Cdec, Csnub, Cb2a, Cb2b and Cdamp
# are vss_rf, that of Cm is ref, and the others are vss.
capacitor [expr {36.5 * 36.5}] 55.2 1 33.2 136.8     ;# Cm
capacitor [expr {36.5 * 36.5}] 55.2 1 33.2 163.6     ;# Cdsw
capacitor [expr {25.8 * 25.8}] 55.2 1 90.8 136.8     ;# Cpg
capacitor [expr {36.5 * 36.5}] 55.2 1 90.8 151.5     ;# Cdly
capacitor [expr {57.7 * 57.7}] 55.2 1 90.8 178.3     ;# Cf
capacitor [expr {63.0 * 63.0}] 112.8 1 182.5 75      ;# Chd
capacitor [expr {81.6 * 81.6}] 55.2 2 182.5 112.6    ;# Csnub
capacitor [expr {81.6 * 81.6}] 55.2 2 182.5 178.7    ;# Cdec
capacitor [expr {36.5 * 36.5}] 36.5 1 144.35 32      ;# Cb2a
capacitor [expr {36.5 * 36.5}] 36.5 1 183.25 32      ;# Cb2b
capacitor [expr {32.7 * 32.7}] 32.7 1 220.25 32      ;# Cb2
capacitor [expr {8.2 * 8.2}] 8.2 1 190 7.3           ;# Cdamp

# vss plates joined on Metal5 and to the ring
rect m5 70 239.8 110 243
rect m5 61.4 180 62.6 187
rect m5 3 170 5 185
rect m5 61.4 170 62.6 185
rect m5 70 149.5 110 152
rect m5 70 176 110 179

# Cb2 and Chd reach the ring's Metal4 under the vss_rf strip
stack 4 5 237.2 40 240.3 60
rect m4 240.3 40 241.5 60
stack 4 5 239.5 80 240.3 100
rect m4 240.3 80 241.5 100

# VSS_RF
# A strip of Metal5 to TopMetal2 on the east side of the ring, widened on TopMetal2 over the
# capacitors. Csnub and Cdec abut it along their whole height. Cdamp, Cb2b and through it Cb2a
# join a bus below Cb2, which stops short of the strip as the pin q2_return, so that caelum_lna
# can hold the bus's inductance between the two.
stack 5 7 241 19 244 242
rect m7 236.5 19 244 242
rect m5 182.2 120 182.8 165
rect m5 182.2 185 182.8 230
rect m5 239.2 112.6 241 174.1
rect m5 239.2 178.7 241 240.2
stack 5 7 196 19 228 26.3
rect m5 194.7 19 196 26.3
rect m5 185.3 16 194.7 32.5
rect m5 163.2 40 164.4 60

# Cm bottom plate to the ref lane
rect m5 5.8 133 8.2 137
via 5 7 7 134.2

# TOPMETAL2 ROUTES
# west lanes: iref and pd from the north edge, the others to their capacitors
wire m7 2.4 7 96 7 [expr {$height - 1.2}]
wire m7 2.4 12 96 12 149.5
plate 12 149.5
wire m7 2.4 17 96 17 [expr {$height - 1.2}]
wire m7 2.4 22 96 22 176
plate 22 176
wire m7 2.4 27 96 27 215 80 215
plate 80 215
wire m7 2.4 32 96 32 164 70 164
plate 70 164
wire m7 2.4 37 96 37 143.4 70 143.4
plate 70 143.4

# east: hd to Chd, vb2 to Cb2 and the Q2 stoppers, vcc up the spine to Cdec and the pin
wire m7 2.4 121.7 82.5 131 82.5
plate 131 82.5
wire m7 2.4 121.7 87.5 230 87.5 230 29.5
plate 230 49
via 2 7 230 29.5
wire m7 2.4 121.7 92.5 121.7 237.2 211 237.2
plate 154 237.2
plate 211 237.2
wire m7 2.4 140 237.2 140 [expr {$height - 1.2}]

# Q2 bases to their bypasses, ndamp to Cdamp
wire m7 2.4 [expr {$q2a - 0.35}] 26.2 [expr {$q2a - 0.35}] 36
plate [expr {$q2a - 0.35}] 36
wire m7 2.4 [expr {$q2b - 0.9}] 26.2 [expr {$q2b - 0.9}] 36 168 36
plate 168 36
wire m7 2.4 177 17.6 190 17.6 190 12
plate 190 12

# SUPPLY SNUBBER
# Rsnub between Csnub and Cdec, its heads led out sideways to TopMetal2
lassign [resistor 20 0.5 1 182.5 176.5] vccend nsnubend
rect m1 168.3 [expr {[lindex $nsnubend 1] - 0.2}] 173 [expr {[lindex $nsnubend 1] + 0.15}]
via 1 7 169.5 176.4
wire m7 2.4 169.5 176.4 169.5 170 154 170 211 170
plate 154 170
plate 211 170
rect m1 192 [expr {[lindex $vccend 1] - 0.15}] 196.7 [expr {[lindex $vccend 1] + 0.2}]
via 1 7 195.5 176.4
wire m7 2.4 195.5 176.4 195.5 237.2

# PORTS
rect m2 11 [expr {$row1 - 6.2}] $column(base) [expr {$row1 - 4.2}]
rect m2 11 6.8 16 10.8
stack 2 7 11.3 7.1 15.7 10.5
rect m7 11 0 16 10.5
pin base m7 11 0 16 2
pin emit m7 [expr {$emit - 10}] 0 [expr {$emit + 10}] 2
pin coll m7 $q2 0 [expr {$q2b + 18.8}] 2
pin iref m7 5.8 [expr {$height - 2}] 8.2 $height
pin pd m7 15.8 [expr {$height - 2}] 18.2 $height
pin vcc m7 138.8 [expr {$height - 2}] 141.2 $height
via 5 7 100 [expr {$height - 1.5}]
pin vss m7 98.8 [expr {$height - 2}] 101.2 $height
pin vss_rf m7 242 19 244 242
pin q2_return m7 196 19 228 26.3

# PROBED NETS
# named as in the flat extracted netlist
pin mid m2 122.5 19 124.5 21.5
pin re m4 17 14 17.6 15
pin hd m7 124 81.3 126 83.7
pin hs m7 25.8 120 28.2 122
pin vb2 m7 180 86.3 182 88.7
pin vcc_sw m7 20.8 120 23.2 122
pin xstage_b2a m7 [expr {$q2a - 1.55}] 30 [expr {$q2a + 0.85}] 32
pin xstage_b2b m7 [expr {$q2b - 2.1}] 30 [expr {$q2b + 0.3}] 32

# OUTPUT
select top cell
expand
gds write $out/lna_core_magic.gds
quit -noprompt
