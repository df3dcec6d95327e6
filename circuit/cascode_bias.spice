.subckt cascode_bias vcc vcc_sw vb2 pd vss

* MAIN DIVIDER
* vb2 near 0.93 vcc_sw, less the Q2 base current in 8 kohm: Q1 keeps 0.5 V at 1.65 V and -40 C,
* Q2 stays under 1.4 V at 1.95 V
xmtop vcc_sw pd n0 vcc sg13_hv_pmos w=40e-6 l=0.45e-6 ng=4 as=7.2e-12 ad=7.2e-12 ps=34.7e-6 pd=34.7e-6
xrtop n0 n1 vss rppd w=0.5e-6 l=5.0e-6
xmbot n1 pd n2 vcc sg13_hv_pmos w=10e-6 l=0.45e-6 ng=2 as=3.4e-12 ad=3.4e-12 ps=20.7e-6 pd=20.7e-6
xrbot n2 vss vss rppd w=0.5e-6 l=68.5e-6
* Both legs open in power-down. Closed, the lower leg would load vb2 and the upper one would tie
* it to vcc_sw, which is grounded then, and the weak divider could hold vb2 against neither.

* SUPPLY FILTER
* 8 kohm and 5.6 pF, 45 ns, a third of the mirror's time constant, so that vb2 leads the mirror
* at wake-up. The corner of 3.5 MHz still gives 15 dB at 20 MHz. Of the 5.6 pF, 1.6 pF sits
* here and 2 pF at each Q2 base, behind its stopper.
xrfilt n1 vb2 vss rppd w=0.5e-6 l=10.7e-6
xcb2 vb2 vss cap_cmim w=32.7e-6 l=32.7e-6

* POWER-DOWN HOLD
* 400 kohm from vcc keeps vb2 near 0.65 vcc, so Q1 and Q2 share the supply with the stack off
xrw1 vcc vb2 vss rppd w=0.5e-6 l=272e-6
xrw2 vb2 vss vss rppd w=0.5e-6 l=506e-6
.ends cascode_bias
