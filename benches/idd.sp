caelum-lna supply current in normal operation and power-down
.include ../circuit/caelum_lna.spice
.include board.spice

* TIMING
* The mirror and vb2 filters settle within about 2 us, and the weak vb2 divider
* discharges Cb2 in power-down with a tau near 1.4 us.
.param t_pd_rise = 10u
.param t_iref_off = 14u

* SUPPLY AND BIAS
vsup vdd_board 0 {vdd}
iref vdd_board iref_source pwl(0 {iref} {t_iref_off} {iref} {t_iref_off + 100n} 0)
viref iref_source iref 0
vpd pd_drive 0 pwl(0 0 {t_pd_rise} 0 {t_pd_rise + 1n} {vdd})
vbyp byp_drive 0 0

* RF TERMINATIONS
rsource rf_in 0 50
rload rf_out 0 50

* Gear damps the bond-wire ringing that trapezoidal steps of 20 ns leave undamped
* in the power-down current.
.option method=gear

* KLU runs the extracted core three times faster, and this deck has no .noise, which KLU breaks.
.option klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save i(vamm) i(viref) @riref[i] v(iref) l.xdut.xout.xlc.l1#branch v(pd_drive) v(xdut.base) v(xdut.emit) v(xdut.xcore.mid) v(xdut.coll) v(xdut.xcore.vb2) v(xdut.xcore.hs)
tran 5n 34u 0 20n
wrdata idd.txt i(vamm) i(viref) @riref[i] v(iref) l.xdut.xout.xlc.l1#branch v(pd_drive) v(xdut.base) v(xdut.emit) v(xdut.xcore.mid) v(xdut.coll) v(xdut.xcore.vb2) v(xdut.xcore.hs)
.endc
.end
