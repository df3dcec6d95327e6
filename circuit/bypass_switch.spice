.subckt bypass_switch rf_in rf_out sw swn vss vss_rf

* DC BLOCKS
* About 9.6 pF each, -j2.9 ohm at 5.8 GHz. The input branch across rf_in (Cin and Lb to vss
* through S4) is inductive and the output branch (Cout and Cx to vss through S6) capacitive, and
* the two of them match best with little series reactance between them. They sit between the
* series switches, with both bottom plates on mid, so that each pin sees only its switch's
* junction: at the pins, each block's 60 fF of bottom plate to the substrate coupled the pins
* through the ground return and took the open path's S12 to -13.7 dB at 20 GHz (failure note
* "Drawn bypass path loses its own isolation to the DC blocks' bottom plates"). In high gain S3
* shorts the bottom plates with mid.
xcb1 n1 mid cap_cmim w=80e-6 l=80e-6
xcb2 n2 mid cap_cmim w=80e-6 l=80e-6

* SERIES SWITCHES
* sg13_lv, 5 fingers of 10 um, about 14 ohm on with 1.12 V on the gate. The open path's own S12
* at 20 GHz with 0.1 nH in vss was -23.5 dB at 100 um and -27.4 dB at 60 um. Junctions are as
* drawn, perimeters with their gate edges as the kit counts them. Each side takes three of the six
* strips, one of them outer, so that mid, n1 and n2 have the same junction as the pins and vss_rf.
xs1 rf_in g1 n1 vss sg13_lv_nmos w=50e-6 l=0.13e-6 ng=5 as=11e-12 ad=11e-12 ps=62.2e-6 pd=62.2e-6
xs2 n2 g2 rf_out vss sg13_lv_nmos w=50e-6 l=0.13e-6 ng=5 as=11e-12 ad=11e-12 ps=62.2e-6 pd=62.2e-6
* 20 kohm gate resistors let each gate follow the RF and set the closing delay
xrg1 sw g1 vss rppd w=0.5e-6 l=39e-6
xrg2 sw g2 vss rppd w=0.5e-6 l=39e-6
* Each pull-down grounds its gate at once when swn rises, so the path opens without the
* gate resistor's delay. They are sg13_hv because a closed gate follows the RF on its channel
* and reached 1.54 V at 0 dBm and 1.95 V, above what an sg13_lv drain may take. In high gain
* they hold the series gates at AC ground, and at 2 um the weaker hv device let k with 0.1 nH of
* ground return fall from 1.36 to 1.11 at ff_cold, where 10 um gives 1.30.
xmpd1 g1 swn vss vss sg13_hv_nmos w=10e-6 l=0.45e-6 ng=2 as=1.9e-12 ad=3.4e-12 ps=10.76e-6 pd=21.36e-6
xmpd2 g2 swn vss vss sg13_hv_nmos w=10e-6 l=0.45e-6 ng=2 as=1.9e-12 ad=3.4e-12 ps=10.76e-6 pd=21.36e-6

* SHUNT SWITCH
* Closed whenever the path is open. Its 0.1 nH of ground return, not its 13 ohm, sets the
* isolation above 10 GHz, so 50 um is enough and adds little off capacitance at mid in bypass.
xs3 mid g3 vss_rf vss sg13_lv_nmos w=50e-6 l=0.13e-6 ng=5 as=11e-12 ad=11e-12 ps=62.2e-6 pd=62.2e-6
xrg3 swn g3 vss rppd w=0.5e-6 l=39e-6

* CHANNEL BIAS
* 100 kohm holds every channel node at 0 V
xrb1 n1 vss vss rppd w=0.5e-6 l=195e-6
xrbm mid vss vss rppd w=0.5e-6 l=195e-6
xrb2 n2 vss vss rppd w=0.5e-6 l=195e-6
.ends bypass_switch
