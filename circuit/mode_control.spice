.subckt mode_control pd byp vcc ref pd_int sw swn csh bsh vss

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

* REFERENCE CLAMP
* The core's own ref clamp, two 2 um NMOS in series, can't sink iref at ss, 85 C and 1.65 V: ref
* stayed near 1 V after the stack was told to power down, and the stack still carried 10 % of its
* current when the path closed. On entering bypass this clamp grounds ref about 200 ns after
* pd_int rises, once the helper drain has fallen far enough for the helper's Vgd, and holds it
* until the path has closed. It then lets ref go back to where the core's clamp holds it, because
* from ref at 0 V the Cm kick at wake-up turned the reference HBTs on at 85 C and the stack took
* 2 us to wake. The helper has no drain supply while vcc_sw is grounded, so the stack stays off.
xmp_off noff pdoff vcc vcc sg13_hv_pmos w=2e-6 l=0.45e-6 ng=1 as=0.68e-12 ad=0.68e-12 ps=4.68e-6 pd=4.68e-6
xroff noff offr vss rppd w=0.5e-6 l=195e-6
xmn_off offr pdoff vss vss sg13_hv_nmos w=2e-6 l=0.45e-6 ng=1 as=0.68e-12 ad=0.68e-12 ps=4.68e-6 pd=4.68e-6
xcoff offr vss cap_cmim w=36.5e-6 l=36.5e-6
xmp_o1 offn offr vcc vcc sg13_hv_pmos w=2e-6 l=0.45e-6 ng=1 as=0.68e-12 ad=0.68e-12 ps=4.68e-6 pd=4.68e-6
xmn_o1 offn offr vss vss sg13_hv_nmos w=1e-6 l=0.45e-6 ng=1 as=0.34e-12 ad=0.34e-12 ps=2.68e-6 pd=2.68e-6
xmp_o2 offd offn vcc vcc sg13_hv_pmos w=2e-6 l=0.45e-6 ng=1 as=0.68e-12 ad=0.68e-12 ps=4.68e-6 pd=4.68e-6
xmn_o2 offd offn vss vss sg13_hv_nmos w=1e-6 l=0.45e-6 ng=1 as=0.34e-12 ad=0.34e-12 ps=2.68e-6 pd=2.68e-6
xmp_rq request open vcc vcc sg13_hv_pmos w=2e-6 l=0.45e-6 ng=1 as=0.68e-12 ad=0.68e-12 ps=4.68e-6 pd=4.68e-6
xmn_rq request open vss vss sg13_hv_nmos w=1e-6 l=0.45e-6 ng=1 as=0.34e-12 ad=0.34e-12 ps=2.68e-6 pd=2.68e-6
* three in series, delayed stack-off, path requested and path not yet closed, 20 um each so that
* ref sits near 0.2 V against 0.1 mA at the slowest corner. Junctions as drawn, the drain at
* both ends and in the middle.
xmn_cl1 ref offd ncl1 vss sg13_hv_nmos w=20e-6 l=0.45e-6 ng=4 as=3.8e-12 ad=5.3e-12 ps=21.52e-6 pd=32.12e-6
xmn_cl2 ncl1 request ncl2 vss sg13_hv_nmos w=20e-6 l=0.45e-6 ng=4 as=3.8e-12 ad=5.3e-12 ps=21.52e-6 pd=32.12e-6
xmn_cl3 ncl2 closedn vss vss sg13_hv_nmos w=20e-6 l=0.45e-6 ng=4 as=3.8e-12 ad=5.3e-12 ps=21.52e-6 pd=32.12e-6

* CLOSING DELAY
* The path closes a fixed delay after ref has fallen below the threshold of the NMOS that reads
* it, which is after the mirror has let go of the Q1 base, so the order holds whatever the
* corner does to the clamps' timing. The reading stops once the path has closed and the clamp
* lets go. The delay node charges through 225 kohm into 2 pF and is grounded at once when the
* path must open.
xmp_dly ndly open vcc vcc sg13_hv_pmos w=2e-6 l=0.45e-6 ng=1 as=0.68e-12 ad=0.68e-12 ps=4.68e-6 pd=4.68e-6
xrdly ndly closing vss rppd w=0.5e-6 l=438e-6
xmn_dly closing open vss vss sg13_hv_nmos w=2e-6 l=0.45e-6 ng=1 as=0.68e-12 ad=0.68e-12 ps=4.68e-6 pd=4.68e-6
xmn_ref closing ref nref vss sg13_hv_nmos w=4e-6 l=0.45e-6 ng=1 as=1.36e-12 ad=1.36e-12 ps=8.68e-6 pd=8.68e-6
xmn_refen nref closedn vss vss sg13_hv_nmos w=4e-6 l=0.45e-6 ng=1 as=1.36e-12 ad=1.36e-12 ps=8.68e-6 pd=8.68e-6
xcdly closing vss cap_cmim w=36.5e-6 l=36.5e-6
xmp_c1 closedn closing vcc vcc sg13_hv_pmos w=2e-6 l=0.45e-6 ng=1 as=0.68e-12 ad=0.68e-12 ps=4.68e-6 pd=4.68e-6
xmn_c1 closedn closing vss vss sg13_hv_nmos w=1e-6 l=0.45e-6 ng=1 as=0.34e-12 ad=0.34e-12 ps=2.68e-6 pd=2.68e-6
xmp_c2 closed closedn vcc vcc sg13_hv_pmos w=2e-6 l=0.45e-6 ng=1 as=0.68e-12 ad=0.68e-12 ps=4.68e-6 pd=4.68e-6
xmn_c2 closed closedn vss vss sg13_hv_nmos w=1e-6 l=0.45e-6 ng=1 as=0.34e-12 ad=0.34e-12 ps=2.68e-6 pd=2.68e-6

