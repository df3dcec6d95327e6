# Input match detuned on the extracted core

Seen at tt in the rf bench, the first time that it ran on the extracted core: the worst in-band S11 went from -28.9 dB on the schematic to -16.2 dB, and S21 from 17.1 to 16.1 dB.

## Cause

The drawn base buses carry 75 fF, 16 fF of it to the emitter, which the schematic's wire loads had put at 6 fF. The extra base capacitance lowers the array's effective fT, so Le gives less real part, and moves the series resonance with Lb down.

## Fix

The base and emitter wiring got estimated inductances and resistances in caelum_lna (design notes, emitter and base wiring), and Lb and Le were retuned with them in place: Lb from 2.1 to 1.85 nH and Le from 0.25 to 0.26 nH. The worst in-band S11 is -25.5 dB at tt on the extracted core.
