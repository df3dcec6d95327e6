* Board side shared by the benches. Each deck adds vsup (vdd_board), the iref source
* (vdd_board to iref), the pd drive (pd_drive) and whatever terminates rf_in and rf_out.
lbond vdd_board vcc_bond {lbond}
rbond vcc_bond vcc_pin {rbond}
vamm vcc_pin vcc 0
riref vdd_board iref 100k
rpd pd_drive pd 1k
xdut rf_in rf_out vcc 0 iref pd caelum_lna
