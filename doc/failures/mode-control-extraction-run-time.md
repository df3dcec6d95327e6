# Extracted mode_control doubles the IP's transient run time

Seen on 2026-12-25 with `signoff sim` of the IP's mode bench at tt on two scratch copies of signoff/caelum_lna.toml, one taking mode_control's extraction and one its schematic, the other cells as in the IP: 18 min 39 s against 8 min 46 s, on a machine shared with other runs. The tran, vce and idd benches run the same circuit through long transients, so the IP's sign-off would grow alike, and CI is near its 30 minutes already.

## Cause

The extraction has 158 rppd segments of 39 um where the schematic has 8 resistors, since the cell's 9.1 mm of 0.5 um rppd is drawn as series segments. ngspice makes each segment an r3_cmc instance with nodes of its own. The mode deck cut to 0.1 us ran the same 5,824 timepoints and 18,600 iterations either way, but the circuit grew from 1,259 to 2,401 equations and the matrix load time from 9.1 to 14.0 s. The 2,000 coupling capacitors that the extraction also holds are not the cause: grounding every one under 1 fF saved 14 % of the run.

## Attempts

| Attempt | Resistor instances | Mode bench at tt, extracted against schematic |
|---|---|---|
| As drawn | 158 | 2.1 times |
| Dividers in rhigh (4 and 8 segments), delays in rppd run across the cell in segments of up to 146 um | 30 | 1.24 times, and byp_change, byp_overshoot and byp_order met at tt, ss_hot and ff_cold |

The second drawing (branch i15-rhigh, commit b09cc0e) is not taken. The plan uses no rhigh, because its model misbehaves in ngspice. Reading the kit's rhigh card shows the width offset in both its subcircuit (weff = w - 0.04 um) and its model (xw = -0.04), a spread of 25 % over corners and -2,300 ppm/K, which would also move the dividers' supply current in bypass and in power-down. The drive bench ran the rhigh drawing at its three corners without fault, which does not lift the plan's rule.

## Open

mode_control stays a schematic in the IP's configuration. The next drawing keeps rppd throughout and runs the dividers across the cell in long segments too, about 66 segments in all, or cuts the dividers' resistance within the byp_idd budget.
