# The output tank takes the bypass power

Seen at tt in the rf bench on the extracted core, while Lc and Cout were retuned with the open path in place to centre the high-gain S22 on 5.8 GHz.

## Cause

With the stack off, the output match still transforms the tank's resistance (Rq, the collector damper and the loss of Lc) to about 50 ohm at rf_out, so the tank branch is a matched load across the bypass path's output and takes a third of the through power. The better the high-gain S22, the worse the bypass S21. Copies of the extracted sign-off deck gave, with 60 um series switches:

| Lc, Cout | High-gain worst S22, 5.7 to 5.9 GHz | Bypass S21 at 5.8 GHz |
|---|---|---|
| 2.2 nH, 13 um (as landed) | -10.7 dB | -5.3 dB |
| 1.85 nH, 14 um (centred) | -25.6 dB | -6.7 dB |

The same deck with ideal series switches reached only -3.8 dB with the centred match.

## Fix

A collector shunt (S6, 200 um sg13_lv) in bypass_switch grounds the collector through a cap_cmim when the path is closed, so rf_out sees Cout and that capacitor, a reactance which the path's match absorbs. The collector sits at vcc, so S6 switches the far side of the capacitor, whose channel is held at 0 V by 100 kohm. With 2.4 pF the bypass S22 at ss_hot was -10.0 dB. 0.9 pF leaves a branch that balances the inductive one at rf_in and gave -11.8 dB. Lc went to 1.5 nH and Cout to 14 um with S6's off capacitance in the tank. In `signoff sim` runs of the rf bench on 2026-12-24 after the change, bypass S21 is -3.2 to -4.8 dB over the locked corners, and the high-gain worst S22 is -12.5 to -19.0 dB.
