caelum-lna mode changes with a 5.8 GHz tone
.include ../circuit/caelum_lna.spice
.include board.spice

* STIMULUS
* 20 mV peak from 50 ohm is -30 dBm available
.param tone_frequency = 5.8g
.param tone_amplitude = {sqrt(8 * 50 * 1e-6)}
.param edge = 1n

* SEQUENCE
* High gain from the operating point, into bypass, pd up and down again during bypass, then back
* to high gain. Each state lasts long enough for its last 200 ns to hold within 0.1 dB. After pd
* falls the path takes up to 0.4 us to close, and leaving bypass has the stack's wake-up tail and
* the output mute to settle. Bypass lasts 1 us: 0.8 us left its gain moving by 0.107 dB in the
* final window at ff with wcs passives and 85 C, when the series drive still came from a divider
* of its own with a time constant near 0.3 us.
.param t_byp_rise = 0.25u
.param t_pd_rise = {t_byp_rise + 1.0u}
.param t_pd_fall = {t_pd_rise + 0.3u}
.param t_byp_fall = {t_pd_fall + 1.0u}

* SUPPLY AND BIAS
vsup vdd_board 0 {vdd}
iref vdd_board iref {iref}
vpd pd_drive 0 pwl(0 0 {t_pd_rise} 0 {t_pd_rise + edge} {vdd} {t_pd_fall} {vdd} {t_pd_fall + edge} 0)
vbyp byp_drive 0 pwl(0 0 {t_byp_rise} 0 {t_byp_rise + edge} {vdd} {t_byp_fall} {vdd} {t_byp_fall + edge} 0)

* RF SOURCE AND LOAD
vtone rf_source 0 sin(0 {tone_amplitude} {tone_frequency})
rsource rf_source rf_in 50
rload rf_out 0 50

.control
set num_threads=1
optran 0 1 1 100n 10u 10u
set wr_singlescale
set wr_vecnames
save v(rf_source) v(rf_out) v(byp_drive) v(pd_drive) v(xdut.xbypass.g1) v(xdut.xbypass.g2)
+ l.xdut.xout.xlc.l1#branch
* 10 steps a period at most. At tt, against 12 steps, the change time was the same, the overshoot
* moved by 0.001 dB and the high gain by 0.1 dB. The run ends 2.5 us after byp falls, written
* out because the control block takes no parameters: at ff with wcs passives, -40 C and 1.95 V
* the output mute held S6 closed until 1.65 us after byp fell, and a run that ended 2 us after
* it still saw the gain creep by 0.15 dB in its final window.
tran 10p 5.05u 0 17.2p
wrdata mode.txt v(rf_source) v(rf_out) v(byp_drive) v(pd_drive) v(xdut.xbypass.g1) v(xdut.xbypass.g2)
+ l.xdut.xout.xlc.l1#branch
.endc
.end
