# 21 mA supply peak at wake-up

Seen at ff_cold, 1.95 V and -40 C, in the vce bench on the schematic (design review, case 16). The peak lasted about 0.1 us, against a settled 3.2 mA.

## Cause

At wake-up ref winds up to the start-up clamp, about 0.75 V above hs, while Cf and the Q1 base charge. When hs arrives the helper is still overdriven, so hs overshoots its final value by about 90 mV until the mirror loop pulls ref back, and the Q1 base follows hs through Rf. A slower helper drain filter, tried first, made the peak larger (24 to 27 mA), because ref then winds up for longer.

## Fix

- Cm went from 1 to 2 pF, which slows the loop and winds ref up less.
- The start-up clamp went from 3/1 um to 10/1 um, which holds ref within about 0.5 V of hs. In operation it takes a quarter of the helper's current, 1 to 3 % of iref, and the mirror ratio fell from 0.95 to 0.92 at ss_cold.
- Cf went from 10 to 5 pF.

The peak is now 7.5 mA at the worst case (ff, 1.95 V, 85 C) on the schematic, and the wake_peak row holds it at 9 mA or less at every corner, after a supply ramp too.
