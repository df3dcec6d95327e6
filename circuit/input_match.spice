.include inductor_q10.spice

.subckt input_match rf_in base emit vss
* DC block, 5.5 ohm of reactance at 5.8 GHz
xcin rf_in nb cap_cmim w=57.7e-6 l=57.7e-6
* Lb cancels the input reactance left by Le and the device. With the 60 pH of the base wiring
* in series the path holds 1.78 nH. The drawn base shunt adds about 80 fF at the base, which
* holds the input's real part near 30 ohm whatever Le, so Lb centres the bypass match and the
* high-gain S11 dip rather than a high-gain match that no longer reaches -15 dB.
xlb nb base inductor_q10 l=1.72e-9
* Le = Z0 / (2 pi fT) sets the real part of the input impedance. The extracted core's base
* capacitance lowers fT, and with the 32 pH of the emitter wiring the path holds 0.27 nH.
xle emit vss inductor_q10 l=0.24e-9
.ends input_match
