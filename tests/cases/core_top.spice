.subckt output_match coll rf_out vcc vss
xlc vcc coll inductor_q10 l=2.2e-9
xrq vcc coll vss rppd w=2e-6 l=7.4e-6
xcout coll rf_out cap_cmim w=13e-6 l=13e-6
.ends output_match

.subckt caelum_lna rf_in rf_out vcc vss vss_in vss_rf iref pd
xcore base emit coll vcc vss vss_rf iref pd lna_core
xout coll rf_out vcc vss output_match
xcin rf_in base cap_cmim w=57.7e-6 l=57.7e-6
xle emit vss_in inductor_q10 l=0.26e-9
.ends caelum_lna
