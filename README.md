# caelum-lna

caelum-lna is a 5.8 GHz low-noise amplifier, delivered as hard IP for the receive path of a WLAN radio SoC on IHP SG13G2. A cascode npn13G2 stage has inductive degeneration. Its input device is sized by the bipolar noise-parameter equations, so that the real part of its optimum noise impedance is 50 ohm at a bias on the minimum-noise plateau. A beta-helper current mirror biases it from the SoC's 100 uA reference, and a filtered divider biases the cascode. An sg13_hv switch powers the core down. A bypass gain step turns the stack off and joins rf_in to rf_out through a T network of NMOS switches, so that the IP takes strong signals with both ports matched. The core is drawn from the kit's device generators, and the inductors (Q = 10) sit outside it with an LC network that matches the output to 50 ohm. The circuit is hand-written SPICE on the kit's devices, and the figures below come from ngspice runs of the extracted core that the sign-off command makes.

```
          vcc pin ── bond wire (board) ── vcc ──┬───────────┬──────────────┬───────────┐
                                                │      pd_switch          Lc (Q 10)    1 kohm
                                    Cdec, snubber 10 ohm + 10 pF  vcc_sw   │            │
                                                │     ┌────┴─────┐       coll ─────────┴── Cout ──┬── rf_out
                                            vss_rf  cascode   bias        │  └── damper            │
                                                     bias      mirror    Q2 ── 25 ohm ── 2 pF     │
                                                      │  vb2     │ Rf     │                        │
 rf_in ──┬── Cin ── Lb (Q 10) ── base ───────────────────────────┴───── Q1 (input_device)        │
         │                        │                                       │                        │
         │                       S4 (to vss_rf, stack off) iref ── ref  emit ── Le (Q 10) ── vss_in │
         │                                                                                         │
         └── S1 ── Cb1 ──┬── Cb2 ── S2 ────────────────────────────────────────────────────────────┘
                         S3 (to vss_rf in high gain)     S6 with Cx: coll to vss_rf in bypass

 pd, byp ── mode_control ── pd_int (core), sw (S1, S2), swn (S3, gate pull-downs), bsh (S4), csh (S6)
```
The decoupling, its snubber, the Q2 base bypasses (2 pF) and the collector damper return on vss_rf with the shunts; the bias and the substrate return on vss. The core is 244 um by 246 um, 0.060 mm2 (lna_core.area_um2 of signoff/lna_core.toml in the CI run of 279160e), without the inductors. mode_control, the bypass path (bypass_switch) and the base and collector shunts (stack_shunts) are drawn as leaf cells of their own, 18,687 um2, 19,243 um2 and 7,413 um2 (their area_um2 figures in signoff/mode_control.toml, signoff/bypass_switch.toml and signoff/stack_shunts.toml, same run). The IP's rows simulate the bypass path and the shunts from their extractions beside the core, and mode_control from its schematic: its extraction has 158 resistor segments, each a device of its own in ngspice, and with it the IP's mode bench ran 2.1 times as long at tt (single `signoff sim` runs of scratch configurations on 2026-12-25, extracted against schematic mode_control, the failure note "Extracted mode_control doubles the IP's transient run time"). None of the three is placed in a macro yet, and Cin, Cout and Rq are still schematics.

![The drawn core, written by make layout-png](doc/lna_core.png)

The datasheet, [doc/datasheet.md](doc/datasheet.md), is generated from a sign-off run with the main curves at every corner, the operating conditions, the model's figures and an estimate of the inductors' area. Its curves and its model section cover high gain and power-down, and the bypass mode appears in its results tables only.

## Results

