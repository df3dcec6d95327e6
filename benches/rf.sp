caelum-lna S-parameters and noise figure
.include ../circuit/caelum_lna.spice
.include board.spice

* SUPPLY AND BIAS
vsup vdd_board 0 {vdd}
iref vdd_board iref {iref}
vpd pd_drive 0 0
* byp is set from the control section, 0 V for high gain and the supply for bypass
vbyp byp_drive 0 0

* PORTS
* Port resistances are noiseless in .noise, so the noise bench sees the amplifier alone
* and the post script adds the 50 ohm source at 290 K.
vport1 rf_in 0 dc 0 ac 1 portnum 1 z0 50
vport2 rf_out 0 dc 0 ac 0 portnum 2 z0 50

.control
set num_threads=1
optran 0 1 1 100n 10u 10u
set wr_singlescale
set wr_vecnames

* S-PARAMETERS
* 10 MHz steps from 0.1 to 40 GHz, which puts 21 points across 5.7 to 5.9 GHz. The rows
* judge k and Delta to 20 GHz, and the post prints k up to 40 GHz, where Q2 still has gain.
sp lin 3991 0.1g 40g
let Rbase = 50
wrs2p rf.s2p

* NOISE
* 50 MHz steps from 5 to 6.5 GHz, for the datasheet's curve, with a point on 5.8 GHz
noise v(rf_out) vport1 lin 31 5g 6.5g
setplot noise1
wrdata rf_noise.txt inoise_spectrum onoise_spectrum

* BYPASS
* The mode changes by alter, not by alterparam and reset: after a reset the
* bypass operating point at ss with fast passives and 85 C was lost to NaN in the HBT
* self-heating in 1 of 76 decks, and by alter in none (failure note "Operating point lost to NaN
* in the HBT self-heating").
op
let supply = v(vdd_board)
alter vbyp dc = $&supply
sp lin 3991 0.1g 40g
let Rbase = 50
wrs2p rf_bypass.s2p
.endc
.end
