caelum-lna wake-up and gain of a 5.8 GHz tone
.include ../circuit/caelum_lna.spice
.include board.spice

* STIMULUS
* 6.32 mV peak from 50 ohm is -40 dBm available
.param tone_frequency = 5.8g
.param tone_amplitude = {sqrt(8 * 50 * 1e-7)}
.param t_pd_fall = 100n
.param edge = 1n
* awake = 1 holds pd low from the start, for the settled reference
.param awake = 0

* SUPPLY AND BIAS
* The wake run starts in power-down with iref already on, as the SoC turns iref on before pd falls.
vsup vdd_board 0 {vdd}
iref vdd_board iref_source {iref}
viref_source iref_source iref 0
vpd pd_drive 0 pwl(0 {(1 - awake) * vdd} {t_pd_fall} {(1 - awake) * vdd} {t_pd_fall + edge} 0)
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
* 10 steps a period at most, as in the mode bench, where 12 gave the same change time and a high
* gain 0.1 dB apart. Both runs together stay within the bench's time-out at 4,000 time points a
* minute (tests/test_benches.py); at ss_hot the gain reads about 0.3 dB under that of 16 steps.
* Wake-up: pd falls at 0.1 us, and the run ends 2.5 us later. The gain's last tenths of a dB
* close on the reference with a time constant near 0.54 us at ss_cold, 0.06 dB short at 2.4 us.
tran 10p 2.6u 0 17.2p
wrdata tran.txt v(rf_source) v(rf_out) v(pd_drive) i(viref_source) i(viref_pin)
* Settled reference: the operating point with pd low, then 0.15 us of tone, whose last 100 ns
* give the gain that the wake-up settles to
alterparam awake = 1
reset
tran 10p 0.15u 0 17.2p
wrdata tran_awake.txt v(rf_source) v(rf_out) v(pd_drive) i(viref_source) i(viref_pin)
.endc
.end
