.subckt bias_mirror vcc_sw ref base hd hs re vss

* REFERENCE
* two single emitters at iref/2 set Q1 at the same 50 uA per emitter, M = 60/2 = 30
xqref1 ref rb re vss npn13G2 Nx=1
xqref2 ref rb re vss npn13G2 Nx=1
* 30 ohm, M times the 1.0 ohm that the Le model and its wiring keep at DC, so that both Vbe see
* the same drop, and 14 ohm more. The start-up clamp takes 2 to 5 % of iref in operation, and the
* extra 1.4 mV on the reference emitters centres the mirror ratio against it.
xrre re vss vss rppd w=4.55e-6 l=0.5e-6

* BETA HELPER
* wide, in weak inversion at about 10 uA, so that ref stays near Vbe + 0.35 V
* The helper and the start-up clamp sit in an isolated p-well tied to hs, so that no terminal
* pair of either sg13_lv device, bulk included, sees more than its Vds or Vgs. The well's n-type
* box sits on the filtered helper drain, which keeps the supply ripple off hs. The well has no
* device here, because the layout extraction has no isolbox. The kit's model of the drawn well
* gives 0.26 pF from hd to hs and 0.05 pF from hd to vss, a twentieth of Chd and Cf.
xmh hd ref hs hs sg13_lv_nmos w=20e-6 l=0.5e-6 ng=4 as=3.6e-12 ad=3.6e-12 ps=18.3e-6 pd=18.3e-6
* drain filter, 20 kohm and 6 pF, corner near 1.3 MHz
xrhd vcc_sw hd vss rppd w=0.5e-6 l=39e-6
xchd hd vss cap_cmim w=63e-6 l=63e-6
* 100 kohm bleed keeps the helper conducting when the base currents are small, and pulls hs
* back after a wake-up overshoot, which the helper itself can't do
xrbl hs vss vss rppd w=0.5e-6 l=195e-6

* BASE FEEDS
* Rf = 5 kohm is the only resistor in the Q1 base path, and Rref = M Rf = 150 kohm feeds the
* reference bases from the same node, so both drop Ib Rf, about 20 mV at typical
xrf hs base vss rppd w=0.5e-6 l=9.6e-6
xrref hs rb vss rppd w=0.5e-6 l=291.7e-6
* Cf carries no DC and filters the helper source, 5 pF
xcf hs vss cap_cmim w=57.7e-6 l=57.7e-6
* Cm = 2 pF around the reference makes Rref Cm, 0.3 us, the dominant pole of the mirror loop. A
* slower loop winds ref up less at wake-up, which held the stack's peak there to twice its final
* current, against seven times with 1 pF.
xcm rb ref cap_cmim w=36.5e-6 l=36.5e-6

* START-UP CLAMP
* At wake-up hs starts from 0 V, and the loop would wind ref, the reference collector, up past
* 1.5 V before Cf has charged. This diode holds ref within about 0.5 V of hs and hands the
* excess of iref to Cf. In operation it sees the helper's Vgs and takes a quarter of the
* helper's current, 1 to 3 % of iref, which the mirror ratio carries.
xmclamp ref ref hs hs sg13_lv_nmos w=10e-6 l=1e-6 ng=1 as=3.4e-12 ad=3.4e-12 ps=20.68e-6 pd=20.68e-6
.ends bias_mirror
