* Board side shared by the benches. Each deck adds vsup (vdd_board), the iref source
* (vdd_board to iref), the pd and byp drives (pd_drive, byp_drive) and whatever terminates rf_in
* and rf_out.
lbond vdd_board vcc_bond {lbond}
rbond vcc_bond vcc_pin {rbond}
vamm vcc_pin vcc 0
riref vdd_board iref 100k
rpd pd_drive pd 1k
rbyp byp_drive byp 1k
xdut rf_in rf_out vcc vss vss_in iref pd byp caelum_lna

* NODE LEAKAGE AND PIVOTS
* A node joined only through the channels of off transistors, such as the one between the two
* ref clamp NMOS in high gain or inside a gate's series stack, gives the solver a row of almost
* nothing. From the zero first guess the solver took such a pivot, and the Newton step that followed put
* NaN in the Q1 array's self-heating (design review, case 18). 100 Gohm from every node to ground
* and a relative pivot threshold of 0.01 against the default 0.001 each cured some of the cases,
* and only both cured all of them. 100 Gohm leaks 20 pA a node at 1.95 V and moves the stack
* current by 0.03 %.
.option rshunt=1e11 pivrel=0.01

* GROUND RETURN
* The package's return from vss to the board, 0 at the locked corners. The 10 mohm keeps vss
* a node of its own when lgnd is 0.
lgnd vss vss_return {lgnd}
rgnd vss_return 0 10m
lgnd_in vss_in vss_in_return {lgnd}
rgnd_in vss_in_return 0 10m
