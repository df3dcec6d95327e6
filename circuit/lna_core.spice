.include cascode_stage.spice
.include cascode_bias.spice
.include bias_mirror.spice
.include pd_switch.spice
.include pd_buffer.spice

.subckt lna_core base emit coll vcc vss vss_rf q2_return iref pd
xbuffer pd vcc pd_int vss pd_buffer
xswitch pd_int vcc vcc_sw iref vss pd_switch
xbias vcc vcc_sw vb2 pd_int vss cascode_bias
xmirror vcc_sw iref base hd hs re vss bias_mirror
* The Q2 base bypasses and the damper reach vss_rf over a bus of their own, whose inductance
* caelum_lna holds between q2_return and vss_rf
xstage coll base emit vb2 mid vss q2_return cascode_stage
* mid, hd, hs and re are brought out to this level, so that the benches probe them by one
* name on the schematic and on the flat extracted core, which renames xmirror/hs xmirror_hs

* DECOUPLING
* The tank current returns through Cdec, so its bottom plate is on vss_rf, apart from the bias
* ground. Sharing vss with 0.1 nH of package return put S12 at -30.4 dB.
xcdec vcc vss_rf cap_cmim w=81.6e-6 l=81.6e-6
xcdsw vcc_sw vss cap_cmim w=36.5e-6 l=36.5e-6

* SUPPLY SNUBBER
* The 1 nH bond wire and the 12 pF on vcc resonate near 1.5 GHz. 10 ohm, near sqrt(Lbond / Cdec),
* in series with another 10 pF damps it, which took k from 0.38 to 2.2 with 0.1 nH of ground return.
* Csnub returns on vss_rf with Cdec, since the two share the resonance that it damps.
xrsnub vcc nsnub vss rppd w=20e-6 l=0.5e-6
xcsnub nsnub vss_rf cap_cmim w=81.6e-6 l=81.6e-6
.ends lna_core
