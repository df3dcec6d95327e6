# The simulator's own error moved the two-tone IM3

Seen in the schematic two-tone bench at tt while its settings were chosen. At ngspice's default reltol of 1e-3 the IM3 at -40 dBm tones was about 2 dB off and the IM3 slope came out 2.77. At reltol 1e-5 the IM3 moved by about 0.8 dB.

## Cause

At -40 dBm the IM3 at the output is about 4 uV, so a Newton error of reltol times the node voltage is of its order. With a tight reltol ngspice cut its step at the same phases of the tones in every 10 ns period, and that error repeats at the tones' common period. Both errors fall on the IM3 bins themselves, where the empty bins that the bench reads as its floor can't see them.

## Fix

The bench runs a fixed 3 ps step with reltol 1e-4, vntol 1 nV and abstol 1e-15, and fails if ngspice shortens any step inside the window. A reference run at tt with a 0.5 ps step and reltol 1e-6 gave an IIP3 of -2.529 dBm and a slope of 2.974, against -2.540 dBm and 2.976 from the bench's settings.
