.subckt bypass_switch rf_in rf_out base coll sw swn csh bsh vss

* DC BLOCKS
* About 9.6 pF each, -j2.9 ohm at 5.8 GHz. The input branch across rf_in (Cin and Lb to vss
* through S4) is inductive and the output branch (Cout and Cx to vss through S6) capacitive, and
* the two of them match best with little series reactance between them.
xcb1 rf_in n1 cap_cmim w=80e-6 l=80e-6
xcb2 n2 rf_out cap_cmim w=80e-6 l=80e-6

* SERIES SWITCHES
* sg13_lv, 10 fingers of 5 um, about 14 ohm on with 1.12 V on the gate. The open path's own S12
* at 20 GHz with 0.1 nH in vss was -23.5 dB at 100 um and -27.4 dB at 60 um.
xs1 n1 g1 mid vss sg13_lv_nmos w=50e-6 l=0.13e-6 ng=10 as=12.5e-12 ad=11e-12 ps=15e-6 pd=4.4e-6
xs2 mid g2 n2 vss sg13_lv_nmos w=50e-6 l=0.13e-6 ng=10 as=11e-12 ad=12.5e-12 ps=4.4e-6 pd=15e-6
* 20 kohm gate resistors let each gate follow the RF and set the closing delay
xrg1 sw g1 vss rppd w=0.5e-6 l=39e-6
xrg2 sw g2 vss rppd w=0.5e-6 l=39e-6
* Each pull-down grounds its gate at once when swn rises, so the path opens without the
* gate resistor's delay. They are sg13_hv because a closed gate follows the RF on its channel
* and reached 1.54 V at 0 dBm and 1.95 V, above what an sg13_lv drain may take. In high gain
* they hold the series gates at AC ground, and at 2 um the weaker hv device let k with 0.1 nH of
* ground return fall from 1.36 to 1.11 at ff_cold, where 10 um gives 1.30.
xmpd1 g1 swn vss vss sg13_hv_nmos w=10e-6 l=0.45e-6 ng=2 as=1.7e-12 ad=1.7e-12 ps=12e-6 pd=12e-6
xmpd2 g2 swn vss vss sg13_hv_nmos w=10e-6 l=0.45e-6 ng=2 as=1.7e-12 ad=1.7e-12 ps=12e-6 pd=12e-6

* SHUNT SWITCH
* Closed whenever the path is open. Its 0.1 nH of ground return, not its 13 ohm, sets the
* isolation above 10 GHz, so 50 um is enough and adds little off capacitance at mid in bypass.
xs3 mid g3 vss vss sg13_lv_nmos w=50e-6 l=0.13e-6 ng=10 as=12.5e-12 ad=11e-12 ps=15e-6 pd=4.4e-6
xrg3 swn g3 vss rppd w=0.5e-6 l=39e-6

* CHANNEL BIAS
* 100 kohm holds every channel node at 0 V
xrb1 n1 vss vss rppd w=0.5e-6 l=195e-6
xrbm mid vss vss rppd w=0.5e-6 l=195e-6
xrb2 n2 vss vss rppd w=0.5e-6 l=195e-6

* BASE SHUNT
* Closed whenever the stack is off, in bypass and in power-down, so that rf_in sees Cin and Lb to
* vss instead of their resonance with the off Q1, and Q1 stays off at 0 dBm: open in power-down,
* 0 dBm took Q1's Vbe to 0.79 V and the supply to 0.81 mA at tt and 1.95 V. Its drive, bsh, is
* mode_control's switch level, below 1.32 V. At 100 um, about 7 ohm, the high-gain noise figure is
* 0.04 dB lower and S11 4 dB better than at 200 um. It works behind 5 pF, because a DC short
* pulled the mirror's helper source down through Rf in bypass, and the stack's wake from bypass
* then peaked at 11.3 mA at ff_cold and 85 C, against 8.4 mA with the base left alone.
xcs4 base b4 cap_cmim w=57.7e-6 l=57.7e-6
xs4 b4 g4 vss vss sg13_lv_nmos w=100e-6 l=0.13e-6 ng=20 as=23.5e-12 ad=22e-12 ps=19.4e-6 pd=8.8e-6
xrg4 bsh g4 vss rppd w=0.5e-6 l=39e-6
xrb4 b4 vss vss rppd w=0.5e-6 l=195e-6

* COLLECTOR SHUNT
* Closed in bypass and for about 1.1 us after it, it grounds the collector through about 0.9 pF. The tank otherwise stays
* matched to rf_out with the stack off and takes a third of the through power, which with the
* output match centred on 5.8 GHz left bypass S21 at -6.7 dB. The collector sits at vcc, so the
* switch works behind its own DC block. 0.9 pF rather than a hard short leaves rf_out a branch
* that balances the inductive one at rf_in, and took the worst bypass S22 at ss_hot from -10.0 dB
* (2.4 pF) to -11.8 dB. 200 um is about 3.2 ohm. In high gain its off capacitance is part of the
* tank, and Lc is tuned with it in place. Closed in high gain, it takes S21 from 15.3 to 4.7 dB,
* which mutes the stack's wake-up.
xcx coll x cap_cmim w=24e-6 l=24e-6
xs6 x g6 vss vss sg13_lv_nmos w=200e-6 l=0.13e-6 ng=40 as=45.5e-12 ad=44e-12 ps=28.2e-6 pd=17.6e-6
xrg6 csh g6 vss rppd w=0.5e-6 l=39e-6
xrbx x vss vss rppd w=0.5e-6 l=195e-6

* WIRE LOADS
* The cell sits beside the pins, with each channel node on a short Metal5 strap
xcwn1 n1 vss cparasitic c=5f
xcwm mid vss cparasitic c=5f
xcwn2 n2 vss cparasitic c=5f
xcwx x vss cparasitic c=5f
xcwb4 b4 vss cparasitic c=5f
.ends bypass_switch
