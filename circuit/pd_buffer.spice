.subckt pd_buffer pd vcc pd_int vss

* TWO INVERTERS
* Square up a slow pd edge, so that the head switch, the ref clamp and the divider switches all
* change within a few ns of each other whatever the SoC's edge rate.
xmp1 pdn pd vcc vcc sg13_hv_pmos w=2e-6 l=0.45e-6 ng=1 as=0.68e-12 ad=0.68e-12 ps=4.68e-6 pd=4.68e-6
xmn1 pdn pd vss vss sg13_hv_nmos w=1e-6 l=0.45e-6 ng=1 as=0.34e-12 ad=0.34e-12 ps=2.68e-6 pd=2.68e-6
xmp2 pd_int pdn vcc vcc sg13_hv_pmos w=4e-6 l=0.45e-6 ng=1 as=1.36e-12 ad=1.36e-12 ps=8.68e-6 pd=8.68e-6
xmn2 pd_int pdn vss vss sg13_hv_nmos w=2e-6 l=0.45e-6 ng=1 as=0.68e-12 ad=0.68e-12 ps=4.68e-6 pd=4.68e-6
.ends pd_buffer
