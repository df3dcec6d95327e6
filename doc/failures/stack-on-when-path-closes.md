# Stack still on when the bypass path closes

Seen at ss_hot in the mode bench of the clean-clone sign-off run of commit 02fecb7 (design review, case 43): when the first series gate rose through 0.3 V on entering bypass, the stack still carried 10.1 % of its settled high-gain current, and 12 % as the path closed. It was 0.9 % at ss_cold, 0.4 % at tt and 0 at ff_cold. The path then closed on an amplifier that still had gain, the loop that case 21 of the design review warns of; S6 muted its output, so no burst was seen.

## Cause

The path closed a fixed 300 ns after byp rose, and the stack lost its bias only when the core's ref clamp, two 2 um sg13_hv NMOS in series, had pulled ref down. At ss, 85 C and 1.65 V that clamp cannot sink the 100 uA of iref: in a copy of the ss_hot mode deck ref stayed near 0.85 to 1.0 V after pd_int rose, and the stack's current still stood at 10 % of its settled value 0.39 us after byp rose. Both times move with the corner, in opposite directions at ss_hot.

## Fix

mode_control grounds ref itself on entering bypass, through three 20 um sg13_hv NMOS in series gated by the stack-off signal delayed by about 200 ns, the path request and the path not yet closed. The closing delay now starts when ref has fallen below the threshold of an NMOS that reads it, so the path waits on the stack's own state rather than on a time from byp. The stack's share when the first series gate rises through 0.3 V is the own row byp_order, at most 5 %. In `signoff sim ... mode` runs on the circuit of commit a6e1c2b it was 0.072 % at ss_hot and 0.0066 % at ff with wcs passives, -40 C and 1.95 V, with the path closing 0.61 and 0.49 us after byp rose.
