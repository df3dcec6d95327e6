caelum-lna supply current in normal operation, power-down and bypass
.include ../circuit/caelum_lna.spice
.include board.spice

* SEQUENCE
* Normal operation, then power-down with byp low and with byp high, then bypass. iref is switched
* off 4 us after pd rises and on 1 us before pd falls, as the SoC does. The mirror and vb2 filters
* settle within about 2 us, and the weak vb2 divider discharges Cb2 in power-down with a tau near
* 1.4 us, so each stack-off state is held 16 us and averaged over its last 8 us.
.param t_pd_rise = 10u
.param t_iref_off = 14u
.param t_byp_rise = 34u
.param t_iref_on = 49u
.param t_pd_fall = 50u
.param edge = 1n
.param iref_edge = 100n

* SUPPLY AND BIAS
vsup vdd_board 0 {vdd}
iref vdd_board iref pwl(0 {iref} {t_iref_off} {iref} {t_iref_off + iref_edge} 0
+ {t_iref_on} 0 {t_iref_on + iref_edge} {iref})
vpd pd_drive 0 pwl(0 0 {t_pd_rise} 0 {t_pd_rise + edge} {vdd} {t_pd_fall} {vdd} {t_pd_fall + edge} 0)
vbyp byp_drive 0 pwl(0 0 {t_byp_rise} 0 {t_byp_rise + edge} {vdd})

* RF TERMINATIONS
rsource rf_in 0 50
rload rf_out 0 50

* Gear damps the bond-wire ringing that trapezoidal steps of 20 ns leave undamped
* in the power-down current.
.option method=gear

.control
set num_threads=1
optran 0 1 1 100n 10u 10u
set wr_singlescale
set wr_vecnames
save i(vamm) i(viref_pin) v(iref) l.xdut.xout.xlc.l1#branch v(pd_drive) v(byp_drive) v(xdut.base)
+ v(xdut.emit) v(xdut.xcore.mid) v(xdut.coll) v(xdut.xcore.vb2) v(xdut.xcore.hs)
* Steps of at most 2 ns through the stack's turn-off and wake. With 20 ns, Q1's solution was lost
* within 300 ns of a pd edge in 7 of 50 runs at corners and samples, and with 10 ns in 2 of 50.
tran 5n 66u 0 2n
wrdata idd.txt i(vamm) i(viref_pin) v(iref) l.xdut.xout.xlc.l1#branch v(pd_drive) v(byp_drive)
+ v(xdut.base) v(xdut.emit) v(xdut.xcore.mid) v(xdut.coll) v(xdut.xcore.vb2) v(xdut.xcore.hs)
.endc
.end
