.include input_device.spice

.subckt cascode_stage coll base emit vb2 gnd
xq1 mid base emit gnd input_device

* CASCODE
* 20 emitters, a third of Q1, at 150 uA each, so that its collector capacitance loads the tank little
xq2a coll vb2 mid gnd npn13G2 Nx=10
xq2b coll vb2 mid gnd npn13G2 Nx=10

* Q1 to Q2 link, 20 um of Metal2
xcmid mid gnd cparasitic c=5f
.ends cascode_stage