Every row of the locked limits and the project's own rows, at the worst corner, sample, supply and temperature or ground return that the row runs. The margin is the distance to the nearer limit, in the row's unit. The source is the extracted core, bypass path and stack shunts with the lumped inductors, Cin, Cout and Rq around them and the schematic of mode_control beside them, except noise_fit and rsopt, which check the sizing on the input device's schematic, byp_iip3, which is the schematic's two-tone run in bypass, ripple_sideband and bias_loop, whose command benches run the extracted core with the bypass path and the stack shunts as their schematics (signoff/pending), and the model rows, which are the real-number model's figures (its S21 against the IP's with the core, bypass path and stack shunts extracted, and its IIP3 from the schematic's two-tone run). The run is the one that `.ci/run` made with an empty HOME in a clean clone of commit 1fe7e5c, started on 2026-12-27 at 01:03 UTC, alone on an 8-core machine with 2.0 GHz cores and with the locked limits beside the clone; the commits after it change only documents, the first comment line of each model/params file, which names the run, the CI time in signoff/pending, the tran post script's refusal of a reference run too short for its window, which gives that run's tran figures unchanged on its files, and longer time-outs for the tran, vce and mode benches with the test that holds their decks to them. It ended in SIGNOFF PASS for all five configurations (caelum_lna, lna_core, mode_control, bypass_switch and stack_shunts), with the lock compared and 466 tests passed, and signoff/pending holds the isolated well that the extraction can't carry, the CI time, the pd edges from high gain with a tone, which no bench runs yet, the mode bench's final window after byp falls, which still creeps at ss_cold, so that byp_change there reads about 0.11 us short, and the ripple and loop benches, which run the bypass path and the stack shunts as their schematics. The run took 74 min 31 s, above the 30 minutes that CI aims at (see signoff/pending). The crossings in doc/crossings.md were not rerun on this circuit.

<!-- results: written by tools/results_table.py, do not edit by hand -->
Figures from the `signoff run` 2026-12-27 02:14 UTC of signoff/caelum_lna.toml.

