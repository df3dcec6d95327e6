.include inductor_q10.spice

.subckt input_match rf_in base emit vss
* DC block, 5.5 ohm of reactance at 5.8 GHz
xcin rf_in nb cap_cmim w=57.7e-6 l=57.7e-6
* Lb cancels the input reactance left by Le and the device
xlb nb base inductor_q10 l=2.1e-9
* Le = Z0 / (2 pi fT) sets the real part of the input impedance
xle emit vss inductor_q10 l=0.25e-9
.ends input_match
