.include input_device.spice

.subckt cascode_stage coll base emit vb2 mid vss vss_rf
xq1 mid base emit vss input_device

* CASCODE
* 20 emitters, a third of Q1, at 150 uA each, so that its collector capacitance loads the tank little
xq2a coll b2a mid vss npn13G2 Nx=10
xq2b coll b2b mid vss npn13G2 Nx=10

* BASE STOPPERS AND LOCAL BYPASS
* Any inductance in a common-base stage's base shows at its emitter as a negative resistance, and a
* series stopper alone can't cancel it. Each Q2 instance therefore gets its own 2 pF bypass at its
* base, which the vb2 route feeds through a 25 ohm stopper that damps the route against it. With
* 0.1 nH of route this keeps k above 6 up to 40 GHz, where a stopper alone fell below 1.
xrb2a vb2 b2a vss rppd w=8e-6 l=0.5e-6
xrb2b vb2 b2b vss rppd w=8e-6 l=0.5e-6
* The bypasses return on vss_rf, so that no bias current shares their ground inductance
xcb2a b2a vss_rf cap_cmim w=36.5e-6 l=36.5e-6
xcb2b b2b vss_rf cap_cmim w=36.5e-6 l=36.5e-6

* COLLECTOR DAMPER
* 100 ohm and 100 fF from the collector to vss_rf. Ground inductance in the package sits in series
* with the Q2 base bypass, and makes the collector look like a negative resistance from 20 GHz
* up. The damper loads the collector there and costs about 1 dB at 5.8 GHz. Like the bypasses,
* it returns on vss_rf to keep its current off the bias ground.
xrdamp coll ndamp vss rppd w=2e-6 l=0.5e-6
xcdamp ndamp vss_rf cap_cmim w=8.2e-6 l=8.2e-6
.ends cascode_stage
