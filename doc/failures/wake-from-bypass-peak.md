# Supply peak on waking from bypass

Seen in the vce bench's byp sequence at ff_cold, 85 C and 1.95 V, in the sign-off run of 2026-12-24 at 17:18 UTC: the supply peaked at 11.3 mA after byp fell, against 9 mA in the wake_peak row and 8.3 mA after pd falls at the same corner.

## Cause

S4 shorted the Q1 base to vss in bypass. Rf joins the base to the mirror's helper source, so the short also pulled the helper source from its power-down level of 0.16 V to 0.07 V, and the base sat at 0 V. When byp fell, the mirror loop started further from its operating point than after power-down and overshot further. Runs of the byp sequence alone on a copy of that deck:

| Change | Helper source in bypass | Peak after byp falls |
|---|---|---|
| none | 0.070 V | 11.25 mA |
| S4 never closed | 0.160 V | 8.39 mA |
| stack held off 1 us after byp falls, not 100 ns | 0.070 V | 8.86 mA |
| S4 behind 5 pF with 100 kohm to vss | 0.161 V | 5.96 mA |

## Fix

S4 switches the far side of a 5 pF cap_cmim, whose near side is the base, so in bypass the base is at AC ground and keeps its DC level. Q1 still stays off at 0 dBm, since the base swings by tens of millivolts about a DC level near 0.16 V. The capacitor moved the bypass S11 at ss_hot from -12.4 to -10.9 dB, and the output mute of mode_control covers the gain overshoot that is left.
