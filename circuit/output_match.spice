.include inductor_q10.spice

.subckt output_match coll rf_out vcc gnd
* Lc resonates the collector, and the series Cout steps the tank resistance to 50 ohm
xlc vcc coll inductor_q10 l=2.9e-9
* 540 ohm across Lc lowers the tank resistance from about 1.1 kohm, trading 6 dB of spare gain
* for linearity, a wider match and a tank phase that the supply ripple moves less
xrq vcc coll gnd rppd w=2e-6 l=4e-6
xcout coll rf_out cap_cmim w=12.5e-6 l=12.5e-6
.ends output_match
