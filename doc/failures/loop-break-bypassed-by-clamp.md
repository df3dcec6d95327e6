# The loop bench read 0.97 of loop gain at ss_cold

Seen in the loop bench at ss_cold, once the start-up clamp had grown to 10/1 um for the wake-up peak: the loop gain was -0.3 dB at 1 kHz, so the bench found no unity crossing and the bias_loop row had no value.

## Cause

The bench broke the mirror loop at the helper gates alone. The start-up clamp is a diode from ref to hs, so it is a second follower from ref to hs beside the helper, and the break left its path closed. With the wider clamp carrying a quarter of the helper's current, the measured return ratio was only the helper's share of a loop that the clamp already closed.

## Fix

The bench now breaks the loop where both followers drive hs: the sources and bulks of the helper and the clamp (in the isolated p-well, the bulk is hs) move to a new net, with the probe between it and hs. The break leaves Cm's local loop around the reference closed, as a break at the reference collectors would not. The loop gain is now 31 to 41 dB at 1 kHz, and the phase margin 86 to 92 deg at the locked corners on the extracted core.
