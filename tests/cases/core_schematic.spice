.subckt input_device c b e vss
xre e0 e vss rppd w=10e-6 l=0.5e-6
xq1 c b e0 vss npn13G2 Nx=10
xq2 c b e0 vss npn13G2 Nx=10
xq3 c b e0 vss
+ npn13G2 Nx=4
.ends input_device

.subckt cascode_stage coll base emit vb2 mid vss vss_rf
xq1 mid base emit vss input_device
xq2a coll b2a mid vss npn13G2 Nx=10
xq2b coll b2b mid vss npn13G2 Nx=10
xrb2a vb2 b2a vss rppd w=8e-6 l=0.5e-6
xrb2b vb2 b2b vss rppd w=8e-6 l=0.5e-6
xcb2a b2a vss_rf cap_cmim w=36.5e-6 l=36.5e-6
xcb2b b2b vss_rf cap_cmim w=36.5e-6 l=36.5e-6
.ends cascode_stage

.subckt bias_mirror ref base hd hs re vss
xqref1 ref rb re vss npn13G2 Nx=1
xqref2 ref rb re vss npn13G2 Nx=1 $ second reference
xrre re vss vss rppd w=7.4e-6 l=0.5e-6
xmh hd ref hs hs sg13_lv_nmos w=20e-6 l=0.5e-6 ng=4
xrf hs base vss rppd w=0.5e-6 l=9.6e-6
xrref hs rb vss rppd w=0.5e-6 l=291.7e-6
xrbl hs vss vss rppd w=0.5e-6 l=195e-6
xcm rb ref cap_cmim w=36.5e-6 l=36.5e-6
xmclamp ref ref hs hs sg13_lv_nmos w=10e-6 l=1e-6 ng=1
.ends bias_mirror

.subckt cascode_bias vcc vb2 vss
xrtop vcc n1 vss rppd w=0.5e-6 l=5e-6
xrfilt n1 vb2 vss rppd w=0.5e-6 l=10.7e-6
xrw2 vb2 vss vss rppd w=0.5e-6 l=506e-6
.ends cascode_bias

.subckt lna_core base emit coll vcc vss vss_rf iref pd
xbias vcc vb2 vss cascode_bias
xmirror iref base hd hs re vss bias_mirror
xstage coll base emit vb2 mid vss vss_rf cascode_stage
xrhd vcc hd vss rppd w=0.5e-6 l=39e-6
.ends lna_core
