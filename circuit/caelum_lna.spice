* The leaf cells lna_core, input_match, output_match, mode_control, bypass_switch and stack_shunts
* come from the sign-off configuration.
* stack_shunts and bypass_switch are not placed in a drawn macro yet, so the shunts join the core's
* base and collector without wiring of their own.
.subckt caelum_lna rf_in rf_out vcc vss vss_in vss_rf iref pd byp
xmode pd byp vcc iref pd_int sw swn csh bsh vss mode_control
xcore base emit coll vcc vss vss_rf q2_return iref pd_int lna_core
xshunt base coll bsh csh vss vss_rf stack_shunts
xbypass path_in path_out sw swn vss vss_rf bypass_switch
xin rf_in base_lb emit_le vss_in input_match
xout coll_lc rf_out vcc vss output_match

* CORE TO INDUCTORS
* The extraction carries capacitance only, so the inductance and resistance of the RF paths
* are estimates from the drawn geometry (design notes, emitter and base wiring). Each path is
* the core's own bus plus about 60 um of TopMetal2 to its inductor outside the core.
lwb base_lb base_route 60p
rwb base_route base 1.5
lwe emit_le emit_route 32p
rwe emit_route emit 0.05
lwc coll_lc coll_route 35p
rwc coll_route coll 0.07
xcwb base vss cparasitic c=10f
xcwe emit vss cparasitic c=10f
xcwc coll vss cparasitic c=10f

* Q2 BASE BYPASS RETURN
* The bus from the Q2 base bypasses and the damper to the core's vss_rf strip: 45 um of 7.3 um
* TopMetal2 (25 pH, 0.07 ohm) and the bypass plates up to it (about 5 pH)
lq2 q2_return q2_route 30p
rq2 q2_route vss_rf 0.07

* PINS TO BYPASS PATH
* The path sits beside the pins, about 40 um of TopMetal2 from each, estimated at 1 pH/um
lwpi rf_in path_in 40p
lwpo path_out rf_out 40p
.ends caelum_lna
