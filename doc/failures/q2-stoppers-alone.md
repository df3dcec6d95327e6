# Q2 base stoppers alone made k worse

Seen at tt in the rf bench on the schematic, with 0.1 nH put in series with the Q2 bases in a copy of cascode_stage (design review, case 13).

## Cause

The first fix gave each Q2 instance a series rppd in its base and left the vb2 bypass at the far end of the route. With 100 ohm stoppers and no route inductance, k fell from 7.98 to 0.97 near 13 GHz, S12 rose from below -50 dB to -30 dB and the worst in-band S11 went from -31 to -11 dB. With the 0.1 nH route, k stayed below 1 (0.6 to 0.77) for every stopper from 16 to 100 ohm. Inductance in the base of a common-base stage shows at its emitter as a negative resistance of about w^2 L / wT, and a series resistance there only adds w R / wT of inductive reactance, so it can't cancel it. The stopper also lifts the base off AC ground, which spoils the cascode's reverse isolation.

## Fix

Each Q2 base now has its own 2 pF cap_cmim bypass, fed from vb2 through a 25 ohm stopper, so the route's inductance sits behind the local bypass and the stopper damps the two. With 0.1 nH in the route, k is 9.2 from 0.1 to 20 GHz and 6.8 up to 40 GHz at tt. The cascode bias keeps 1.6 pF at vb2, so the vb2 filter still has 5.6 pF in all.
