.include inductor_q10.spice

.subckt output_match coll rf_out vcc gnd
* Lc resonates the collector, and the series Cout steps its parallel resistance to 50 ohm
xlc vcc coll inductor_q10 l=2.8e-9
xcout coll rf_out cap_cmim w=10e-6 l=10e-6
.ends output_match
