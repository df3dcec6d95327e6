# k below 1 with a package ground return

Seen at tt in the rf bench on the schematic, once the ground port was renamed vss and the benches put 0.05 or 0.1 nH between it and the board (design review, case 12).

## Cause

Two mechanisms. The 1 nH vcc bond wire and the 12 pF on vcc resonate near 1.5 GHz with nothing to damp them, which put k at 0.13 with 0.1 nH of return. Once a series RC damped that resonance, k still fell below 1 above about 22 GHz (k_min_40 -0.48 with 0.1 nH): the return inductance sits in series with the Q2 base bypass, and a common-base stage with an inductive base and a capacitive emitter node is a Colpitts oscillator. Runs that tied each ground group of the core to the board on its own showed that the Q2 bypass was the one that mattered. A damper at Q2's emitter node, tried first, did not help.

## Fix

- A 10 ohm rppd and 10 pF cap_cmim across vcc (the supply snubber) damps the bond-wire resonance.
- A 100 ohm and 100 fF damper from the Q2 collector to vss loads the collector above 20 GHz. Rq across Lc was raised from 540 ohm to 1 kohm to hold the tank resistance at 5.8 GHz, and Lc and Cout were retuned.
- Le returns through a pin of its own (vss_in), so that the supply and tank currents no longer flow in the emitter's return. The worst in-band S11 with 0.1 nH of return went from -11.2 to -19.6 dB at tt.

With 0.1 nH in each return, k is 2.4 up to 20 GHz and 1.18 up to 40 GHz at tt on the schematic. At ff_cold, k up to 40 GHz is 0.89 with 0.1 nH, which no row bounds and which the datasheet states.
