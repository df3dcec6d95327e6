.subckt pd_switch pd vcc vcc_sw ref vss

* HEAD SWITCH
* Carries the bias currents only, under 0.1 mA. Its gate RC of about 20 ns ramps vcc_sw, so
* that the helper, which starts as ref is released, keeps its drain within reach of its source.
xmhead vcc_sw pg vcc vcc sg13_hv_pmos w=20e-6 l=0.45e-6 ng=4 as=3.6e-12 ad=3.6e-12 ps=18.3e-6 pd=18.3e-6
xrpg pd pg vss rppd w=0.5e-6 l=39e-6
xcpg pg vss cap_cmim w=25.8e-6 l=25.8e-6

* SUPPLY DISCHARGE
* Grounds vcc_sw, and through the helper's drain filter the helper drain, as soon as pd rises.
* The drain then falls with ref, and every helper terminal sits at 0 V in power-down.
xmdis vcc_sw pd vss vss sg13_hv_nmos w=2e-6 l=0.5e-6 ng=1 as=0.68e-12 ad=0.68e-12 ps=4.68e-6 pd=4.68e-6

* DELAYED COPY OF PD
* 100 kohm and 2 pF, about 200 ns
xrdly pd pdd vss rppd w=0.5e-6 l=195e-6
xcdly pdd vss cap_cmim w=36.5e-6 l=36.5e-6

* REFERENCE CLAMP
* Two series NMOS conduct only while pd and pdd are both high, so the clamp grounds ref only
* after the head switch has opened and vcc_sw is down, and lets go of ref as soon as pd falls.
xmclamp1 ref pd nclamp vss sg13_hv_nmos w=2e-6 l=0.5e-6 ng=1 as=0.68e-12 ad=0.68e-12 ps=4.68e-6 pd=4.68e-6
xmclamp2 nclamp pdd vss vss sg13_hv_nmos w=2e-6 l=0.5e-6 ng=1 as=0.68e-12 ad=0.68e-12 ps=4.68e-6 pd=4.68e-6
.ends pd_switch
