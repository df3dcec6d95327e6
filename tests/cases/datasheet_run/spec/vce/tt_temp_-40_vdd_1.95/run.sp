* run of the vce bench
.temp -40
.param vdd=1.95
.param iref_lead = 1u
.param iref_lag = 4u
.param t_pd_rise = 2u
.param t_ramp = 10u
.param tone_gain_dbm = -25
.param tone_off_dbm = 0
.param tone_dbm = {max(byp_on, powered_down) ? tone_off_dbm : tone_gain_dbm}
.param tone_amplitude = {tone_on * sqrt(8 * 50 * 1e-3 * pwr(10, tone_dbm / 10))}
vtone rf_source 0 sin(0 {tone_amplitude} 5.8g)
