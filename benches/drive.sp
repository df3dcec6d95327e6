mode_control output levels in the four states of pd and byp

* SEQUENCE
* High gain from the operating point, then bypass, power-down with byp high and power-down with
* byp low, 4 us each. The slowest delay is the output mute after byp falls, 1.0 to 1.6 us.
.param t_state = 4u
.param edge = 1n

* SUPPLY AND DRIVES
vsup vcc 0 {vdd}
vpd pd_drive 0 pwl(0 0 {2 * t_state} 0 {2 * t_state + edge} {vdd})
vbyp byp_drive 0 pwl(0 0 {t_state} 0 {t_state + edge} {vdd} {3 * t_state} {vdd} {3 * t_state + edge} 0)
rpd pd_drive pd 1k
rbyp byp_drive byp 1k

* REFERENCE
* iref from vcc into a resistor that holds ref at 0.9 V, as the core's mirror does
iref vcc ref {iref}
rref ref 0 {0.9 / iref}

* GATE LOADS
* what each output drives in the IP: S1 and S2, S3 and the series gate pull-downs, S4, S6,
* and the core's gates on pd_int
csw sw 0 0.2p
cswn swn 0 0.1p
cbsh bsh 0 0.15p
ccsh csh 0 0.3p
cpd_int pd_int 0 1p

xdut pd byp vcc ref pd_int sw swn csh bsh 0 mode_control

.option method=gear reltol=1e-4

.control
set num_threads=1
optran 0 1 1 100n 10u 10u
set wr_singlescale
set wr_vecnames
save v(pd_drive) v(byp_drive) v(vcc) v(pd_int) v(sw) v(swn) v(bsh) v(csh)
tran 1n 16u 0 10n
wrdata drive.txt v(pd_drive) v(byp_drive) v(vcc) v(pd_int) v(sw) v(swn) v(bsh) v(csh)
.endc
.end
