# Operating point lost to a node held by nothing

Seen in the vce bench at fs, 85 C and 1.95 V (the high-gain operating point of its first transient), in the rf bench at fs, 0 C, 1.7 V with mismatch seed 4 (design review, case 18), and at every locked corner in the rf bench's bypass run once mode_control was added. ngspice printed "The temperature limiting function received NaN" from the Q1 array's self-heating, then singular-matrix warnings on unrelated nodes, and gmin and source stepping both failed.

## Cause

A node joined to the rest of the circuit only through the channels of off transistors. In high gain both NMOS of the ref clamp in pd_switch are off, and the node between them (nclamp) has nothing but the two off channels and their junctions at zero bias. In bypass the NOR in mode_control has its top PMOS off and its lower PMOS at Vgs near 0, so the node between them is held the same way. Such a node gives the solver almost no conductance to work with, and the first Newton steps from the initial guess throw it far enough that the VBIC self-heating of Q1 receives NaN, after which every node is NaN.

The runs that showed it, on copies of the extracted sign-off decks:

| Deck | Change | Result |
|---|---|---|
| vce, fs, 85 C, 1.95 V, high gain | none | NaN, no operating point |
| same | the four dummy HBTs removed | NaN, singular at nclamp |
| same | 1 Tohm from nclamp to ground alone | converges |
| same | `.option rshunt=1e12` | converges |
| rf, tt, bypass | 1 Tohm at mid of the stack alone | NaN |
| same | 1 Tohm at the NOR's stack node alone | converges |
| mode, ff_cold (-40 C, 1.95 V), high gain, KLU | 1 Tohm from every node | NaN |
| same | 100 Gohm from every node, or relative pivot threshold 0.01 | converges |
| idd, tt, mismatch sample 5, KLU | 100 Gohm or 10 Gohm from every node | NaN |
| same | relative pivot threshold 0.01 alone | NaN |
| same | 100 Gohm and relative pivot threshold 0.01 | converges |
| same | without KLU, or with a nodeset on the stack's nodes | converges |

## Fix

benches/board.spice, which every deck and every command bench includes, sets `.option rshunt=1e11 pivrel=0.01`: 100 Gohm from every node to ground, and a relative pivot threshold ten times the default, so that the factorisation no longer takes the near-empty rows as pivots. The leak stands for the junction leakage that holds such nodes in silicon, leaks 20 pA a node at 1.95 V, and moves the stack current at tt by 0.03 % (10 Gohm moved it by 0.4 %). Neither change alone cured every case above. The circuit is unchanged, since nclamp lies in the drawn core and the NOR's stack node is ordinary CMOS. `make crossings` now runs sf and fs at both temperature ends and 1.95 V, in both modes and with mismatch (Corner crossings, Result).

The leak stays. The pivot threshold went later, with KLU: every case in the table that the leak alone did not cure ran under KLU, and KLU turned out to be what lost them (failure note "Operating point lost to NaN in the HBT self-heating").
