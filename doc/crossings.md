# Corner crossings

The locked corners leave out some crossings of the specification's ranges. We run them once by hand with `make crossings`, which signs off crossings/caelum_lna.toml. That configuration takes every bench and row of signoff/caelum_lna.toml and adds the four corners below. Rows bounded at tt alone (idd, rsopt, nf_stretch) and the mismatch rows are not run there. The target runs the spec group only, since the planted faults belong to the sign-off.

| Corner | Process | Passives (res, cap) | HBT | VCC | Temperature |
|---|---|---|---|---|---|
| ff_hot_low | ff | bcs | bcs | 1.65 V | 85 C |
| ss_fast_passives_cold | ss | bcs | wcs | 1.65 V | -40 C |
| ss_fast_passives_hot | ss | bcs | wcs | 1.65 V | 85 C |
| ff_slow_passives_hot | ff | wcs | bcs | 1.95 V | 85 C |

## Result

All figures are from the extracted core, in the `make crossings` run of 2026-12-24 09:01 UTC (spec/values.csv of build/signoff/caelum_lna_crossings, written 09:09 UTC). Every row that runs at these corners is met at each of them, and at the four locked corners of the same run. The table gives the worst of the four crossings for each row. As in the locked run, the vce, vce_pd, vlv and wake_peak rows run at 1.95 V and at both ends of the temperature range at every corner, and k_ground and delta_ground with 0.05 and 0.1 nH in each ground return.

| Row | Limit | Worst over the crossings | Where | Margin |
|---|---|---|---|---|
| main_all | >= 10 dB | 13.80 dB | ss_fast_passives_hot | 3.8 dB |
| s21 | >= 10 dB | 13.97 dB | ss_fast_passives_hot | 3.97 dB |
| nf | <= 3.8 dB | 2.05 dB | ss_fast_passives_hot | 1.75 dB |
| s11 | <= -8 dB | -15.31 dB | ss_fast_passives_hot | 7.31 dB |
| k | >= 1 | 19.4 | ss_fast_passives_cold | 18.4 |
| delta | <= 1 | 0.977 | ff_slow_passives_hot | 0.023 |
| ripple_sideband | <= -50 dBc | -65.3 dBc | ss_fast_passives_cold | 15.3 dB |
| vce | <= 1.5 V | 1.384 V | ff_hot_low, -40 C | 0.116 V |
| vce_pd | <= 1.5 V | 1.376 V | ff_slow_passives_hot, -40 C | 0.124 V |
| vlv | <= 1.32 V | 1.044 V | ff_hot_low, 85 C | 0.276 V |
| wake_peak | <= 9 mA | 8.31 mA | ff_hot_low, 85 C | 0.69 mA |
| bias_loop | >= 45 deg | 87.2 deg | ff_hot_low | 42.2 deg |
| noise_fit | <= 0.3 dB | 0.033 dB | ss_fast_passives_hot | 0.267 dB |
| ipd | <= 10 uA | 4.64 uA | ss_fast_passives_cold | 5.36 uA |
| wake | <= 2 us | 1.35 us | ff_slow_passives_hot | 0.65 us |
| mirror | 0.9 to 1.1 | 0.935 | ss_fast_passives_hot | 0.035 |
| viref | <= 1.35 V | 1.198 V | ss_fast_passives_cold | 0.152 V |
| k_ground | >= 1 | 1.30 | ss_fast_passives_cold, 0.1 nH | 0.30 |
| delta_ground | <= 1 | 0.977 | ff_slow_passives_hot, 0.05 nH | 0.023 |

An earlier run of the same target at 08:35 UTC, before the reference emitter resistor went from 30 to 44 ohm, put the mirror ratio at 0.909 at ss_fast_passives_cold, 0.009 inside its row. That thin margin is why the resistor now also centres the ratio against the start-up clamp's share of iref. ff_hot_low at 1.95 V is the same case as ff_cold at 85 C, where the wake-up peak of 8.31 mA is also the worst of the locked run.