| Row | Limit | Worst | Margin | Where | Source | Status |
|---|---|---|---|---|---|---|
| main_tt | >= 10 dB | 13.88 | 3.88 | tt | extracted | met |
| main_all | >= 10 dB | 11.59 | 1.59 | ss_hot | extracted | met |
| s21 | >= 10 dB | 12.06 | 2.06 | ss_hot | extracted | met |
| nf | <= 3.8 dB | 2.295 | 1.51 | ss_hot | extracted | met |
| s11 | <= -8 dB | -9.094 | 1.09 | ss_hot | extracted | met |
| k | >= 1 | 10.77 | 9.77 | ss_hot | extracted | met |
| delta | <= 1 | 0.9781 | 0.0219 | ff_cold | extracted | met |
| ripple_sideband | <= -50 dBc | -67.56 | 17.6 | ff_cold | extracted | met |
| idd | <= 9 mA | 3.02 | 5.98 | tt | extracted | met |
| vce | <= 1.5 V | 1.39 | 0.11 | ss_cold temp=-40 vdd=1.95 | extracted | met |
| bias_loop | >= 45 deg | 85.95 | 41 | ff_cold | extracted | met |
| noise_fit | <= 0.3 dB | 0.0331 | 0.267 | ss_hot | schematic | met |
| s21_mismatch | >= 10 dB | 14.01 | 4.01 | tt sample 3 | extracted | met |
| nf_mismatch | <= 3.8 dB | 1.668 | 2.13 | tt sample 3 | extracted | met |
| idd_mismatch | <= 9 mA | 3.366 | 5.63 | tt sample 2 | extracted | met |
| model_s21 | <= 0.5 dB | 0.0043 | 0.496 | ff_cold | model | met |
| iip3 (stretch) | >= -12 dBm | -5.873 | 6.13 | ff_cold | model | met |
| nf_stretch (stretch) | <= 3.2 dB | 1.638 | 1.56 | tt | extracted | met |
| ipd | <= 10 uA | 8.278 | 1.72 | ff_cold | extracted | met |
| byp_idd | <= 10 uA | 8.282 | 1.72 | ff_cold | extracted | met |
| vlv | <= 1.32 V | 1.286 | 0.0341 | ss_cold temp=85 vdd=1.95 | extracted | met |
| rsopt | >= 47.5 ohm, <= 52.5 ohm | 49.51 | 2.01 | tt | schematic | met |
| wake | <= 2 us | 1.169 | 0.831 | ss_cold | extracted | met |
| byp_change | <= 2 us | 1.71 | 0.29 | ss_cold | extracted | met |
| byp_overshoot | <= 1 dB | 0.06822 | 0.932 | ss_cold | extracted | met |
| byp_order | <= 5 % | 0.07317 | 4.93 | ss_hot | extracted | met |
| vce_pd | <= 1.5 V | 1.39 | 0.11 | ss_cold temp=-40 vdd=1.95 | extracted | met |
| mirror | >= 0.9, <= 1.1 | 0.9494 | 0.0494 | ss_hot | extracted | met |
| viref | <= 1.35 V | 1.196 | 0.154 | ss_cold | extracted | met |
| wake_peak | <= 9 mA | 5.062 | 3.94 | ff_cold temp=85 vdd=1.95 | extracted | met |
| k_ground | >= 1 | 2.684 | 1.68 | ff_cold lgnd=1e-10 | extracted | met |
| delta_ground | <= 1 | 0.9781 | 0.0219 | ff_cold lgnd=5e-11 | extracted | met |
| s12 | <= -35 dB | -52.07 | 17.1 | ss_hot | extracted | met |
| s12_ground | <= -35 dB | -35.48 | 0.48 | ff_cold lgnd=1e-10 | extracted | met |
| s22 | <= -10 dB | -12.34 | 2.34 | ff_cold | extracted | met |
| path_s12 | <= -26 dB | -32.03 | 6.03 | ff_cold | extracted | met |
| byp_s21 | >= -6 dB | -5.318 | 0.682 | ss_hot | extracted | met |
| byp_step | >= 15 dB | 17.38 | 2.38 | ss_hot | extracted | met |
| byp_s11 | <= -10 dB | -13.16 | 3.16 | ss_hot | extracted | met |
| byp_s22 | <= -10 dB | -11.88 | 1.88 | ss_hot | extracted | met |
| byp_iip3 | >= 10 dBm | 20.16 | 10.2 | ss_hot | schematic | met |
| model_shipped | <= 0.5 dB | 0.0033 | 0.497 | ff_cold | model | met |
<!-- end of results -->

## Using it

From a fresh clone:

| Command | What it does |
|---|---|
| `make signoff` | The main job: `signoff run` on every configuration in signoff/, the leaf cells' side by side and then the IP's alone. Only SIGNOFF PASS is signed off; SIGNOFF OPEN means that all that failed is on signoff/pending. It needs `make layout` first. |
| `make test` | The project's own tests (pytest): the noise-parameter equations on a hand-worked device, every measurement that a bench's script makes, the benches' netlist edits, the layout rule measures, the datasheet's readings, and the model's self-checking testbench in Icarus with its refused parameter files and a copy of the model with the cubic term's sign flipped, which must fail. |
| `make layout` | Draws the core with Magic (layout/lna_core.tcl) around the kit's npn13G2 cells, and mode_control, bypass_switch and stack_shunts, into build/layout/CELL.gds. |
| `make rules` | The project's own measure of the kit's rules LU.b and the wide-line spacing on Metal1 to TopMetal2, on every drawn cell. |
| `make layout-png` | Rewrites doc/lna_core.png from the drawn core. |
| `make sizing` | The noise-parameter sizing of the input device, which rewrites doc/noise_sizing.md and its plot. |
| `make crossings` | The corner crossings that CI leaves out, recorded in doc/crossings.md. |
| `make model` | The model bench at one corner (CORNER=tt by default): the S-parameters, noise and currents of the IP with its core, bypass path and stack shunts extracted, the schematic's two-tone IIP3, the parameter file and the model's run in Icarus. It needs `make layout` first. |
| `make datasheet` | Rewrites doc/datasheet.md, its plots and model/params/ from the last `make signoff`. |

