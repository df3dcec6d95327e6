set out build/layout            ;# run from the project root
source layout/procs.tcl
cellname create mode_control
load mode_control

# PROCEDURES

# a pin on Metal1 or Metal2 taken to its track in the routing channel, or on Metal3 below it
proc attach {net level x y} {
    global pins
    lappend pins [list $net $level $x $y]
}

# columns of the pins that rise on Metal$side
proc columns {side} {
    global pins track
    set found {}
    foreach entry $pins {
        lassign $entry net level x y
        if {($y > [dict get $track $net] ? 5 : 3) == $side} { lappend found $x }
    }
    return [lsort -real $found]
}

# the column nearest x, in steps of 0.5 um, that keeps 0.85 um from every Metal3 riser
proc free_column {x} {
    foreach step {0 0.5 -0.5 1 -1 1.5 -1.5 2 -2} {
        set column [expr {$x + $step}]
        set clear 1
        foreach taken [columns 3] {
            if {abs($taken - $column) < 0.85} { set clear 0 }
        }
        if {$clear} { return $column }
    }
    error "no free column near x $x"
}

# FLOORPLAN
# One row of MOS along the north edge, NMOS to the west, the vcc well and the lvl well to the
# east, above a channel of Metal4 tracks. The rppd field fills the south part under the
# cap_cmim, whose Metal5 bottom plates are one vss sheet. Every port is its own track, led
# out on Metal4 to the west edge.

set gap 0.5                     ;# Metal5 pad to pad between neighbouring MOS
set segment 60.3                ;# rppd field height, set by the field's width
set mim 57.0                    ;# cap_cmim height, set by the same width
set pins {}

# Ports sit on every other track at the bottom, so that the pins are 2 um apart at the edge
set ports {pd byp vcc vss ref pd_int sw swn bsh csh}
set nets {pdn bypn held nhold nor1 pdoff mute nmute muten open nen noff offr offn offd request
    ncl1 ncl2 closedn ndly closing nref closed lvl ncsh}

# DEVICES
# name w nf drain gate source, as in the schematic
set nmos {
    mn_pd 1 1 pdn pd vss
    mn_byp 1 1 bypn byp vss
    mn_hold 1 1 nhold bypn vss
    mn_or1 1 1 pdoff held vss
    mn_or2 1 1 pdoff pd vss
    mn_int 1 1 pd_int pdoff vss
    mn_mute 1 1 nmute bypn vss
    mn_mn 1 1 muten mute vss
    mn_en1 2 1 open byp nen
    mn_en2 2 1 nen pdn vss
    mn_off 2 1 offr pdoff vss
    mn_o1 1 1 offn offr vss
    mn_o2 1 1 offd offn vss
    mn_rq 1 1 request open vss
    mn_cl1 20 4 ref offd ncl1
    mn_cl2 20 4 ncl1 request ncl2
    mn_cl3 20 4 ncl2 closedn vss
    mn_dly 2 1 closing open vss
    mn_ref 4 1 closing ref nref
    mn_refen 4 1 nref closedn vss
    mn_c1 1 1 closedn closing vss
    mn_c2 1 1 closed closedn vss
    mn_sw1 2 1 lvl closed sw
    mn_sw 2 1 sw closedn vss
    mn_swn1 2 1 lvl closedn swn
    mn_swn 2 1 swn closed vss
    mn_bsh1 2 1 lvl pd_int bsh
    mn_bsh 2 1 bsh pdoff vss
    mn_csh 2 1 csh muten vss
}
set pmos {
    mp_pd 2 1 pdn pd vcc
    mp_byp 2 1 bypn byp vcc
    mp_hold 2 1 held bypn vcc
    mp_or1 4 1 nor1 held vcc
    mp_or2 4 1 pdoff pd nor1
    mp_int 2 1 pd_int pdoff vcc
    mp_mute 2 1 mute bypn vcc
    mp_mn 2 1 muten mute vcc
    mp_en1 2 1 open byp vcc
    mp_en2 2 1 open pdn vcc
    mp_off 2 1 noff pdoff vcc
    mp_o1 2 1 offn offr vcc
    mp_o2 2 1 offd offn vcc
    mp_rq 2 1 request open vcc
    mp_dly 2 1 ndly open vcc
    mp_c1 2 1 closedn closing vcc
    mp_c2 2 1 closed closedn vcc
    mp_csh 4 1 ncsh muten vcc
}
set transmission {
    mp_sw1 8 2 lvl closedn sw
    mp_swn1 8 2 lvl closed swn
    mp_bsh1 8 2 lvl pdoff bsh
}

