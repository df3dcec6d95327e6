# Helper Vds reached 1.40 V at wake-up

Seen in the first cut at tt, 1.95 V, in a schematic transient through power-down with the vce bench's sequence.

## Cause

The head switch and the reference clamp were driven from pd through two separate RC delays, with the clamp slower. On waking, vcc_sw and the helper drain came up while ref was still clamped, so the helper had 1.4 V across its channel with its source still at 0 V.

## Fix

The clamp is two hv NMOS in series, gated by pd and by a delayed copy of pd. It lets go of ref as soon as pd falls, and grounds ref only after the head switch has opened. The helper starts conducting as its drain rises, and its drain resistor then holds the drain within about 0.9 V of the source.
