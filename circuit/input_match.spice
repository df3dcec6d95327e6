.include inductor_q10.spice

.subckt input_match rf_in base emit vss
* DC block, 5.5 ohm of reactance at 5.8 GHz
xcin rf_in nb cap_cmim w=57.7e-6 l=57.7e-6
* Lb cancels the input reactance left by Le and the device. With the 60 pH of the base wiring
* in series the path holds 1.91 nH.
xlb nb base inductor_q10 l=1.85e-9
* Le = Z0 / (2 pi fT) sets the real part of the input impedance. The extracted core's base
* capacitance lowers fT, and with the 32 pH of the emitter wiring the path holds 0.29 nH.
xle emit vss inductor_q10 l=0.26e-9
.ends input_match
