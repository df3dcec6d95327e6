* Board side shared by the benches. Each deck adds vsup (vdd_board), the iref source
* (vdd_board to iref), the pd drive (pd_drive) and whatever terminates rf_in and rf_out.
lbond vdd_board vcc_bond {lbond}
rbond vcc_bond vcc_pin {rbond}
vamm vcc_pin vcc 0
riref vdd_board iref 100k
rpd pd_drive pd 1k
xdut rf_in rf_out vcc vss vss_in iref pd caelum_lna

* GROUND RETURN
* The package's return from vss to the board, 0 at the locked corners. The 10 mohm keeps vss
* a node of its own when lgnd is 0.
lgnd vss vss_return {lgnd}
rgnd vss_return 0 10m
lgnd_in vss_in vss_in_return {lgnd}
rgnd_in vss_in_return 0 10m
