# Series switch drive overshoots its level

Seen in a deck of mode_control and bypass_switch alone, at ss, -40 C and 1.95 V, while the base shunt gained a drive of its own: sw, the series switches' drive, stepped to 1.425 V when the path closed, against its divider level of 1.21 V and the vlv row's 1.32 V for the sg13_lv gates.

## Cause

sw and swn were each a resistive divider with a speed-up capacitor across its upper resistor, so that the gates stepped at once. The step is set by the ratio of the speed-up capacitor to the gate capacitance that it drives, and the level by the divider's resistors, and the MOS and passive corners move the two apart, so no one capacitor lands the step on the level at every corner. S4's drive would have been a third such divider.

## Fix

One always-on divider makes lvl at 0.62 vcc with 6 pF on it, and each drive (sw, swn and S4's bsh) is a transmission gate from lvl and an NMOS to vss. No drive can step above lvl. In the same deck sw came within 3 to 4 % of lvl at once at every corner with no overshoot, and lvl dipped by 4 % at most and recovered with a time constant near 1.7 us. One divider of 1.6 uA also replaces three, so the supply in power-down and in bypass stays at 8.28 uA at ff_cold (`signoff sim ... idd` run on the circuit of commit a6e1c2b).