# rppd: name, length, ends
set resistors {
    rhold 195 {held nhold}
    rmute 1270 {mute nmute}
    roff 195 {noff offr}
    rdly 438 {ndly closing}
    rlvl1 887 {vcc lvl}
    rlvl2 1447 {lvl vss}
    rcsh1 1634 {ncsh csh}
    rcsh2 3034 {csh vss}
}

# cap_cmim: top plate, area
set capacitors [list \
    held [expr {25.8 * 25.8}] \
    mute [expr {40.8 * 40.8}] \
    offr [expr {36.5 * 36.5}] \
    closing [expr {36.5 * 36.5}] \
    lvl [expr {63.0 * 63.0}]]

# HEIGHTS
# field heads, cap_cmim top edge, lead stacks, tracks and the MOS row, from the south ring up
set heads [expr {2.71 + $segment}]
set mimtop [expr {2.1 + $mim}]
set lead [expr {$mimtop + 2.7}]
set track0 [expr {max($lead + 2.0, $heads + 1.7)}]
set track [dict create]
foreach port $ports net [lrange $nets 0 [llength $ports]-1] {
    dict set track $port [expr {$track0 + [dict size $track]}]
    dict set track $net [expr {$track0 + [dict size $track]}]
}
foreach net [lrange $nets [llength $ports] end] {
    dict set track $net [expr {$track0 + [dict size $track]}]
}
set row [expr {$track0 + [dict size $track] - 1 + 6.0}]
set height [expr {$row + 5.5}]
set rail [list [expr {$row - 4.6}] [expr {$row - 3.8}]]

# MOS ROW
# Each MOS takes nf * 0.83 um of fingers, the gate lead to its west and the pads. Sources on
# vss or vcc drop to a Metal2 rail under the row; every other terminal drops on Metal5 to the
# channel.
proc mos_row {device list cursor rails} {
    global gap row
    lassign $rails bottom
    foreach {name w nf drain gate source} $list {
        set x0 [expr {$cursor + 1.3}]
        lassign [mos $device $w 0.45 $nf [expr {$x0 + $nf * 0.415}] $row] sbar dbar gend
        attach $drain 2 [expr {[lindex $dbar 0] + 0.1}] [expr {[lindex $dbar 1] + 0.2}]
        attach $gate 1 [expr {[lindex $gend 0] - 0.2}] [lindex $gend 1]
        set xs [expr {[lindex $sbar 0] + 0.1}]
        if {$source in {vss vcc}} {
            rect m2 [expr {$xs - 0.1}] $bottom [expr {$xs + 0.1}] [lindex $sbar 1]
        } else {
            attach $source 2 $xs [expr {[lindex $sbar 1] + 0.2}]
        }
        set cursor [expr {$x0 + $nf * 0.83 + 0.3 + $gap}]
    }
    return $cursor
}

# NMOS on the substrate, their vss rail tied to the west ring
set east [mos_row sg13_hv_nmos $nmos 2.5 $rail]
rect m2 0.45 [lindex $rail 0] $east [lindex $rail 1]
via 1 2 0.75 [expr {$row - 4.2}]

# vcc well, its ring and rail on vcc
set west [expr {$east + 1.5}]
set east [mos_row sg13_hv_pmos $pmos [expr {$west + 1.3}] $rail]
set east [expr {$east + 0.5}]
box values [um $west] [um [expr {$row - 5.2}]] [um $east] [um [expr {$row + 3.6}]]
sg13g2::nwell_draw
rect m2 $west [lindex $rail 0] $east [lindex $rail 1]
via 1 2 $west [expr {$row - 4.2}]
via 1 2 $east [expr {$row - 4.2}]
attach vcc 2 [expr {$west + 0.7}] [expr {$row - 4.2}]

# lvl well, its ring on lvl
set west [expr {$east + 3.0}]
set east [mos_row sg13_hv_pmos $transmission [expr {$west + 1.3}] {}]
set east [expr {$east + 0.5}]
box values [um $west] [um [expr {$row - 3.8}]] [um $east] [um [expr {$row + 3.6}]]
sg13g2::nwell_draw
attach lvl 1 [expr {$west + 0.7}] [expr {$row - 3.8}]
set width [expr {$east + 2.5}]

# TIE RING
# ptap under a 1.5 um band of Metal1, Metal1 to Metal5 along the south edge, which takes the
# cap_cmim bottom plates
box values [um 0.75] [um 0.75] [um [expr {$width - 0.75}]] [um [expr {$height - 0.75}]]
sg13g2::subconn_guard_draw
stack 1 5 0 0 $width 1.5
rect m1 0 0 1.5 $height
rect m1 [expr {$width - 1.5}] 0 $width $height
rect m1 0 [expr {$height - 1.5}] $width $height

