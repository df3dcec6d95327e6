.subckt mode_control pd byp vcc pd_int sw swn csh vss

* INPUT INVERTERS
xmp_pd pdn pd vcc vcc sg13_hv_pmos w=2e-6 l=0.45e-6 ng=1 as=0.68e-12 ad=0.68e-12 ps=4.68e-6 pd=4.68e-6
xmn_pd pdn pd vss vss sg13_hv_nmos w=1e-6 l=0.45e-6 ng=1 as=0.34e-12 ad=0.34e-12 ps=2.68e-6 pd=2.68e-6
xmp_byp bypn byp vcc vcc sg13_hv_pmos w=2e-6 l=0.45e-6 ng=1 as=0.68e-12 ad=0.68e-12 ps=4.68e-6 pd=4.68e-6
xmn_byp bypn byp vss vss sg13_hv_nmos w=1e-6 l=0.45e-6 ng=1 as=0.34e-12 ad=0.34e-12 ps=2.68e-6 pd=2.68e-6

* STACK POWER-DOWN
* pd_int = pd or held, where held follows byp up at once and falls 100 ns after it, so that the
* stack wakes only once the series gates have been pulled below threshold
xmp_hold held bypn vcc vcc sg13_hv_pmos w=2e-6 l=0.45e-6 ng=1 as=0.68e-12 ad=0.68e-12 ps=4.68e-6 pd=4.68e-6
xmn_hold nhold bypn vss vss sg13_hv_nmos w=1e-6 l=0.45e-6 ng=1 as=0.34e-12 ad=0.34e-12 ps=2.68e-6 pd=2.68e-6
xrhold held nhold vss rppd w=0.5e-6 l=195e-6
xchold held vss cap_cmim w=25.8e-6 l=25.8e-6
* NOR of pd and held, then an inverter
xmp_or1 nor1 held vcc vcc sg13_hv_pmos w=4e-6 l=0.45e-6 ng=1 as=1.36e-12 ad=1.36e-12 ps=8.68e-6 pd=8.68e-6
xmp_or2 pdoff pd nor1 vcc sg13_hv_pmos w=4e-6 l=0.45e-6 ng=1 as=1.36e-12 ad=1.36e-12 ps=8.68e-6 pd=8.68e-6
xmn_or1 pdoff held vss vss sg13_hv_nmos w=1e-6 l=0.45e-6 ng=1 as=0.34e-12 ad=0.34e-12 ps=2.68e-6 pd=2.68e-6
xmn_or2 pdoff pd vss vss sg13_hv_nmos w=1e-6 l=0.45e-6 ng=1 as=0.34e-12 ad=0.34e-12 ps=2.68e-6 pd=2.68e-6
xmp_int pd_int pdoff vcc vcc sg13_hv_pmos w=2e-6 l=0.45e-6 ng=1 as=0.68e-12 ad=0.68e-12 ps=4.68e-6 pd=4.68e-6
xmn_int pd_int pdoff vss vss sg13_hv_nmos w=1e-6 l=0.45e-6 ng=1 as=0.34e-12 ad=0.34e-12 ps=2.68e-6 pd=2.68e-6

* OUTPUT MUTE
* mute follows byp up at once and falls about 1.1 us after it, through 650 kohm into 2.5 pF.
* It holds the collector shunt closed while the stack wakes from bypass, whose bias overshoots
* and took the gain 2.7 dB over its settled level for about 1 us at tt.
xmp_mute mute bypn vcc vcc sg13_hv_pmos w=2e-6 l=0.45e-6 ng=1 as=0.68e-12 ad=0.68e-12 ps=4.68e-6 pd=4.68e-6
xmn_mute nmute bypn vss vss sg13_hv_nmos w=1e-6 l=0.45e-6 ng=1 as=0.34e-12 ad=0.34e-12 ps=2.68e-6 pd=2.68e-6
xrmute mute nmute vss rppd w=0.5e-6 l=1270e-6
xcmute mute vss cap_cmim w=40.8e-6 l=40.8e-6
xmp_mn muten mute vcc vcc sg13_hv_pmos w=2e-6 l=0.45e-6 ng=1 as=0.68e-12 ad=0.68e-12 ps=4.68e-6 pd=4.68e-6
xmn_mn muten mute vss vss sg13_hv_nmos w=1e-6 l=0.45e-6 ng=1 as=0.34e-12 ad=0.34e-12 ps=2.68e-6 pd=2.68e-6

* PATH ENABLE
* closed = byp and not pd, as NAND(byp, pdn) = open
xmp_en1 open byp vcc vcc sg13_hv_pmos w=2e-6 l=0.45e-6 ng=1 as=0.68e-12 ad=0.68e-12 ps=4.68e-6 pd=4.68e-6
xmp_en2 open pdn vcc vcc sg13_hv_pmos w=2e-6 l=0.45e-6 ng=1 as=0.68e-12 ad=0.68e-12 ps=4.68e-6 pd=4.68e-6
xmn_en1 open byp nen vss sg13_hv_nmos w=2e-6 l=0.45e-6 ng=1 as=0.68e-12 ad=0.68e-12 ps=4.68e-6 pd=4.68e-6
xmn_en2 nen pdn vss vss sg13_hv_nmos w=2e-6 l=0.45e-6 ng=1 as=0.68e-12 ad=0.68e-12 ps=4.68e-6 pd=4.68e-6

