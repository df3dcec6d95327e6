# The shipped model parameter files described an earlier circuit

The radio team runs model/caelum_lna.sv on model/params/CORNER.params. In the `make signoff` run of 2026-12-25 22:09 UTC on the working tree (every bench's iref pin fed by its source alone), the model run on those files gave S21 at 5.8 GHz 1.056, 0.525, 0.726 and 1.461 dB above the same run's extracted S21 at tt, ss_cold, ss_hot and ff_cold (15.80 against 14.75 dB at tt), against the specification's 0.5 dB. The files also gave a power-down S21 of -39.5 to -40.5 dB, where that run's circuit gave -64.9 to -67.8 dB with S3 and S4 closed, and an IIP3 of -2.2 to -2.6 dBm, where the schematic's two-tone run gave -4.0 to -5.9 dBm.

## Cause

The files were copied by `make datasheet` from the sign-off run of 2026-12-24 11:06 UTC, before the bypass mode, S3, S4 and the retune of Lb, Le, Lc and Cout. The generator then stopped on the vce bench, whose tone level had become an expression of the case parameters, so the files were never copied again.

The model_s21 row did not see it, because the model bench writes its own parameter file in the run folder and runs the model on that. It tracks the circuit and says nothing of the files that are shipped.

## Fix

- The model bench also runs the model on the committed file of its corner and prints its S21 error against the same run's extracted S21. The own row model_shipped holds it to 0.5 dB at every locked corner, and a missing or garbled file fails the bench.
- The vce deck names its two tone levels as plain parameters, which the datasheet generator reads, and the generator's text follows the IP as it now is.
- model/params/ and the datasheet were written again by `make datasheet` from a whole sign-off run of the current circuit. The README names that run.
