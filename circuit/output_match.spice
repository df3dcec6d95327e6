.include inductor_q10.spice

.subckt output_match coll rf_out vcc vss
* Lc resonates the collector with Cout, the collector damper and the off collector shunt, which
* centres the S22 dip on 5.8 GHz. The drawn collector shunt adds about 60 fF at the collector,
* and 1.44 nH puts the worst S22 at -13.2 dB at ss_hot and -12.3 dB at ff_cold.
xlc vcc coll inductor_q10 l=1.44e-9
* 1 kohm across Lc, in parallel with the damper's 0.85 kohm at 5.8 GHz, lowers the tank resistance
* from about 1.1 kohm, trading spare gain for linearity, a wider match and a tank phase that the
* supply ripple moves less
xrq vcc coll vss rppd w=2e-6 l=7.4e-6
* Cout steps the tank resistance to 50 ohm
xcout coll rf_out cap_cmim w=14e-6 l=14e-6
.ends output_match
