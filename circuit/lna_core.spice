.include cascode_stage.spice
.include cascode_bias.spice
.include bias_mirror.spice
.include pd_switch.spice
.include pd_buffer.spice

.subckt lna_core base emit coll vcc gnd iref pd
xbuffer pd vcc pd_int gnd pd_buffer
xswitch pd_int vcc vcc_sw iref gnd pd_switch
xbias vcc vcc_sw vb2 pd_int gnd cascode_bias
xmirror vcc_sw iref base gnd bias_mirror
xstage coll base emit vb2 gnd cascode_stage

* DECOUPLING
xcdec vcc gnd cap_cmim w=81.6e-6 l=81.6e-6
xcdsw vcc_sw gnd cap_cmim w=36.5e-6 l=36.5e-6

* WIRING
* vcc and vcc_sw run about 150 um across the core
xcwvcc vcc gnd cparasitic c=20f
xcwsw vcc_sw gnd cparasitic c=15f
.ends lna_core
