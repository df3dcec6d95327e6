caelum-lna HBT and lv MOS voltages through power-down, bypass, a supply ramp and the largest inputs
.include ../circuit/caelum_lna.spice
.include board.spice

* SEQUENCE
* iref follows the order the SoC keeps. It is switched on iref_lead before pd falls, and
* off iref_lag after pd has risen, once vcc_sw has decayed.
.param iref_lead = 1u
.param iref_lag = 4u
.param t_pd_rise = 2u
.param t_iref_off = {t_pd_rise + iref_lag}
.param pd_hold = 8u
.param t_pd_fall = {t_pd_rise + pd_hold + shift}
.param t_iref_on = {t_pd_fall - iref_lead}
.param edge = 1n
.param iref_edge = 100n

* CASES
* The control block reruns the deck with one of these set. powered_down starts pd high
* with iref off, for the power-down operating point. ramped starts the supply at 0 V and
* ramps it over the pin table's shortest time with pd high, then wakes 4 us later.
* tone_on drives the largest input of the mode. byp_on holds byp high throughout, and
* byp_sequence moves the pd pulse to byp, with pd low and iref on. iref_kept leaves iref on
* with pd high, as the SoC does for iref_lag after pd rises.
.param powered_down = 0
.param ramped = 0
.param tone_on = 0
.param byp_on = 0
.param byp_sequence = 0
.param iref_kept = 0
.param t_ramp = 10u
.param shift = {ramped * 4u}
.param pd_start = {max(powered_down, ramped)}
.param pd_pulse = {1 - byp_sequence}
.param byp_pulse = {max(byp_on, byp_sequence)}
.param iref_start = {(1 - pd_start * (1 - iref_kept)) * iref}
.param iref_low = {byp_sequence * iref}
.param supply_start = {(1 - ramped) * vdd}

* SUPPLY AND BIAS
vsup vdd_board 0 pwl(0 {supply_start} {t_ramp} {vdd})
iref vdd_board iref pwl(0 {iref_start} {t_iref_off} {iref_start} {t_iref_off + iref_edge} {iref_low}
+ {t_iref_on} {iref_low} {t_iref_on + iref_edge} {iref})

* pd and byp are CMOS levels of the board supply, so they ramp with it
vpd_level pd_level 0 pwl(0 {pd_start} {t_pd_rise} {pd_start} {t_pd_rise + edge} {pd_pulse}
+ {t_pd_fall} {pd_pulse} {t_pd_fall + edge} 0)
bpd pd_drive 0 v = v(vdd_board) * v(pd_level)
vbyp_level byp_level 0 pwl(0 {byp_on} {t_pd_rise} {byp_on} {t_pd_rise + edge} {byp_pulse}
+ {t_pd_fall} {byp_pulse} {t_pd_fall + edge} {byp_on})
bbyp byp_drive 0 v = v(vdd_board) * v(byp_level)

* RF SOURCE AND LOAD
* Available from 50 ohm at 5.8 GHz, -25 dBm in operation and 0 dBm in bypass and in
* power-down, the largest input of each mode. In power-down it is the radio's own transmit
* leakage through the T/R switch.
.param tone_gain_dbm = -25
.param tone_off_dbm = 0
.param tone_dbm = {max(byp_on, powered_down) ? tone_off_dbm : tone_gain_dbm}
.param tone_amplitude = {tone_on * sqrt(8 * 50 * 1e-3 * pwr(10, tone_dbm / 10))}
vtone rf_source 0 sin(0 {tone_amplitude} 5.8g)
rsource rf_source rf_in 50
rload rf_out 0 50

* Gear, because trapezoidal steps leave the bond wire ringing in power-down. A run
* with 0.1 ns steps gave the same peaks within 0.5 mV.
.option method=gear

.control
set num_threads=1
optran 0 1 1 100n 10u 10u
set wr_singlescale
set wr_vecnames
* the stack, the helper, the bypass switches and the drives
set probes = ( v(xdut.base) v(xdut.emit) v(xdut.xcore.mid) v(xdut.coll) v(iref) v(xdut.xcore.re)
+ v(xdut.xcore.hd) v(xdut.xcore.hs) v(xdut.xbypass.n1) v(xdut.xbypass.g1) v(xdut.xbypass.mid)
+ v(xdut.xbypass.g2) v(xdut.xbypass.n2) v(xdut.xbypass.g3) v(xdut.xshunt.g4) v(xdut.xshunt.b4) v(xdut.xshunt.x)
+ v(xdut.xshunt.g6) v(xdut.swn) v(vss) v(vss_rf)
+ v(pd_drive) v(byp_drive) i(vamm) l.xdut.xout.xlc.l1#branch )
save $probes

* pd edges
tran 1n 14u 0 2n
wrdata vce_tran.txt $probes

* power-down operating point, with byp low and with byp high
alterparam powered_down = 1
reset
op
wrdata vce_op.txt $probes
alterparam byp_on = 1
reset
op
wrdata vce_op_byp.txt $probes

* supply ramp, then wake-up
alterparam byp_on = 0
alterparam powered_down = 0
alterparam ramped = 1
reset
tran 1n 18u 0 2n
wrdata vce_ramp.txt $probes

* largest input in operation, 174 carrier periods from the operating point
alterparam ramped = 0
alterparam tone_on = 1
reset
tran 2p 30n 0 2p
wrdata vce_tone.txt $probes

* bypass operating point, then the largest input in bypass from it
alterparam tone_on = 0
alterparam byp_on = 1
reset
op
wrdata vce_byp_op.txt $probes
alterparam tone_on = 1
reset
tran 2p 30n 0 2p
wrdata vce_byp_tone.txt $probes

* largest input in power-down, from its operating point with iref on
alterparam byp_on = 0
alterparam powered_down = 1
alterparam iref_kept = 1
reset
tran 2p 30n 0 2p
wrdata vce_pd_tone.txt $probes

* pd edges in bypass with the largest input, a short pulse: pd rises 0.1 us into bypass, and the
* run ends 0.6 us after it falls, when the path has closed again. 10 steps a carrier period.
alterparam powered_down = 0
alterparam iref_kept = 0
alterparam byp_on = 1
alterparam t_pd_rise = 0.1u
alterparam pd_hold = 0.5u
reset
tran 10p 1.2u 0 17.2p
wrdata vce_byp_pd_tone.txt $probes

* byp edges
alterparam tone_on = 0
alterparam byp_on = 0
alterparam t_pd_rise = 2u
alterparam pd_hold = 8u
alterparam byp_sequence = 1
reset
tran 1n 14u 0 2n
wrdata vce_byp_tran.txt $probes
.endc
.end
