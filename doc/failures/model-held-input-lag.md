# The model's S21 lagged by half an envelope step

Seen in the model's self-checking testbench on tests/cases/model_known.params: with the pole state fed by a1 held over each 50 ps step, the model's S21 at 100 MHz from the carrier was 0.70 deg behind the fitted response, outside the testbench's 0.3 deg.

## Cause

A sample held for a whole step reaches the one-pole state half a step late on average, which is 0.9 deg at 100 MHz. The fitted response has no such delay, so the model and the transistors it was fitted to drift apart in phase across the band, and two tones at 5.7 and 5.9 GHz see unequal errors.

## Fix

The state now takes a1 as linear between the two samples of a step and is integrated exactly over it (the ramp term c in the model). The error against the fitted response is 5e-4 dB and 5e-4 deg at 100 MHz from the carrier.
