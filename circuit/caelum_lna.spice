* The leaf cells lna_core, input_match and output_match come from the sign-off configuration.
.subckt caelum_lna rf_in rf_out vcc vss vss_in iref pd
xcore base emit coll vcc vss iref pd lna_core
xin rf_in base emit vss_in input_match
xout coll rf_out vcc vss output_match

* CORE TO INDUCTORS
* about 60 um of Metal5 each way from the core edge to the inductor ports
xcwb base vss cparasitic c=10f
xcwe emit vss cparasitic c=10f
xcwc coll vss cparasitic c=10f
.ends caelum_lna