* CLOSING DELAY
* The path closes about 300 ns after the stack is told to power down. The stack keeps its bias
* until the core's ref clamp acts 200 ns after pd_int rises, and with a 200 ns delay here a
* series gate reached 0.31 V at ss_hot while the stack still carried a tenth of its current.
* The delay node charges through 225 kohm into 2 pF and is grounded at once when the path must
* open.
xmp_dly ndly open vcc vcc sg13_hv_pmos w=2e-6 l=0.45e-6 ng=1 as=0.68e-12 ad=0.68e-12 ps=4.68e-6 pd=4.68e-6
xrdly ndly closing vss rppd w=0.5e-6 l=438e-6
xmn_dly closing open vss vss sg13_hv_nmos w=2e-6 l=0.45e-6 ng=1 as=0.68e-12 ad=0.68e-12 ps=4.68e-6 pd=4.68e-6
xcdly closing vss cap_cmim w=36.5e-6 l=36.5e-6
xmp_c1 closedn closing vcc vcc sg13_hv_pmos w=2e-6 l=0.45e-6 ng=1 as=0.68e-12 ad=0.68e-12 ps=4.68e-6 pd=4.68e-6
xmn_c1 closedn closing vss vss sg13_hv_nmos w=1e-6 l=0.45e-6 ng=1 as=0.34e-12 ad=0.34e-12 ps=2.68e-6 pd=2.68e-6
xmp_c2 closed closedn vcc vcc sg13_hv_pmos w=2e-6 l=0.45e-6 ng=1 as=0.68e-12 ad=0.68e-12 ps=4.68e-6 pd=4.68e-6
xmn_c2 closed closedn vss vss sg13_hv_nmos w=1e-6 l=0.45e-6 ng=1 as=0.34e-12 ad=0.34e-12 ps=2.68e-6 pd=2.68e-6

* SWITCH GATE LEVELS
* The switches are sg13_lv, so each drive is a divider tap, at most 1.27 V. A divider draws
* 1.5 uA only while its output is high, and an NMOS grounds the output at once otherwise. sw sits
* at 0.62 vcc, because a closed series gate follows the RF on its channel, and at 0.65 vcc S1's
* Vgd reached 1.30 V with 0 dBm at 1.95 V.
xmp_sw nsw closedn vcc vcc sg13_hv_pmos w=4e-6 l=0.45e-6 ng=1 as=1.36e-12 ad=1.36e-12 ps=8.68e-6 pd=8.68e-6
xrsw1 nsw sw vss rppd w=0.5e-6 l=887e-6
xrsw2 sw vss vss rppd w=0.5e-6 l=1447e-6
* 0.7 pF across the upper resistor, against about 0.4 pF of gates at sw, makes the divider step
* at once to near its DC level rather than with its 0.3 us time constant, over which the bypass
* gain crept. The gates' share moves with the corner: 0.8 pF overshot the level by 0.09 V at
* ss_hot, and 0.6 pF fell 0.07 V short at tt.
xcsw nsw sw cap_cmim w=21.5e-6 l=21.5e-6
xmn_sw sw closedn vss vss sg13_hv_nmos w=2e-6 l=0.45e-6 ng=1 as=0.68e-12 ad=0.68e-12 ps=4.68e-6 pd=4.68e-6
xmp_swn nswn closed vcc vcc sg13_hv_pmos w=4e-6 l=0.45e-6 ng=1 as=1.36e-12 ad=1.36e-12 ps=8.68e-6 pd=8.68e-6
xrswn1 nswn swn vss rppd w=0.5e-6 l=817e-6
xrswn2 swn vss vss rppd w=0.5e-6 l=1517e-6
* The same for swn, whose S3 and pull-down gates take about 0.2 pF. Without it S3 closed over
* about 0.5 us when pd rose in bypass.
xcswn nswn swn cap_cmim w=16e-6 l=16e-6
xmn_swn swn closed vss vss sg13_hv_nmos w=2e-6 l=0.45e-6 ng=1 as=0.68e-12 ad=0.68e-12 ps=4.68e-6 pd=4.68e-6
* The collector shunt's drive sits at 0.65 vcc with twice the divider resistance, 0.75 uA, since
* S6 needs no fast edge.
xmp_csh ncsh muten vcc vcc sg13_hv_pmos w=4e-6 l=0.45e-6 ng=1 as=1.36e-12 ad=1.36e-12 ps=8.68e-6 pd=8.68e-6
xrcsh1 ncsh csh vss rppd w=0.5e-6 l=1634e-6
xrcsh2 csh vss vss rppd w=0.5e-6 l=3034e-6
xmn_csh csh muten vss vss sg13_hv_nmos w=2e-6 l=0.45e-6 ng=1 as=0.68e-12 ad=0.68e-12 ps=4.68e-6 pd=4.68e-6
.ends mode_control
