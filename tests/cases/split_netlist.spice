.subckt filter in out gnd
xr1 in mid gnd rppd w=0.5e-6 l=10e-6
xr2 mid out gnd rppd w=0.5e-6 l=10e-6
xc1 mid gnd cap_cmim w=10e-6 l=10e-6
.ends filter

.subckt amp in out vcc gnd
xf in fin gnd filter
xq1 vcc fin gnd gnd npn13G2 nx=1
xrload vcc out
+ gnd rppd w=0.5e-6 l=4e-6
xrtap tap tap gnd rppd w=0.5e-6 l=1e-6
.ends amp

.subckt follower d g s gnd
xmclamp g g s gnd sg13_lv_nmos w=1e-6 l=1e-6 ng=1
xmhelper d g s gnd sg13_lv_nmos w=20e-6 l=0.5e-6 ng=4
.ends follower

xamp a b vdd 0 amp
