caelum-lna base and collector shunts closed, impedance to ground
* Both shunts closed at mode_control's switch level, with vss and vss_rf on the bench's ground
* so that the figure is the cell's own resistance.
xdut base coll bsh csh vss vss_rf stack_shunts

* DRIVES AND GROUNDS
vbsh bsh vss {0.62 * vdd}
vcsh csh vss {0.62 * vdd}
vvss vss 0 0
vvss_rf vss_rf 0 0

* PORTS
vport1 base 0 dc 0 ac 1 portnum 1 z0 50
vport2 coll 0 dc 0 ac 0 portnum 2 z0 50

.control
set num_threads=1
optran 0 1 1 100n 10u 10u

* 10 MHz steps across 5.7 to 5.9 GHz
sp lin 21 5.7g 5.9g
let Rbase = 50
wrs2p shunts.s2p
.endc
.end
