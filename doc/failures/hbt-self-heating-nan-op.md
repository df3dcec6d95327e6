# Operating point lost to NaN in the HBT self-heating

After the node leak of the failure note "Operating point lost to a node held by nothing", operating points were still lost now and then, at corners and samples that followed no pattern: in `make crossings` of commit 2a0bc47, idd at sf_hot sample 1 and fs_cold sample 3 and vce at fs_cold sample 3 and fs_hot sample 3; the model bench's two-tone deck at ss with fast passives and 85 C; and in the design review, 3 of 60 idd runs at corners outside the project's lists, one at tt. Each log shows the same pattern: "The temperature limiting function received NaN", singular-matrix warnings on unrelated nodes, failed gmin and source stepping, and NaN at every node.

## Cause

Two things together.

- The first Newton steps from the zero guess put NaN into the self-heating node of some npn13G2 in every operating point of this circuit. It is a property of the kit's model in ngspice, not of the circuit: a lone npn13G2 with every terminal grounded gives the same message at 27 C and at 85 C, and needs gmin stepping to reach its trivial operating point. With self-heating off (`selft=0`) the message goes. ngspice resets the NaN once in a run, and gmin stepping then recovers in almost every case.
- The transient decks and the two-tone deck took `.option klu` for speed. Under KLU the gmin stepping after that first NaN failed in 15 of the 670 operating points below, and every node ended NaN. Under the default sparse solver it failed in none of the runs below.

The node leak and the relative pivot threshold of the earlier fix each changed which samples failed, which is why they looked like cures on the cases that had been seen.

## Runs

Operating points of the idd deck on the extracted core, each an `op` on a copy of the sign-off deck with its mismatch seed, in high gain, in bypass and in power-down. "Skew set" is sf and fs at -40 and 85 C and 1.95 V, tt at -40 C and 1.65 V, tt at 85 C and 1.95 V, ss_hot, ff_cold and fs at 0 C and 1.7 V, each with seeds 1 to 10, 270 points. "Random set" is 400 points drawn with a fixed seed over MOS tt, ss, ff, sf and fs, passives and HBT typical, bcs or wcs, -40, 0, 27, 60 and 85 C, 1.65, 1.8 and 1.95 V, mismatch seeds 1 to 60 and the three modes.

| Points | Solver and options | Lost |
|---|---|---|
| skew set | KLU, node leak, pivot threshold 0.01 (as landed) | 8, all at 85 C |
| skew set | the same with the default pivot threshold | 6 |
| skew set | the same with gmin 1e-10 | 6 |
| skew set | the same with the thermal nodes held at 0 by nodeset | 4 |
| skew set | the same, gmin stepping first (noopiter) | 8 |
| skew set | KLU, every npn13G2 with `selft=0` | 0 |
| skew set | default solver, node leak, pivot threshold 0.01 | 0 |
| random set | KLU, node leak, pivot threshold 0.01 (as landed) | 7 |
| random set | default solver, node leak, pivot threshold 0.01 | 0 |
| random set | default solver, node leak | 0 |
| random set | default solver, no node leak | 20 |

The transients that `make crossings` had lost behave the same way. The idd transient at fs_cold sample 3 lost its operating point under KLU and ran under the default solver. The two-tone deck at ss with fast passives and 85 C lost the operating point of both levels under KLU in a rerun on a copy of that deck and ran both levels under the default solver. Its log ends in "incomplete or empty netlist", the message that the crossings run stopped with, because ngspice -b closes with that note when the last analysis of a .control section has failed.

## Fix

No deck takes `.option klu` any more (the idd, mode, tran and vce decks and the two-tone deck that benches/iip3.py writes). benches/board.spice keeps the 100 Gohm node leak, which the table shows is still needed, and drops the pivot threshold, which only served KLU. The default solver cost 5 to 10 % in run time on the transient benches at tt (mode 284 s against 256 s, tran 199 s against 187 s, vce 64 s against 60 s, idd 3.1 s against 2.9 s, timed with other runs sharing the machine). A test refuses any bench that selects KLU. `make crossings` runs the MOS skews with mismatch in both modes (Corner crossings, Result). Self-heating stays on, since the stack's own heating is part of the circuit.

## Second round, with the reference clamp

The `make crossings` run of commit a6e1c2b on 2026-12-25, the first with mode_control's own reference clamp and S4 closed in power-down, lost runs again, in two ways.

- Operating points. The bypass operating point of the rf bench at ss with fast passives and 85 C, nominal and sample 1, ended NaN after gmin and source stepping and the built-in transient operating point had all failed. On the rf decks of that run cut to an `op` in high gain and in bypass (152 points), gmin and source stepping lost 4, and on 200 more points drawn with a fixed seed over the MOS, passive and HBT corners, -40 to 85 C, 1.65 to 1.95 V, mismatch seeds 1 to 60 and the three modes, they lost 1. With `.option noopiter` alone they lost 1 of the 152. With `optran 0 1 1 100n 10u 10u` (no direct iteration, then gmin and source stepping, then a transient of 10 us that ramps the supplies from zero, as at power-up) none of the 352 was lost, and every point that both solved matched to the last printed digit.
- Transients. The idd bench lost its transient in 7 of its 50 runs (tt samples 6 and 8, sf_hot nominal and samples 1 and 3, ff_hot_low sample 2, fs_cold sample 2), each with "Timestep too small" in a Q1 instance 100 to 320 ns after a pd edge, as the stack turned off or woke. The deck of tt sample 6 ran through with the circuit of commit 28637b7 and with a6e1c2b's S4 drive held low in power-down, so the 5 pF that S4 now puts on the base as the stack turns off is what the step control met. The bench took steps of up to 20 ns. Rerun on copies of all 50 decks, 10 ns steps lost 2 other runs and 2 ns steps lost none. The vce bench, which crosses the same edges at 2 ns, lost none of its 53 runs.

Every deck and deck writer now starts with that `optran` line, which a test checks, and the idd bench steps at 2 ns at most. The runs above were copies of the crossing run's decks with these two changes made by hand; the next `make crossings` runs them as landed.

