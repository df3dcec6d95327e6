.include inductor_q10.spice

.subckt output_match coll rf_out vcc vss
* Lc resonates the collector with Cout and the collector damper
xlc vcc coll inductor_q10 l=2.2e-9
* 1 kohm across Lc, in parallel with the damper's 0.85 kohm at 5.8 GHz, lowers the tank resistance
* from about 1.1 kohm, trading spare gain for linearity, a wider match and a tank phase that the
* supply ripple moves less
xrq vcc coll vss rppd w=2e-6 l=7.4e-6
* Cout steps the tank resistance to 50 ohm
xcout coll rf_out cap_cmim w=13e-6 l=13e-6
.ends output_match
