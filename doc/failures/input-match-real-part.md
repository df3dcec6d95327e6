# First-cut S11 of -8.8 dB

Seen at tt in the 150-emitter first cut, with Le = 0.2 nH and Lb = 0.93 nH, in an .sp run of the whole amplifier on the schematic.

## Cause

The real part that Le adds to the input impedance of the 150-emitter Q1 array is well below 2 pi fT Le, and it stops growing near 30 to 35 ohm as Le passes 0.4 nH. The array's fT at 36 uA per emitter is about 41 GHz, and its h21 keeps close to -90 degrees at 5.8 GHz, so the shortfall comes from the device's internal base and emitter networks rather than from the wiring estimate.

## Fix

The 150-emitter array came from an inflated base resistance in the sizing flow (noise-sizing-base-resistance.md). With the corrected flow Q1 has 59 emitters, whose input resistance reaches 50 ohm with Le = 0.25 nH and Lb = 2.1 nH. On the schematic at tt the rf bench gives S11 of -29 dB over 5.7 to 5.9 GHz.
