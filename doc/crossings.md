# Corner crossings

The locked corners leave out some crossings of the specification's ranges. We run them once by hand with `make crossings`, which signs off crossings/caelum_lna.toml. That configuration takes every bench and row of signoff/caelum_lna.toml and adds the four corners below. Rows bounded at tt alone (idd, rsopt, nf_stretch) are not run there.

| Corner | Process | Passives (res, cap) | HBT | VCC | Temperature |
|---|---|---|---|---|---|
| ff_hot_low | ff | bcs | bcs | 1.65 V | 85 C |
| ss_fast_passives_cold | ss | bcs | wcs | 1.65 V | -40 C |
| ss_fast_passives_hot | ss | bcs | wcs | 1.65 V | 85 C |
| ff_slow_passives_hot | ff | wcs | bcs | 1.95 V | 85 C |

## Result

All figures are from the schematic, in the `make crossings` run of 2026-12-24 05:35 UTC. Every row that runs at these corners is met at each of them. The table gives the worst of the four crossings for each row. As in the locked run, the vce, vce_pd and vlv rows run at 1.95 V and at both ends of the temperature range at every corner.

| Row | Limit | Worst over the crossings | Where |
|---|---|---|---|
| main_all | >= 10 dB | 15.77 dB | ss_fast_passives_hot |
| s21 | >= 10 dB | 15.82 dB | ss_fast_passives_hot |
| nf | <= 3.8 dB | 1.90 dB | ss_fast_passives_hot |
| s11 | <= -8 dB | -15.47 dB | ss_fast_passives_hot |
| k | >= 1 | 7.5 | ss_fast_passives_cold |
| delta | <= 1 | 0.977 | ff_slow_passives_hot |
| ripple_sideband | <= -50 dBc | -65.4 dBc | ss_fast_passives_cold |
| vce | <= 1.5 V | 1.346 V | ss_fast_passives_cold, -40 C |
| vce_pd | <= 1.5 V | 1.155 V | ss_fast_passives_cold, -40 C |
| vlv | <= 1.32 V | 1.010 V | ff_hot_low, 85 C |
| bias_loop | >= 45 deg | 84.3 deg | ff_hot_low |
| noise_fit | <= 0.3 dB | 0.034 dB | ss_fast_passives_hot |
| ipd | <= 10 uA | 4.68 uA | ss_fast_passives_cold |
| wake | <= 2 us | 0.99 us | ff_slow_passives_hot |
| mirror | 0.9 to 1.1 | 0.937 | ss_fast_passives_cold |
| viref | <= 1.35 V | 1.217 V | ss_fast_passives_cold |

The model_s21 row fails here as it does in the locked run, because the model is not built yet. Mismatch samples ran at tt only, as in the locked run.
