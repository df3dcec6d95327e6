* run of the vce bench
.temp -40
.param vdd=1.95
.param iref_lead = 1u
.param iref_lag = 4u
.param t_pd_rise = 2u
.param t_ramp = 10u
.param tone_dbm = -25
.param tone_amplitude = {tone_on * sqrt(8 * 50 * 1e-3 * pwr(10, tone_dbm / 10))}
vtone rf_source 0 sin(0 {tone_amplitude} 5.8g)
