.subckt bypass_switch rf_in rf_out base sw swn vss

* DC BLOCKS
xcb1 rf_in n1 cap_cmim w=39e-6 l=39e-6
xcb2 n2 rf_out cap_cmim w=39e-6 l=39e-6

* SERIES SWITCHES
* sg13_lv, 20 fingers of 5 um, about 7 ohm and 44 fF each
xs1 n1 g1 mid vss sg13_lv_nmos w=100e-6 l=0.13e-6 ng=20 as=23.5e-12 ad=22e-12 ps=19.4e-6 pd=8.8e-6
xs2 mid g2 n2 vss sg13_lv_nmos w=100e-6 l=0.13e-6 ng=20 as=22e-12 ad=23.5e-12 ps=8.8e-6 pd=19.4e-6
xrg1 sw g1 vss rppd w=0.5e-6 l=39e-6
xrg2 sw g2 vss rppd w=0.5e-6 l=39e-6
* gate pull-downs open the path at once
xmpd1 g1 swn vss vss sg13_lv_nmos w=2e-6 l=0.13e-6 ng=1 as=0.74e-12 ad=0.74e-12 ps=4.74e-6 pd=4.74e-6
xmpd2 g2 swn vss vss sg13_lv_nmos w=2e-6 l=0.13e-6 ng=1 as=0.74e-12 ad=0.74e-12 ps=4.74e-6 pd=4.74e-6

* SHUNT SWITCH
xs3 mid g3 vss vss sg13_lv_nmos w=100e-6 l=0.13e-6 ng=20 as=23.5e-12 ad=22e-12 ps=19.4e-6 pd=8.8e-6
xrg3 swn g3 vss rppd w=0.5e-6 l=39e-6

* CHANNEL BIAS
xrb1 n1 vss vss rppd w=0.5e-6 l=195e-6
xrbm mid vss vss rppd w=0.5e-6 l=195e-6
xrb2 n2 vss vss rppd w=0.5e-6 l=195e-6

* BASE SHUNT
xs4 base g4 vss vss sg13_lv_nmos w=200e-6 l=0.13e-6 ng=40 as=45.5e-12 ad=44e-12 ps=34.6e-6 pd=17.6e-6
xrg4 sw g4 vss rppd w=0.5e-6 l=39e-6
.ends bypass_switch
