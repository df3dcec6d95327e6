caelum-lna HBT and lv MOS voltages through power-down
.include ../circuit/caelum_lna.spice
.include board.spice

* SEQUENCE
* iref follows the order the SoC keeps. It is switched on before pd falls, and off
* only after pd has risen and vcc_sw has decayed.
.param t_pd_rise = 2u
.param t_iref_off = 6u
.param t_iref_on = 9u
.param t_pd_fall = 10u
.param edge = 1n
.param iref_edge = 100n

* The power-down operating point reruns the deck with powered_down = 1, which starts
* both sources in their power-down levels.
.param powered_down = 0
.param pd_start = {powered_down * vdd}
.param iref_start = {(1 - powered_down) * iref}

* SUPPLY AND BIAS
vsup vdd_board 0 {vdd}
iref vdd_board iref pwl(0 {iref_start} {t_iref_off} {iref_start} {t_iref_off + iref_edge} 0
+ {t_iref_on} 0 {t_iref_on + iref_edge} {iref})
vpd pd_drive 0 pwl(0 {pd_start} {t_pd_rise} {pd_start} {t_pd_rise + edge} {vdd}
+ {t_pd_fall} {vdd} {t_pd_fall + edge} 0)

* RF TERMINATIONS
rsource rf_in 0 50
rload rf_out 0 50

* Gear, because trapezoidal steps leave the bond wire ringing in power-down. A run
* with 0.1 ns steps gave the same peaks within 0.5 mV.
.option method=gear

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(xdut.emit) v(xdut.xcore.xstage.mid) v(xdut.coll) v(iref) v(xdut.xcore.xmirror.re)
+ v(xdut.xcore.xmirror.hd) v(xdut.xcore.xmirror.hs) v(pd_drive) i(vamm)
tran 1n 14u 0 2n
wrdata vce_tran.txt v(xdut.emit) v(xdut.xcore.xstage.mid) v(xdut.coll) v(iref) v(xdut.xcore.xmirror.re)
+ v(xdut.xcore.xmirror.hd) v(xdut.xcore.xmirror.hs) v(pd_drive) i(vamm)

alterparam powered_down = 1
reset
op
wrdata vce_op.txt v(xdut.emit) v(xdut.xcore.xstage.mid) v(xdut.coll) v(iref) v(xdut.xcore.xmirror.re)
+ v(xdut.xcore.xmirror.hd) v(xdut.xcore.xmirror.hs) v(pd_drive)
.endc
.end
