# Operating point lost once the iref pin took its source alone

With riref (100 kohm from vdd_board to the iref pin) taken off the board, the `make signoff` run of 2026-12-25 22:09 UTC lost the ripple bench at ss_cold and at one other corner. The log of the split deck ripple_vb2.cir at ss_cold shows dynamic gmin, true gmin and source stepping all failing, then "Transient op started", which voids a run here.

## Cause

riref gave the solver a path for iref while the mirror was off. Without it, the deck's ideal 100 uA source drives a node whose only other paths are the reference HBTs and the clamps, which conduct only once the rest of the stack is solved, so the stepped source had nowhere to go. A copy of that deck with riref put back, or with a diode from the pin to vdd_board, ran with no failed stepping.

## Fix

benches/board.spice models the SoC's source as the PMOS output that it is, with its drain junction to its supply (dsource, is = 1e-15) beside the 0 V ammeter at the pin. It keeps the pin within a diode drop of vdd_board, and it is reverse biased by 0.45 V or more in every mode, so it draws a few pA. With it the ripple bench ran at all four locked corners with no transient operating point. On the ss_cold deck its figures at the plus and minus splits, which the deck without the junction had reached by gmin stepping, matched to six digits, and at the zero split, which that deck reached only through the transient operating point, they differed in the fourth.