Tools, all on the PATH or under PDK_ROOT: the sign-off command `signoff`, ngspice 45 with the kit's OSDI models, Magic, Netgen and KLayout, the IHP SG13G2 kit (ihp-sg13g2) under PDK_ROOT, Icarus Verilog 13 (12 can't compile the model's parameter reader), Python 3.11 with numpy, scipy, scikit-rf, matplotlib, klayout and pytest (installed into build/venv by `make venv` from requirements.txt), GNU make and patch. CI runs `.ci/run`, which installs what it uses, runs `make test`, `make layout` and `make rules`, then `make signoff`, and prints signoff/pending.

## Operating conditions

| Condition | Range |
|---|---|
| Supply (vcc) | 1.65 to 1.95 V, ramping up over 10 us or more with pd high |
| Temperature | -40 to 85 C |
| Reference (iref) | 100 uA into the pin, flowing from 1 us or more before pd falls until 4 us or more after pd rises |
| Largest input in high gain | -25 dBm at 5.8 GHz from 50 ohm |
| Largest input in bypass | 0 dBm at 5.8 GHz from 50 ohm |
| Largest input in power-down | 0 dBm at 5.8 GHz from 50 ohm, the radio's own transmit leakage while the receiver is off, with pd held high once the stack is off, or with pd changing while byp is high. From high gain, pd changes with the input at -25 dBm or less, because 0 dBm that arrives as pd rises from high gain takes Q2's collector-emitter voltage above the vce row's 1.5 V while the stack turns off |
| Ground return | 0 to 0.1 nH in each of vss, vss_in and vss_rf. The rows k_ground, delta_ground and s12_ground run with 0.05 and 0.1 nH and hold there; every other row runs with none |

## Pins

| Pin | Kind | Description |
|---|---|---|
| rf_in | RF input | 50 ohm. It takes up to -25 dBm in high gain and while pd changes from high gain, and 0 dBm in bypass and in power-down once the stack is off. Cin blocks DC towards the stack, but the bypass path's S1 has its drain on the pin, held at 0 V through 100 kohm in bypass, so the pin must carry no DC from the board |
| rf_out | RF output | 50 ohm. Cout blocks DC towards the stack, and S2's drain sits on the pin as S1's does on rf_in, so the pin must carry no DC from the board |
| vcc | supply | 1.65 to 1.95 V, shared with a digital baseband, reached through a bond wire |
| vss | ground | substrate and bias ground |
| vss_in | ground | return of the emitter inductor Le alone, so that no supply or tank current flows in the input stage's return |
| vss_rf | ground | return of the RF shunts S3, S4 and S6, the supply decoupling and its snubber, the Q2 base bypasses and the collector damper, apart from vss, so that the output current does not return through the bias ground; it must not be tied to the substrate in the IP |
| iref | bias input | 100 uA into the pin. The pin sits at up to 1.20 V on the extracted core (ss_cold, 1.65 V and -40 C), so the SoC's source must work with 0.45 V across it at 1.65 V. The viref row holds the pin at 1.35 V or less. |
| pd | control | power-down, active high, CMOS levels from 0 to vcc, always driven. It overrides byp. |
| byp | control | bypass, active high, CMOS levels from 0 to vcc, always driven |

## Modes

| pd | byp | Mode | Stack | Bypass path |
|---|---|---|---|---|
| 0 | 0 | high gain | on | open, S3 closed |
| 0 | 1 | bypass | off | S1, S2, S4 and S6 closed, S3 open |
| 1 | either | power-down | off | open, S3 and S4 closed |

