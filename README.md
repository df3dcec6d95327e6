# caelum-lna

caelum-lna is a 5.8 GHz low-noise amplifier, delivered as hard IP for the receive path of a WLAN radio SoC on IHP SG13G2. A cascode npn13G2 stage has inductive degeneration. Its input device is sized by the bipolar noise-parameter equations, so that the real part of its optimum noise impedance is 50 ohm at a bias on the minimum-noise plateau. A beta-helper current mirror biases it from the SoC's 100 uA reference, and a filtered divider biases the cascode. An sg13_hv switch powers the core down. The inductors have Q = 10 and sit outside the drawn core, and an LC network matches the output to 50 ohm. Everything is hand-written SPICE on the kit's devices, and the figures below come from ngspice runs that the sign-off command makes.

```
          vcc pin ── bond wire (board) ── vcc ──┬──────────┬──────────────┬───────────┐
                                                │     pd_switch          Lc (Q 10)    540 ohm
                                              Cdec     vcc_sw            │            │
                                                │    ┌────┴─────┐      coll ─────────┴── Cout ── rf_out
                                               gnd  cascode   bias       │
                                                    bias      mirror    Q2 ── vb2 (Cb2)
                                                     │  vb2     │ Rf     │
 rf_in ── Cin ── Lb (Q 10) ── base ─────────────────────────────┴───── Q1 (input_device)
                                                                         │
                                                  iref pin ── ref     emit ── Le (Q 10) ── gnd
```

## Results

Every row of the locked limits and the project's own rows, at the worst corner, sample or supply and temperature that the row runs. None is extracted yet: the drawn core is still to come, and signoff/pending lists it with every other part not built.

<!-- results: written by tools/results_table.py, do not edit by hand -->
Figures from the `signoff run` 2026-12-24 05:33 UTC of signoff/caelum_lna.toml.

| Row | Limit | Worst | Where | Source | Status |
|---|---|---|---|---|---|
| main_tt | >= 10 dB | 18.13 | tt | schematic | met |
| main_all | >= 10 dB | 16.3 | ss_hot | schematic | met |
| s21 | >= 10 dB | 16.43 | ss_hot | schematic | met |
| nf | <= 3.8 dB | 1.871 | ss_hot | schematic | met |
| s11 | <= -8 dB | -13.25 | ff_cold | schematic | met |
| k | >= 1 | 9.128 | ss_cold | schematic | met |
| delta | <= 1 | 0.9773 | ff_cold | schematic | met |
| ripple_sideband | <= -50 dBc | -67.99 | ff_cold | schematic | met |
| idd | <= 9 mA | 3.181 | tt | schematic | met |
| vce | <= 1.5 V | 1.323 | ss_cold temp=-40 vdd=1.95 | schematic | met |
| bias_loop | >= 45 deg | 84.24 | ff_cold | schematic | met |
| noise_fit | <= 0.3 dB | 0.0338 | ss_hot | schematic | met |
| s21_mismatch | >= 10 dB | 17.91 | tt sample 8 | schematic | met |
| nf_mismatch | <= 3.8 dB | 1.381 | tt sample 10 | schematic | met |
| idd_mismatch | <= 9 mA | 3.334 | tt sample 10 | schematic | met |
| model_s21 | <= 0.5 dB | | | | not measured, pending |
| iip3 (stretch) | >= -12 dBm | | | | not measured, pending |
| nf_stretch (stretch) | <= 3.2 dB | 1.354 | tt | schematic | met |
| ipd | <= 10 uA | 5.533 | ff_cold | schematic | met |
| vlv | <= 1.32 V | 1.01 | ff_cold temp=85 vdd=1.95 | schematic | met |
| rsopt | >= 47.5 ohm, <= 52.5 ohm | 48.47 | tt | schematic | met |
| wake | <= 2 us | 1.01 | ss_cold | schematic | met |
| vce_pd | <= 1.5 V | 1.154 | ss_cold temp=-40 vdd=1.95 | schematic | met |
| mirror | >= 0.9, <= 1.1 | 0.9509 | ss_cold | schematic | met |
| viref | <= 1.35 V | 1.217 | ss_cold | schematic | met |
<!-- end of results -->

## Using it

From a fresh clone:

| Command | What it does |
|---|---|
| `make signoff` | The main job: `signoff run` on every configuration in signoff/. Only SIGNOFF PASS is signed off; SIGNOFF OPEN means that all that failed is on signoff/pending. |
| `make test` | The project's own tests (pytest): the noise-parameter equations on a hand-worked device, and every measurement that a bench's script makes. |
| `make sizing` | The noise-parameter sizing of the input device, which rewrites doc/noise_sizing.md and its plot. |
| `make crossings` | The corner crossings that CI leaves out, recorded in doc/crossings.md. |

Tools, all on the PATH or under PDK_ROOT: the sign-off command `signoff`, ngspice 45 with the kit's OSDI models, the IHP SG13G2 kit (ihp-sg13g2) under PDK_ROOT, Python 3.11 with numpy, scipy, scikit-rf, matplotlib and pytest (installed into build/venv by `make venv` from requirements.txt), GNU make and patch. CI runs `.ci/run`, which installs what it uses, runs `make test`, then `make signoff`, and prints signoff/pending.

## Pins

| Pin | Kind | Description |
|---|---|---|
| rf_in | RF input | 50 ohm, DC-blocked on chip by Cin |
| rf_out | RF output | 50 ohm, DC-blocked on chip by Cout |
| vcc | supply | 1.65 to 1.95 V, shared with a digital baseband, reached through a bond wire. It must ramp up over 10 us or more, with pd high. |
| gnd | ground | RF, substrate and bias ground |
| iref | bias input | 100 uA into the pin. The pin sits at up to 1.22 V on the schematic (ss_cold, 1.65 V and -40 C), so the SoC's source must work with 0.43 V across it at 1.65 V. The viref row holds the pin at 1.35 V or less. iref must flow from before pd falls until at least 1 us after pd rises. |
| pd | control | power-down, active high, CMOS levels from 0 to vcc, always driven |

## Layout of the project

| Folder | Contents |
|---|---|
| circuit/ | One subcircuit a file: input_device, cascode_stage, cascode_bias, bias_mirror, pd_switch, pd_buffer, lna_core, input_match, output_match, inductor_q10 and the top caelum_lna |
| benches/ | ngspice decks (tran, rf, idd, vce) with their post scripts, and the command benches ripple, loop and noise_fit |
| caelum/ | The noise-parameter equations, the device characterisation and the sizing flow |
| signoff/ | The configuration, the locked limits copy and the pending list |
| tests/ | pytest tests, their inputs in tests/cases/ and the planted faults in tests/faults/ |
| doc/ | The sizing record, the design review, the crossings record and the notes on design failures |
| tools/ | The generator of the results table above |
