# The model was characterised with the schematic bypass path and stack shunts

The specification holds the model's S21 within 0.5 dB of the extracted transistors at each corner. The fault was reported with an S-parameter run of its own, outside the project's sign-off runs: the model run in Icarus on the committed model/params/CORNER.params, against S21 at 5.8 GHz of the IP with lna_core, bypass_switch, stack_shunts and mode_control all from their extractions, the Q = 10 inductors with Cin, Cout and Rq, 50 ohm at both ports and the supply through 1 nH and 0.1 ohm, gave 14.75 against 14.23 dB at tt, 15.13 against 14.50 dB at ss_cold, 12.78 against 12.07 dB at ss_hot and 16.43 against 16.21 dB at ff_cold: errors of 0.52, 0.63, 0.71 and 0.22 dB. At ss_hot the files also put S11 at -12.0 dB against -9.3 dB, S22 at -29.0 against -16.1 dB and the noise figure at 2.13 against 2.29 dB. The sign-off run of commit 0482b74 showed the gap in its own figures: the datasheet's model table gave 12.78 dB of extracted S21 at ss_hot, where the s21 row of the same run gave 12.06 dB.

## Cause

The model bench was a command bench with `cell = "lna_core"`, so the netlist that the sign-off command handed it held lna_core's extraction alone, and netlist_texts() in benches/spice_run.py took bypass_switch and stack_shunts from their schematics in circuit/. The drawn stack shunts put more capacitance on Q1's base and the collector than their schematic (design notes, Drawn leaf cells), which costs 0.5 to 0.7 dB of S21 at 5.8 GHz and moves S11 and S22. In the report's run, setting only bypass_switch and stack_shunts back to their schematics gave 14.75 dB at tt and 12.79 dB at ss_hot, the model bench's figures, and mode_control's extraction moved S21 by 0.001 dB; the project's own runs below give the extracted side.

model_s21 and model_shipped both held the model against the circuit that had written its parameters, so both read 0.004 dB. No row compared the model with the circuit that the s21 row judges.

## Fix

- The model bench lists all three drawn cells, `cell = ["lna_core", "bypass_switch", "stack_shunts"]`, so that its S-parameters, noise figure and supply currents come from the IP as the rf bench runs it. IIP3 still comes from the schematic's two-tone run. benches/model.py stops with an error when the netlist it is given lacks the extraction of a drawn cell, and tests/test_model_bench.py holds that.
- Before the parameter files were written again, a `signoff sim` run of the mended bench at tt on 2026-12-26 gave the committed files 14.743 dB against 14.218 dB extracted, an error of 0.5246 dB, and the model_shipped row missed there.
- In the `make signoff` run of the working tree on 2026-12-26 (`signoff run` 04:22 UTC), with the bench mended and the old files still in model/params/, model_shipped missed at tt, ss_cold and ss_hot with 0.5246, 0.638 and 0.7147 dB and held at ff_cold with 0.2269 dB. The bench's extracted S21 was 14.22, 14.49, 12.06 and 16.20 dB and its noise figure 1.64, 1.35, 2.29 and 1.11 dB, equal to the s21 and nf rows of the same run. `make datasheet` wrote model/params/ and the datasheet again from that run; at ss_hot the files now hold S11 at -9.3 dB, S22 at -16.1 dB and a noise figure of 2.29 dB.
- The `.ci/run` sign-off of commit 4942d07 in a clean clone (`signoff run` 2026-12-26 05:12 UTC) ran the written files: model_shipped read 0.0028, 0.0026, 0.0022 and 0.0033 dB at tt, ss_cold, ss_hot and ff_cold, and model_s21 0.0038, 0.0037, 0.0032 and 0.0043 dB. `make datasheet` copied that run's files, whose values are those of the run before.