mode_control orders the changes. When byp rises the stack is powered down at once and the base shunt S4 closes; mode_control then grounds the stack's reference, and the series switches close a fixed delay after the reference has fallen, once the stack has lost its gain (0.49 to 0.61 us after byp rises in the single-corner runs that the design notes name). S4 also stays closed in power-down, so the input takes 0 dBm with the stack off. When byp falls the series gates are pulled low at once and the stack wakes 100 ns later. mode_control, the bypass path and the shunts are drawn leaf cells, and the IP's rows take the extractions of the bypass path and the shunts beside the drawn core, and mode_control's schematic. The path's DC blocks sit between its series switches, with their bottom plates on the middle node that S3 grounds in high gain, because at the pins they coupled rf_in to rf_out through the ground return (failure note "Drawn bypass path loses its own isolation to the DC blocks' bottom plates").

## Real-number model

model/caelum_lna.sv is a complex-envelope model around 5.8 GHz for the radio's top-level simulations in Icarus Verilog 13 (`iverilog -g2012`). Each port carries a wave as a pair of reals in sqrt(W). S21 is a pole-zero response fitted from 5.7 to 5.9 GHz to the IP with its core, bypass path and stack shunts extracted, S11, S12 and S22 are reflection and isolation terms, a cubic term set by IIP3 compresses and then saturates the output, the noise figure is added as seeded noise, and pd switches to the power-down S-parameters and supply current. It reads one parameter file for its corner and stops with an error on a missing or garbled file:

```systemverilog
caelum_lna #(.PARAM_FILE("model/params/tt.params"), .SEED(7)) lna (
  .pd(pd), .a1_re(a1_re), .a1_im(a1_im), .b1_re(b1_re), .b1_im(b1_im),
  .a2_re(a2_re), .a2_im(a2_im), .b2_re(b2_re), .b2_im(b2_im), .i_vcc(i_vcc));
```

The model bench writes a parameter file at every corner of each sign-off run from the S-parameters, noise and currents of the IP as the rf bench runs it, with the core, bypass path and stack shunts extracted, and from the schematic's two-tone IIP3, and runs the model on it. The model_s21 row holds that run's S21 within 0.5 dB of that circuit's. The bench also runs the model on the committed model/params/CORNER.params, and the model_shipped row holds those files to the same 0.5 dB, so that the files in the repository can't fall behind the circuit. `make datasheet` copies the run's files into model/params/. The wake time after pd falls is not modelled, and the model has no bypass mode yet.

## Layout of the project

| Folder | Contents |
|---|---|
| circuit/ | One subcircuit a file: input_device, cascode_stage, cascode_bias, bias_mirror, pd_switch, pd_buffer, lna_core, input_match, output_match, inductor_q10, mode_control, bypass_switch, stack_shunts and the top caelum_lna with the estimated wiring around the core |
| layout/ | The Magic scripts that draw lna_core, mode_control, bypass_switch and stack_shunts with their shared procedures, the KLayout step that writes the kit's npn13G2 cells, and the plot of the core |
| rules/ | The project's own measure of two of the kit's layout rules |
| benches/ | ngspice decks (tran, mode, rf, path, shunts, idd, vce, drive) with their post scripts, the command benches ripple, loop, noise_fit and model, the schematic two-tone IIP3 bench that the model bench runs, and the model's characterisation testbench |
| model/ | The real-number model caelum_lna.sv and its parameter file at each corner (params/, copied from a sign-off run by `make datasheet`) |
| caelum/ | The noise-parameter equations, the device characterisation, the netlist reader and the sizing flow |
| signoff/ | The configurations (caelum_lna of kind models, and lna_core, mode_control, bypass_switch and stack_shunts of kind analog), the locked limits copy and the pending list |
| tests/ | pytest tests, the model's self-checking testbench in tests/model/, their inputs in tests/cases/ and the planted faults in tests/faults/ |
| doc/ | The datasheet, the design notes, the sizing record, the design review, the crossings record and the notes on design failures |
| tools/ | The generators of the results table above and of the datasheet, and the inductor area estimate |
