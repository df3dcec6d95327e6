# Corner crossings

The locked corners leave out some crossings of the specification's ranges. We run them once by hand with `make crossings`, which signs off crossings/caelum_lna.toml and writes the result table below. That configuration takes every bench and row of signoff/caelum_lna.toml and adds the nine corners below. Rows bounded at tt alone (idd, rsopt, nf_stretch) and the locked mismatch rows are not run there. Every crossing also runs the rf, idd and vce benches in both modes with three mismatch samples each, through rows of the crossings configuration's own (crossing_*_mismatch) with the specification's limits. The target runs the spec group only, since the planted faults belong to the sign-off.

| Corner | Process | Passives (res, cap) | HBT | VCC | Temperature |
|---|---|---|---|---|---|
| ff_hot_low | ff | bcs | bcs | 1.65 V | 85 C |
| ss_fast_passives_cold | ss | bcs | wcs | 1.65 V | -40 C |
| ss_fast_passives_hot | ss | bcs | wcs | 1.65 V | 85 C |
| ff_slow_passives_hot | ff | wcs | bcs | 1.95 V | 85 C |
| ff_slow_passives_cold | ff | wcs | bcs | 1.95 V | -40 C |
| sf_cold | sf | typical | typical | 1.95 V | -40 C |
| sf_hot | sf | typical | typical | 1.95 V | 85 C |
| fs_cold | fs | typical | typical | 1.95 V | -40 C |
| fs_hot | fs | typical | typical | 1.95 V | 85 C |

## Result

The `signoff run crossings/caelum_lna.toml --only spec` of commit 693356b, started on 2026-12-25 at 04:38 UTC and ended at 06:33 UTC (6912 s, on a machine shared with other runs), has no figures. It was started by hand outside `make`, without build/venv on the PATH, so every post script and command bench stopped on "No module named 'scipy'" and every row reads "gave no value"; its last line is SIGNOFF FAIL. `make crossings` puts the venv on the PATH. The decks themselves ran: every one of the 205 ngspice runs of the deck benches (rf 76, vce 53, idd 50, mode 13, tran 13, the crossings and the locked corners with their mismatch samples, in both modes and in power-down) ended with "Simulation executed from .control section", and none of their logs holds a lost operating point, a time step too small or an aborted analysis. The previous run, of commit a6e1c2b, had lost 4 rf and 7 idd runs of the same sets (failure note "Operating point lost to NaN in the HBT self-heating", second round). The command benches (model, bypass, loop, ripple, noise_fit) did not reach ngspice.

The table below is written by tools/results_table.py from the next `make crossings`; until then it holds no figures.

<!-- results: written by tools/results_table.py, do not edit by hand -->
<!-- end of results -->

### Run of commit 6cebef5

The run of commit 6cebef5 gave these figures, all from the extracted core with the bypass path's schematics beside it, except noise_fit and byp_iip3, which are the schematic's, and the model bench's rows model_s21 (the real-number model's S21 against the extracted core's) and iip3 (the schematic's two-tone run, which sets the model's), in the `make crossings` run of 2026-12-24 started at 23:43 UTC on commit 6cebef5 (spec/values.csv of build/signoff/caelum_lna_crossings, written 00:08 UTC on 2026-12-25). The spec group passed with 41 of 41 items in 1495 s; the run's last line is SIGNOFF PARTIAL, as for every `--only spec` run, because the other groups are not run by this target. Every bench converged at every crossing in both modes, and every mismatch run at the skews gave a value. The table gives the worst crossing for each row (for the skew_*_mismatch rows, the worst sample). As in the locked run, the vce, vce_pd, vlv and wake_peak rows run at 1.95 V and at both ends of the temperature range at every corner, and k_ground and delta_ground with 0.05 and 0.1 nH in each ground return.