# RESISTOR FIELD
# Each rppd is an even number of segments of the field height and two shorter ones that make
# up its length, so both ends are on top. Segments are 0.98 um apart. The short pair is a
# generator cell of its own, and generator cells stand 1.5 um apart, because two at 0.98 um
# leave EXTBlock 0.12 um apart (EXTB.b).
set x 3.5
foreach {name l ends} $resistors {
    set whole [expr {int(floor($l / $segment / 2.0)) * 2}]
    if {$whole * $segment >= $l} { incr whole -2 }
    set trim [expr {round(($l - $whole * $segment) / 0.01) * 0.005}]
    set first {}
    if {$whole > 0} {
        lassign [resistor 0.5 [expr {round($whole * $segment / 0.005) * 0.005}] $whole [expr {$x + ($whole - 1) * 0.49}] $heads] first joint
    }
    set x [expr {$x + max($whole - 1, 0) * 0.98 + ($whole > 0 ? 1.5 : 0)}]
    lassign [resistor 0.5 [expr {2 * $trim}] 2 [expr {$x + 0.49}] $heads] start last
    if {$first eq {}} {
        set first $start
    } else {
        rect m1 [expr {[lindex $joint 0] - 0.23}] [expr {$heads - 0.08}] [expr {[lindex $start 0] + 0.23}] [expr {$heads + 0.08}]
    }
    foreach end [list $first $last] net $ends {
        lassign $end ex ey
        rect m1 [expr {$ex - 0.23}] $ey [expr {$ex + 0.23}] [expr {$ey + 1.0}]
        attach $net 1 $ex [expr {$ey + 0.8}]
    }
    set x [expr {[lindex $last 0] + 1.5}]
}
if {$x - 1.5 > $width - 3.5} { error "the rppd field is [expr {$x - $width}] um too wide" }

# CAPACITORS
# One cap_cmim each, side by side over the field. Leads rise from the top plates on
# TopMetal2 to a stack beside the top edge.
set x 2.0
foreach {net area} $capacitors {
    set w [expr {round($area / $mim / 0.005) * 0.005}]
    set centre [expr {$x + ($w + 1.2) / 2.0}]
    capacitor $area $w 1 $centre 1.5
    set column [free_column $centre]
    plate $column [expr {$mimtop - 3.0}]
    wire m7 2.4 $column [expr {$mimtop - 3.0}] $column $lead
    via 5 7 $column $lead
    via 3 5 $column $lead
    attach $net 3 $column $lead
    set x [expr {$x + $w + 1.5}]
}
if {$x > $width - 1.7} { error "the cap_cmim row is [expr {$x - $width}] um too wide" }

# The MIM units stand 1.5 um apart, which TopMetal1 spacing needs, so their plates are
# joined by one Metal5 sheet
rect m5 2.0 1.5 [expr {$x - 1.5}] [expr {$mimtop + 0.6}]

# ROUTING CHANNEL
# Metal4 tracks 0.6 um wide and 1 um apart, as wide as the via pads, so that two pads on
# one track leave no notch. Pins above rise on Metal5 and pins below on Metal3, so that
# lines from the two sides never meet. Pads on one side keep 0.82 um apart, so a drain and a
# source 0.83 um apart may share a device.
foreach side {3 5} {
    set taken [columns $side]
    foreach a [lrange $taken 0 end-1] b [lrange $taken 1 end] {
        if {$b - $a < 0.82} { error "two Metal$side risers at x $a and $b" }
    }
}
set extent [risers $pins $track]
dict for {net xs} $extent {
    set ty [dict get $track $net]
    rect m4 [expr {[tcl::mathfunc::min {*}$xs] - 0.3}] [expr {$ty - 0.3}] [expr {[tcl::mathfunc::max {*}$xs] + 0.3}] [expr {$ty + 0.3}]
}

# PORTS
# each port's track runs on to the west edge, and vss takes the ring there
foreach port $ports {
    set ty [dict get $track $port]
    rect m4 0 [expr {$ty - 0.3}] [expr {[tcl::mathfunc::min {*}[dict get $extent $port]] - 0.3}] [expr {$ty + 0.3}]
    pin $port m4 0 [expr {$ty - 0.3}] 2.0 [expr {$ty + 0.3}]
}
via 1 4 0.75 [dict get $track vss]

# OUTPUT
select top cell
expand
gds write $out/mode_control_magic.gds
quit -noprompt
