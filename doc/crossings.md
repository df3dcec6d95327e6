# Corner crossings

The locked corners leave out some crossings of the specification's ranges. We run them once by hand with `make crossings`, which signs off crossings/caelum_lna.toml. That configuration takes every bench and row of signoff/caelum_lna.toml and adds the eight corners below. Rows bounded at tt alone (idd, rsopt, nf_stretch) and the locked mismatch rows are not run there. The four MOS skews (sf and fs at both temperature ends and 1.95 V) also run the rf, idd and vce benches in both modes with three mismatch samples each, through rows of the crossings configuration's own (skew_*_mismatch) with the specification's limits. The target runs the spec group only, since the planted faults belong to the sign-off.

| Corner | Process | Passives (res, cap) | HBT | VCC | Temperature |
|---|---|---|---|---|---|
| ff_hot_low | ff | bcs | bcs | 1.65 V | 85 C |
| ss_fast_passives_cold | ss | bcs | wcs | 1.65 V | -40 C |
| ss_fast_passives_hot | ss | bcs | wcs | 1.65 V | 85 C |
| ff_slow_passives_hot | ff | wcs | bcs | 1.95 V | 85 C |
| sf_cold | sf | typical | typical | 1.95 V | -40 C |
| sf_hot | sf | typical | typical | 1.95 V | 85 C |
| fs_cold | fs | typical | typical | 1.95 V | -40 C |
| fs_hot | fs | typical | typical | 1.95 V | 85 C |

## Result

All figures are from the extracted core with the bypass path's schematics beside it, in the `make crossings` run of 2026-12-24 started at 19:34 UTC on commit 2a0bc47 (spec/values.csv of build/signoff/caelum_lna_crossings, written 20:02 UTC). The run ended in SIGNOFF FAIL with 36 of 41 rows passed. Every row that measured a value met its limit at every crossing, and five rows lost runs, which are listed below and in signoff/pending. The table gives the worst crossing for each row that measured one. As in the locked run, the vce, vce_pd, vlv and wake_peak rows run at 1.95 V and at both ends of the temperature range at every corner, and k_ground and delta_ground with 0.05 and 0.1 nH in each ground return.

| Row | Limit | Worst over the crossings | Where | Margin |
|---|---|---|---|---|
| main_all | >= 10 dB | 13.05 dB | ss_fast_passives_hot | 3.05 |
| s21 | >= 10 dB | 13.09 dB | ss_fast_passives_hot | 3.09 |
| nf | <= 3.8 dB | 2.138 dB | ss_fast_passives_hot | 1.66 |
| s11 | <= -8 dB | -12.05 dB | ss_fast_passives_hot | 4.05 |
| k | >= 1  | 24.41  | ss_fast_passives_cold | 23.4 |
| delta | <= 1  | 0.9745  | ff_slow_passives_hot | 0.0255 |
| ripple_sideband | <= -50 dBc | -65.5 dBc | ss_fast_passives_cold | 15.5 |
| vce | <= 1.5 V | 1.376 V | ff_slow_passives_hot temp=-40 vdd=1.95 | 0.124 |
| bias_loop | >= 45 deg | 86.83 deg | ff_hot_low | 41.8 |
| noise_fit | <= 0.3 dB | 0.0331 dB | ss_fast_passives_hot | 0.267 |
| ipd | <= 10 uA | 7.441 uA | fs_cold | 2.56 |
| byp_idd | <= 10 uA | 7.445 uA | fs_cold | 2.56 |
| vlv | <= 1.32 V | 1.268 V | ss_fast_passives_hot temp=-40 vdd=1.95 | 0.0516 |
| wake | <= 2 us | 1.024 us | ff_slow_passives_hot | 0.976 |
| vce_pd | <= 1.5 V | 1.376 V | ff_slow_passives_hot temp=-40 vdd=1.95 | 0.124 |
| mirror | 0.9 to 1.1  | 0.94  | ss_fast_passives_hot | 0.04 |
| viref | <= 1.35 V | 1.198 V | ss_fast_passives_cold | 0.152 |
| wake_peak | <= 9 mA | 5.956 mA | ff_hot_low temp=85 vdd=1.95 | 3.04 |
| k_ground | >= 1  | 1.576  | sf_cold lgnd=1e-10 | 0.576 |
| delta_ground | <= 1  | 0.9745  | ff_slow_passives_hot lgnd=5e-11 | 0.0255 |
| s12 | <= -35 dB | -49.42 dB | ss_fast_passives_hot | 14.4 |
| s22 | <= -10 dB | -12.36 dB | ff_hot_low | 2.36 |
| path_s12 | <= -26 dB | -28.87 dB | sf_hot | 2.87 |
| byp_s21 | >= -6 dB | -5.2 dB | ss_fast_passives_hot | 0.8 |
| byp_step | >= 15 dB | 18.29 dB | ss_fast_passives_hot | 3.29 |
| byp_s11 | <= -10 dB | -10.16 dB | ss_fast_passives_hot | 0.158 |
| byp_s22 | <= -10 dB | -12.79 dB | ss_fast_passives_hot | 2.79 |
| byp_iip3 | >= 10 dBm | 19.68 dBm | ss_fast_passives_hot | 9.68 |
| skew_s21_mismatch | >= 10 dB | 14.13 dB | sf_hot sample 2 | 4.13 |
| skew_byp_s21_mismatch | >= -6 dB | -4.211 dB | sf_hot sample 1 | 1.79 |

Runs that gave no value:

- Four of the 24 mismatch runs at the skews lost their operating point ("timestep too small" after gmin and source stepping): idd at sf_hot sample 1 and fs_cold sample 3, vce at fs_cold sample 3 and fs_hot sample 3. The node leak and pivot threshold of the board file (failure note "Operating point lost to a node held by nothing") cured every case recorded before this run, and not these, so case 18 of the review is still open for mismatch at the skews.
- The mode bench at ff_slow_passives_hot: the bypass gain still moved by 0.107 dB in the last 200 ns of the first bypass state, against the bench's 0.1 dB, so byp_change and byp_overshoot have no value there. The bypass state is 0.8 us long, chosen for the locked corners.
- The model bench's two-tone run at ss_fast_passives_hot: ngspice stopped with "incomplete or empty netlist" on the deck the bench wrote, so model_s21 has no value there. It was not looked into further.

byp_s11 has its least margin at ss_fast_passives_hot, 0.16 dB, and byp_s21 0.8 dB there.
