* The leaf cells lna_core, input_match and output_match come from the sign-off configuration.
.subckt caelum_lna rf_in rf_out vcc gnd iref pd
xcore base emit coll vcc gnd iref pd lna_core
xin rf_in base emit gnd input_match
xout coll rf_out vcc gnd output_match

* CORE TO INDUCTORS
* about 60 um of Metal5 each way from the core edge to the inductor ports
xcwb base gnd cparasitic c=10f
xcwe emit gnd cparasitic c=10f
xcwc coll gnd cparasitic c=10f
.ends caelum_lna
