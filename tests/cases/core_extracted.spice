.subckt lna_core base emit coll vcc vss vss_rf iref pd
X0 hs iref hd hs sg13_lv_nmos w=5u l=0.5u
X1 vb2 net_7 vss rppd l=253u w=0.5u
X2 mid base xstage_xq1_e0 vss npn13g2 nx=10
X3 hd iref hs hs sg13_lv_nmos w=5u l=0.5u
X4 vss vss vss vss npn13g2 nx=1
X5 iref xmirror_rb re vss npn13g2 nx=1
X6 hs iref iref hs sg13_lv_nmos w=10u l=1u
X7 vb2 xstage_b2b vss rppd l=0.5u w=8u
X8 hs base vss rppd l=9.6u w=0.5u
X9 mid base xstage_xq1_e0 vss npn13g2 nx=10
X10 hd iref hs hs sg13_lv_nmos w=5u l=0.5u
X11 hs net_3 vss rppd l=145.85u w=0.5u
X12 net_3 xmirror_rb vss rppd l=145.85u w=0.5u
X13 xbias_n1 vb2 vss rppd l=10.7u w=0.5u
X14 vb2 xstage_b2a vss rppd l=0.5u w=8u
X15 net_7 vss vss rppd l=253u w=0.5u
X16 hs iref hd hs sg13_lv_nmos w=5u l=0.5u
X17 mid base xstage_xq1_e0 vss npn13g2 nx=4
X18 vss vss vss vss npn13g2 nx=1
X19 iref xmirror_rb re vss npn13g2 nx=1
X20 vcc xbias_n1 vss rppd l=5u w=0.5u
X21 hs net_9 vss rppd l=97.5u w=0.5u
X22 net_9 vss vss rppd l=97.5u w=0.5u
X23 re vss vss rppd l=0.5u w=7.4u
X24 xstage_xq1_e0 emit vss rppd l=0.5u w=10u
X25 vcc hd vss rppd l=39u w=0.5u
X26 xstage_b2a vss_rf cap_cmim l=36.5u w=36.5u
X27 xstage_b2b vss_rf cap_cmim l=36.5u w=36.5u
X28 xmirror_rb iref cap_cmim l=36.5u w=36.5u
Xstage_xq2a coll xstage_b2a mid vss npn13g2 nx=10
Xstage_xq2b coll xstage_b2b mid vss npn13g2 nx=10
Cw0 base emit 1.6e-14
Cw1 vb2 iref 4.5e-16
Cw2 iref hs 1.2e-16
Rfloat0 net_11 0 1e15
.ends lna_core
.subckt lna_core base emit coll vcc vss vss_rf iref pd
.ends lna_core
