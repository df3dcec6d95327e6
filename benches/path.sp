caelum-lna open bypass path alone, reverse isolation
* The path as it sits in high gain: series gates at 0 V, shunt gate at the switch level of
* mode_control (0.62 vcc). Each of its grounds returns to the board through 0.1 nH, so that
* S3's short is the inductor it is above 10 GHz.
xdut rf_in rf_out sw swn vss vss_rf bypass_switch

* DRIVES AND GROUNDS
vsw sw vss 0
vswn swn vss {0.62 * vdd}
lvss vss 0 0.1n
lvss_rf vss_rf 0 0.1n

* PORTS
vport1 rf_in 0 dc 0 ac 1 portnum 1 z0 50
vport2 rf_out 0 dc 0 ac 0 portnum 2 z0 50

.control
set num_threads=1
optran 0 1 1 100n 10u 10u

* 10 MHz steps to 20 GHz
sp lin 1991 0.1g 20g
let Rbase = 50
wrs2p rf_path.s2p
.endc
.end
