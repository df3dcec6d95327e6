# Sizing flow found no density on the plateau

Seen in the first run of `make sizing`, on one npn13G2 emitter at tt, 27 C and Vce 0.8 V.

## Cause

rB was taken from Re{Z11 - Z12} below 1 GHz, as in Section III of the Voinigescu paper. On the kit's npn13G2 that difference also holds a term of about Ccs / (Cmu gm) from the collector-substrate junction, which no frequency band removes. It read 408 ohm at 50 uA per emitter, several times the model's base resistance, and rE from the Re{Z12} intercept read 38 ohm against the card's 28.5 ohm. The equations then put the least Fmin at 158 uA per emitter with a plateau from 86 to 317 uA, so no iref/k density with k of 2 or more lay on it, and the emitter count for 50 ohm came out about twice too large. The first-cut circuit had been built on that count, with 150 emitters at 36 uA and 5.2 mA.

## Fix

rE + rB is now the intercept of Re(1/Y11) against 1/f^2 from 10 to 20 GHz with the collector shorted, where h11 tends to rB + rE. The equations then agree with ngspice's own NFmin within about 0.02 dB over the whole sweep (doc/noise_sizing.png), the plateau runs from 29 to 269 uA per emitter, and the flow chooses 50 uA (k = 2) with 59 emitters and 2.95 mA. The amplifier was resized to that array and retuned. On the schematic at tt the noise_fit bench gives 0.017 dB between the equations' Fmin and the fitted one, and Re(Zsopt) of 48.5 ohm.