| Row | Limit | Worst over the crossings | Where | Margin |
|---|---|---|---|---|
| main_all | >= 10 dB | 13.05 dB | ss_fast_passives_hot | 3.05 |
| s21 | >= 10 dB | 13.09 dB | ss_fast_passives_hot | 3.09 |
| nf | <= 3.8 dB | 2.138 dB | ss_fast_passives_hot | 1.66 |
| s11 | <= -8 dB | -12.05 dB | ss_fast_passives_hot | 4.05 |
| k | >= 1 | 24.41 | ss_fast_passives_cold | 23.4 |
| delta | <= 1 | 0.9745 | ff_slow_passives_hot | 0.0255 |
| ripple_sideband | <= -50 dBc | -65.5 dBc | ss_fast_passives_cold | 15.5 |
| vce | <= 1.5 V | 1.376 V | ff_slow_passives_hot temp=-40 vdd=1.95 | 0.124 |
| bias_loop | >= 45 deg | 86.83 deg | ff_hot_low | 41.8 |
| noise_fit | <= 0.3 dB | 0.0331 dB | ss_fast_passives_hot | 0.267 |
| model_s21 | <= 0.5 dB | 0.0038 dB | ff_hot_low | 0.496 |
| iip3 | >= -12 dBm | -5.177 dBm | ff_hot_low | 6.82 |
| ipd | <= 10 uA | 7.441 uA | fs_cold | 2.56 |
| byp_idd | <= 10 uA | 7.445 uA | fs_cold | 2.56 |
| vlv | <= 1.32 V | 1.268 V | ss_fast_passives_cold temp=-40 vdd=1.95 | 0.0516 |
| wake | <= 2 us | 1.024 us | ff_slow_passives_hot | 0.976 |
| byp_change | <= 2 us | 1.554 us | ff_slow_passives_hot | 0.446 |
| byp_overshoot | <= 1 dB | 0.45 dB | ff_hot_low | 0.55 |
| vce_pd | <= 1.5 V | 1.376 V | ff_slow_passives_hot temp=-40 vdd=1.95 | 0.124 |
| mirror | 0.9 to 1.1 | 0.94 | ss_fast_passives_hot | 0.04 |
| viref | <= 1.35 V | 1.198 V | ss_fast_passives_cold | 0.152 |
| wake_peak | <= 9 mA | 5.956 mA | ff_hot_low temp=85 vdd=1.95 | 3.04 |
| k_ground | >= 1 | 1.576 | sf_cold lgnd=1e-10 | 0.576 |
| delta_ground | <= 1 | 0.9745 | ff_slow_passives_hot lgnd=5e-11 | 0.0255 |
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
| skew_idd_mismatch | <= 9 mA | 3.335 mA | fs_hot sample 1 | 5.67 |
| skew_vce_mismatch | <= 1.5 V | 1.37 V | fs_cold sample 1 | 0.13 |

byp_s11 has its least margin at ss_fast_passives_hot, 0.16 dB, and byp_s21 0.8 dB there; delta and delta_ground have 0.026 at ff_slow_passives_hot.

## Earlier runs

The run of commit a6e1c2b (2026-12-25, 02:31 to 04:01 UTC, 5397 s) passed 20 of 42 items. The rest gave no value at one or more corners, because the rf bench lost its bypass operating point at ss_fast_passives_hot (nominal, sample 1 and both ground returns) and the idd bench lost its transient within 320 ns of a pd edge in 7 of 50 runs. The second round of the failure note "Operating point lost to NaN in the HBT self-heating" has the cause and the fix that commit 693356b carries.

The run before that of 6cebef5 (2026-12-24 19:34 UTC, commit 2a0bc47) lost three sets of runs, each fixed here:

- Four of the 24 mismatch runs at the skews lost their operating point. The cause was KLU's gmin stepping after NaN in the npn13G2 self-heating node; the benches now take the default solver (failure note "Operating point lost to NaN in the HBT self-heating").
- The mode bench at ff_slow_passives_hot found the first bypass state still moving by 0.107 dB in its last 200 ns, against the bench's 0.1 dB, because g1 creeps with a time constant near 0.29 us at that corner. The bypass state is now 1.0 us long instead of 0.8 us.
- The model bench's two-tone run at ss_fast_passives_hot stopped with "incomplete or empty netlist". The deck of 2a0bc47, rerun on its own at that corner, lost the operating point of both levels under KLU with the pivot threshold of 0.01, and ngspice -b closes with that note whenever the last analysis of a .control section has failed. Under the default solver, and in this run, it ran to the end, and model_s21 has a value there. A failed ngspice run now names the first line that voided it, since the exit status alone left only that closing note to go by.
