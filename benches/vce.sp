caelum-lna HBT and lv MOS voltages through power-down, a supply ramp and the largest input
.include ../circuit/caelum_lna.spice
.include board.spice

* SEQUENCE
* iref follows the order the SoC keeps. It is switched on iref_lead before pd falls, and
* off iref_lag after pd has risen, once vcc_sw has decayed.
.param iref_lead = 1u
.param iref_lag = 4u
.param t_pd_rise = 2u
.param t_iref_off = {t_pd_rise + iref_lag}
.param t_pd_fall = {10u + shift}
.param t_iref_on = {t_pd_fall - iref_lead}
.param edge = 1n
.param iref_edge = 100n

* CASES
* The control block reruns the deck with one of these set. powered_down starts pd high
* with iref off, for the power-down operating point. ramped starts the supply at 0 V and
* ramps it over the pin table's shortest time with pd high, then wakes 4 us later.
* tone_on drives the largest input in operation.
.param powered_down = 0
.param ramped = 0
.param tone_on = 0
.param t_ramp = 10u
.param shift = {ramped * 4u}
.param pd_start = {max(powered_down, ramped)}
.param iref_start = {(1 - pd_start) * iref}
.param supply_start = {(1 - ramped) * vdd}

* SUPPLY AND BIAS
vsup vdd_board 0 pwl(0 {supply_start} {t_ramp} {vdd})
iref vdd_board iref pwl(0 {iref_start} {t_iref_off} {iref_start} {t_iref_off + iref_edge} 0
+ {t_iref_on} 0 {t_iref_on + iref_edge} {iref})

* pd is a CMOS level of the board supply, so it ramps with it
vpd_level pd_level 0 pwl(0 {pd_start} {t_pd_rise} {pd_start} {t_pd_rise + edge} 1
+ {t_pd_fall} 1 {t_pd_fall + edge} 0)
bpd pd_drive 0 v = v(vdd_board) * v(pd_level)
vbyp byp_drive 0 0

* RF SOURCE AND LOAD
* -25 dBm available from 50 ohm at 5.8 GHz, the largest input in operation
.param tone_dbm = -25
.param tone_amplitude = {tone_on * sqrt(8 * 50 * 1e-3 * pwr(10, tone_dbm / 10))}
vtone rf_source 0 sin(0 {tone_amplitude} 5.8g)
rsource rf_source rf_in 50
rload rf_out 0 50

* Gear, because trapezoidal steps leave the bond wire ringing in power-down. A run
* with 0.1 ns steps gave the same peaks within 0.5 mV.
.option method=gear

* KLU runs the extracted core three times faster, and this deck has no .noise, which KLU breaks.
.option klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(xdut.emit) v(xdut.xcore.mid) v(xdut.coll) v(iref) v(xdut.xcore.re)
+ v(xdut.xcore.hd) v(xdut.xcore.hs) v(pd_drive) i(vamm)

* pd edges
tran 1n 14u 0 2n
wrdata vce_tran.txt v(xdut.emit) v(xdut.xcore.mid) v(xdut.coll) v(iref) v(xdut.xcore.re)
+ v(xdut.xcore.hd) v(xdut.xcore.hs) v(pd_drive) i(vamm)

* power-down operating point
alterparam powered_down = 1
reset
op
wrdata vce_op.txt v(xdut.emit) v(xdut.xcore.mid) v(xdut.coll) v(iref) v(xdut.xcore.re)
+ v(xdut.xcore.hd) v(xdut.xcore.hs) v(pd_drive)

* supply ramp, then wake-up
alterparam powered_down = 0
alterparam ramped = 1
reset
tran 1n 18u 0 2n
wrdata vce_ramp.txt v(xdut.emit) v(xdut.xcore.mid) v(xdut.coll) v(iref) v(xdut.xcore.re)
+ v(xdut.xcore.hd) v(xdut.xcore.hs) v(pd_drive) i(vamm)

* largest input in operation, 174 carrier periods from the operating point
alterparam ramped = 0
alterparam tone_on = 1
reset
tran 2p 30n 0 2p
wrdata vce_tone.txt v(xdut.emit) v(xdut.xcore.mid) v(xdut.coll) v(iref) v(xdut.xcore.re)
+ v(xdut.xcore.hd) v(xdut.xcore.hs) v(pd_drive)
.endc
.end
