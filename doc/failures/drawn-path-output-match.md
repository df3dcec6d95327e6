# Output match detuned by the drawn bypass path

Seen in the first `signoff sim signoff/caelum_lna.toml rf` runs with the extracted bypass_switch and mode_control beside the core, on 2026-12-25: the worst bypass S22 at ss_hot was -8.99 dB against the byp_s22 row's -10 dB, and the high-gain S22 at tt went from -18.8 to -14.1 dB.

## Cause

The drawn path puts its DC block's bottom plate (61 fF) and its wiring on rf_out, where the schematic path had 5 fF. In bypass that capacitance adds to the output branch (Cout in series with the collector shunt's block Cx), which was already the capacitive half of the path's match, so S22 in bypass moved away from the centre. In high gain the same capacitance detunes the L match of Lc and Cout.

## Runs

`signoff sim signoff/caelum_lna.toml rf` at single corners on copies of the working tree, with only Cx and Lc changed.

| Cx | Lc | Corner | byp_s22 | byp_s11 | byp_s21 | s22 |
|---|---|---|---|---|---|---|
| 0.9 pF | 1.5 nH | ss_hot | -8.99 dB | -14.03 dB | -5.22 dB | -15.12 dB |
| 0.7 pF | 1.5 nH | ss_hot | -9.67 dB | -13.71 dB | -5.22 dB | -15.64 dB |
| 0.5 pF | 1.5 nH | ss_hot | -11.08 dB | -13.21 dB | -5.27 dB | -16.54 dB |
| 0.4 pF | 1.5 nH | ss_hot | -12.50 dB | -12.86 dB | -5.37 dB | -17.30 dB |
| 0.35 pF | 1.5 nH | ss_hot | -13.57 dB | -12.66 dB | -5.47 dB | -17.80 dB |
| 1.2 pF | 1.5 nH | ss_hot | -8.45 dB | -14.33 dB | -5.25 dB | -14.66 dB |
| 0.4 pF | 1.5 nH | ff_cold | -19.41 dB | -13.45 dB | -4.02 dB | -8.64 dB |
| 0.4 pF | 1.55 nH | ff_cold | -18.98 dB | -13.52 dB | | -10.07 dB |
| 0.4 pF | 1.6 nH | ff_cold | -18.57 dB | -13.59 dB | | -11.56 dB |
| 0.4 pF | 1.6 nH | ss_hot | -11.99 dB | -12.94 dB | -5.30 dB | -12.40 dB |
| 0.4 pF | 1.6 nH | tt | -15.21 dB | -13.52 dB | -4.34 dB | -14.94 dB |

A smaller Cx takes capacitance out of the output branch and re-centres the bypass S22, at some cost in bypass S21, since the collector is grounded less firmly. It also raises the tank's resonance, so at ff_cold, where the high-gain S22 dip sat at 6.2 GHz, S22 missed at 5.7 GHz until Lc went up.

## Fix

Cx is 0.4 pF (16 um square) and Lc 1.6 nH.

## Second round: the path redrawn and the stack shunts drawn

With the path's blocks moved between its switches and stack_shunts taken from its extraction, the first `signoff sim signoff/caelum_lna.toml rf --corner tt` on 2026-12-25 (Lb 1.75 nH, Lc 1.6 nH, Cx 20 um) gave a high-gain S22 of -8.87 dB against the s22 row's -10 dB, with its dip at 5.39 GHz. The drawn collector shunt puts about 60 fF more on the collector than its schematic, and the drawn base shunt about 80 fF more on the base: the extraction carries 37 fF of the 5 pF block's bottom plate and 34 fF from S4's finger metal to vss_rf on b4, which sits on the base through the block. The base's extra capacitance holds the input's real part near 30 ohm, so that Le from 0.24 to 0.45 nH moved it by less than 3 ohm, and the high-gain S11 dip reaches only about -12 dB.

The retune ran the same bench at single corners on the working tree. Lb, Lc and Cx were swept over 1.6 to 1.72 nH, 1.38 to 1.46 nH and 18 to 23 um. Lc 1.44 nH balances the high-gain S22 between ss_hot (-13.2 dB) and ff_cold (-12.3 dB), Cx at 18 um balances the bypass S11 and S22 at ss_hot (-12.9 and -11.7 dB), and Lb 1.72 nH centres the S11 dip. Le stays at 0.24 nH.
