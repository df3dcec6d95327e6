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

## Fix

benches/board.spice, which every deck and every command bench includes, sets `.option rshunt=1e11`: 100 Gohm from every node to ground. It stands for the junction leakage that holds such nodes in silicon and leaks 20 pA a node at 1.95 V. 1 Tohm, tried first, was enough for the runs above but not for the mode bench at ff_cold (-40 C, 1.95 V), whose KLU solve still lost the high-gain operating point. 10 Gohm solved it too, but moved the stack current at tt by 0.4 % (3.2555 to 3.2675 mA in the idd bench). 100 Gohm solves it and moves the stack current by 0.03 %. The circuit is unchanged, since nclamp lies in the drawn core and the NOR's stack node is ordinary CMOS. `make crossings` now runs sf and fs at both temperature ends and 1.95 V, in both modes and with mismatch (Corner crossings, Result).
