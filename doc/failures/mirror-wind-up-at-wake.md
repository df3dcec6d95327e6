# Reference Vce 1.7 V and a 35 mA stack current at wake-up

Seen at tt and ss_cold, 1.95 V and -40 C, once vcc_sw was grounded in power-down, in a schematic transient with the vce bench's sequence (the 150-emitter first cut).

## Cause

The mirror loop integrates on Cm through Rref. At wake-up Cm lifts the reference base to Vbe at once, while hs and Cf start from 0 V. Rref then draws current from the reference base and the loop winds ref up until Cf has charged, which took about 0.5 us. By then ref was at 1.7 V, and the helper drove hs, and the Q1 base, 0.15 V past its final value.

## Fix

A diode-connected sg13_lv NMOS from ref to hs limits the wind-up to about 0.75 V above hs and passes the excess of iref into Cf. Cf was cut from 20 pF to 10 pF and Cm from 2 pF to 1 pF, so that Cf charges and the loop settles together. A later trial of Cm = 2 pF on the resized amplifier slowed the wake-up at ss_cold to 1.8 us in the tran bench, so Cm stayed at 1 pF and the vb2 filter was made faster instead (doc/design_review.rst, case 18). On the resized amplifier the vce bench gives at most 1.36 V on any HBT at 1.95 V, and the tran bench's wake_us figure holds the settling. The diode passes under 1 uA in operation, which the mirror ratio absorbs.
