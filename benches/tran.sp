caelum-lna wake-up and gain of a 5.8 GHz tone
.include ../circuit/caelum_lna.spice
.include board.spice

* STIMULUS
* 6.32 mV peak from 50 ohm is -40 dBm available
.param tone_frequency = 5.8g
.param tone_amplitude = {sqrt(8 * 50 * 1e-7)}
.param t_pd_fall = 100n
.param edge = 1n

* SUPPLY AND BIAS
* The run starts in power-down with iref already on, as the SoC turns iref on before pd falls.
vsup vdd_board 0 {vdd}
iref vdd_board iref_source {iref}
viref_source iref_source iref 0
vpd pd_drive 0 pwl(0 {vdd} {t_pd_fall} {vdd} {t_pd_fall + edge} 0)
vbyp byp_drive 0 0

* RF SOURCE AND LOAD
vtone rf_source 0 sin(0 {tone_amplitude} {tone_frequency})
rsource rf_source rf_in 50
rload rf_out 0 50

.control
set num_threads=1
optran 0 1 1 100n 10u 10u
set wr_singlescale
set wr_vecnames
save v(rf_source) v(rf_out) v(pd_drive) i(viref_source) i(viref_pin)
* 16 steps a period at most, so that the tone is resolved throughout. The gain's last 0.5 dB
* settles with a tail of about 0.45 us at ss_cold, so the run goes on to 4 us: at 2 us the
* final window still crept and put the wake 0.13 us early there.
tran 10p 4.0u 0 10.8p
wrdata tran.txt v(rf_source) v(rf_out) v(pd_drive) i(viref_source) i(viref_pin)
.endc
.end
