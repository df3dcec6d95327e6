.subckt stack_shunts base coll bsh csh vss vss_rf

* BASE SHUNT
* Closed whenever the stack is off, in bypass and in power-down, so that rf_in sees Cin and Lb to
* vss instead of their resonance with the off Q1, and Q1 stays off at 0 dBm: open in power-down,
* 0 dBm took Q1's Vbe to 0.79 V and the supply to 0.81 mA at tt and 1.95 V. Its drive, bsh, is
* mode_control's switch level, below 1.32 V. At 100 um, about 7 ohm, the high-gain noise figure is
* 0.04 dB lower and S11 4 dB better than at 200 um. It works behind 5 pF, because a DC short
* pulled the mirror's helper source down through Rf in bypass, and the stack's wake from bypass
* then peaked at 11.3 mA at ff_cold and 85 C, against 8.4 mA with the base left alone.
xcs4 base b4 cap_cmim w=57.7e-6 l=57.7e-6
* Junctions are as drawn, perimeters with their gate edges as the kit counts them. The drain (b4,
* and x in S6) takes the inner strips and vss_rf the outer ones.
xs4 b4 g4 vss_rf vss sg13_lv_nmos w=100e-6 l=0.13e-6 ng=10 as=22e-12 ad=19e-12 ps=124.4e-6 pd=103.8e-6
xrg4 bsh g4 vss rppd w=0.5e-6 l=39e-6
xrb4 b4 vss vss rppd w=0.5e-6 l=195e-6

* COLLECTOR SHUNT
* Closed in bypass and for 1.0 to 1.6 us after it, it grounds the collector through Cx. The tank
* otherwise stays matched to rf_out with the stack off and takes a third of the through power, which
* with the output match centred on 5.8 GHz left bypass S21 at -6.7 dB. The collector sits at vcc, so
* the switch works behind its own DC block. A capacitor rather than a hard short leaves rf_out a
* capacitive branch that balances the inductive one at rf_in. 18 um by 18 um (about 0.5 pF) with
* every cell of the IP extracted and the path's DC blocks between its switches: at ss_hot the worst
* bypass S22 is -11.9 dB and S11 -13.2 dB. 19 um gave -11.3 and -12.7 dB there (with Lb 1.68 nH
* and Lc 1.4 nH), and 23 um took S22 to -12.1 to -12.4 dB at tt. 200 um is about 3.2 ohm. In high gain its off capacitance is part of the
* tank, and Lc is tuned with it in place. Closed in high gain, it mutes the stack's wake-up.
xcx coll x cap_cmim w=18e-6 l=18e-6
xs6 x g6 vss_rf vss sg13_lv_nmos w=200e-6 l=0.13e-6 ng=20 as=41e-12 ad=38e-12 ps=228.2e-6 pd=207.6e-6
xrg6 csh g6 vss rppd w=0.5e-6 l=39e-6
xrbx x vss vss rppd w=0.5e-6 l=195e-6
.ends stack_shunts