* SWITCH GATE LEVEL
* The switches are sg13_lv, so their gates take lvl, a tap at 0.62 vcc (1.21 V at 1.95 V),
* because a closed series gate follows the RF on its channel, and at 0.65 vcc S1's Vgd reached
* 1.30 V with 0 dBm at 1.95 V. One divider serves every mode, at 1.6 uA, which power-down and
* bypass each spent on a divider of their own before. The 6 pF keeps the level within about 4 %
* when a drive connects its gates, and no drive can step above it, so the step no longer
* depends on how the gate capacitance moves with the MOS corner.
xrlvl1 vcc lvl vss rppd w=0.5e-6 l=887e-6
xrlvl2 lvl vss vss rppd w=0.5e-6 l=1447e-6
xclvl lvl vss cap_cmim w=63e-6 l=63e-6

* SWITCH DRIVES
* A transmission gate from lvl and an NMOS to vss for each. The PMOS sit in an n-well on lvl, so
* that they pass the level at ss, -40 C and 1.65 V, where 1.02 V is little over their threshold.
* sw closes S1 and S2, swn closes S3 and the series gate pull-downs, and bsh closes S4 whenever
* the stack is off, in power-down as well as in bypass. The PMOS junctions are as drawn, lvl at
* both ends.
xmn_sw1 lvl closed sw vss sg13_hv_nmos w=2e-6 l=0.45e-6 ng=1 as=0.68e-12 ad=0.68e-12 ps=4.68e-6 pd=4.68e-6
xmp_sw1 lvl closedn sw lvl sg13_hv_pmos w=8e-6 l=0.45e-6 ng=2 as=1.52e-12 ad=2.72e-12 ps=8.76e-6 pd=17.36e-6
xmn_sw sw closedn vss vss sg13_hv_nmos w=2e-6 l=0.45e-6 ng=1 as=0.68e-12 ad=0.68e-12 ps=4.68e-6 pd=4.68e-6
xmn_swn1 lvl closedn swn vss sg13_hv_nmos w=2e-6 l=0.45e-6 ng=1 as=0.68e-12 ad=0.68e-12 ps=4.68e-6 pd=4.68e-6
xmp_swn1 lvl closed swn lvl sg13_hv_pmos w=8e-6 l=0.45e-6 ng=2 as=1.52e-12 ad=2.72e-12 ps=8.76e-6 pd=17.36e-6
xmn_swn swn closed vss vss sg13_hv_nmos w=2e-6 l=0.45e-6 ng=1 as=0.68e-12 ad=0.68e-12 ps=4.68e-6 pd=4.68e-6
xmn_bsh1 lvl pd_int bsh vss sg13_hv_nmos w=2e-6 l=0.45e-6 ng=1 as=0.68e-12 ad=0.68e-12 ps=4.68e-6 pd=4.68e-6
xmp_bsh1 lvl pdoff bsh lvl sg13_hv_pmos w=8e-6 l=0.45e-6 ng=2 as=1.52e-12 ad=2.72e-12 ps=8.76e-6 pd=17.36e-6
xmn_bsh bsh pdoff vss vss sg13_hv_nmos w=2e-6 l=0.45e-6 ng=1 as=0.68e-12 ad=0.68e-12 ps=4.68e-6 pd=4.68e-6

* COLLECTOR SHUNT DRIVE
* The collector shunt's drive sits at 0.65 vcc with twice the divider resistance, 0.75 uA, since
* S6 needs no fast edge.
xmp_csh ncsh muten vcc vcc sg13_hv_pmos w=4e-6 l=0.45e-6 ng=1 as=1.36e-12 ad=1.36e-12 ps=8.68e-6 pd=8.68e-6
xrcsh1 ncsh csh vss rppd w=0.5e-6 l=1634e-6
xrcsh2 csh vss vss rppd w=0.5e-6 l=3034e-6
xmn_csh csh muten vss vss sg13_hv_nmos w=2e-6 l=0.45e-6 ng=1 as=0.68e-12 ad=0.68e-12 ps=4.68e-6 pd=4.68e-6

.ends mode_control
