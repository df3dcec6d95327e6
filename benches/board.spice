* Board side shared by the benches. Each deck adds vsup (vdd_board), the iref source
* (vdd_board to iref), the pd and byp drives (pd_drive, byp_drive) and whatever terminates rf_in
* and rf_out.
lbond vdd_board vcc_bond {lbond}
rbond vcc_bond vcc_pin {rbond}
vamm vcc_pin vcc 0
rpd pd_drive pd 1k
rbyp byp_drive byp 1k
xdut rf_in rf_out vcc vss vss_in vss_rf iref_pin pd byp caelum_lna

* IREF PIN
* The pin takes the deck's source and nothing else, so that exactly iref flows into it. The ammeter
* reads what the pin takes. The SoC's source is a PMOS mirror output, whose drain junction to its
* supply keeps the pin from rising a diode drop above vdd_board. The junction is reverse biased by
* 0.45 V or more in every mode, so it draws a few pA at most, but without it gmin and source
* stepping lost the operating point of the ripple bench at ss_cold: a stepped iref had nowhere to
* go while the mirror was still off.
viref_pin iref iref_pin 0
dsource iref vdd_board source_junction
.model source_junction d(is=1e-15)

* NODE LEAKAGE AND SOLVER
* A node joined only through the channels of off transistors, such as the one between the two
* ref clamp NMOS in high gain or inside a gate's series stack, gives the solver a row of almost
* nothing. 100 Gohm from every node to ground stands for the junction leakage that holds such a
* node in silicon. It leaks 20 pA a node at 1.95 V and moves the stack current by 0.03 %.
* No deck may take `.option klu`. The first Newton steps from the zero guess put NaN into the
* self-heating node of some npn13G2 in every operating point here, a lone grounded npn13G2 too, and
* only gmin stepping recovers. Under KLU that stepping failed in 7 of 400 operating points at random
* corners and samples, and every node ended NaN. The default solver solved all 400, but with the
* mode control's reference clamp in place gmin and source stepping still failed in 5 of 352. Every
* deck therefore starts with `optran 0 1 1 100n 10u 10u`: gmin stepping straight from the zero guess,
* then source stepping, and last a transient that ramps the supplies over 10 us, as at power-up,
* which solved all 352 (failure note "Operating point lost to NaN in the HBT self-heating").
.option rshunt=1e11

* GROUND RETURN
* The package's returns from vss, vss_in and vss_rf to the board, 0 at the locked corners. The
* 10 mohm keeps each a node of its own when lgnd is 0.
lgnd vss vss_return {lgnd}
rgnd vss_return 0 10m
lgnd_in vss_in vss_in_return {lgnd}
rgnd_in vss_in_return 0 10m
lgnd_rf vss_rf vss_rf_return {lgnd}
rgnd_rf vss_rf_return 0 10m
