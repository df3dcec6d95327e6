# caelum-lna design notes

The amplifier is a cascode of two npn13G2 arrays with inductive degeneration. Q1 has 59 emitters (five Nx=10 instances and one Nx=9) at 50 uA each, the bias that the noise-parameter sizing chose (doc/noise_sizing.md). Q2 has 20 emitters at 150 uA each, so that its collector capacitance loads the tank little. A beta-helper mirror with two single-emitter reference instances sets Q1 at iref/2 per emitter, so the stack takes 29.5 iref, about 3 mA.

All figures in these notes are from the schematic, in the `signoff run` of signoff/caelum_lna.toml at 2026-12-24 05:33 UTC, unless a line names another run.

## Sizes

| Part | Value | Reason |
|---|---|---|
| Cin | 5 pF cap_cmim | DC block, 5.5 ohm of reactance at 5.8 GHz |
| Lb | 2.1 nH, Q = 10 | cancels the input reactance with Le and Cin in place |
| Le | 0.25 nH, Q = 10 | puts the input resistance at 50 ohm |
| Lc | 2.9 nH, Q = 10 | resonates the collector with Cout |
| Rq | 540 ohm rppd across Lc | lowers the tank resistance from about 1.1 kohm, for linearity, bandwidth and a flatter tank phase |
| Cout | 234 fF cap_cmim | steps the tank resistance to 50 ohm |
| Rf, Rref | 5 kohm, 148 kohm rppd | Rref = M Rf, so both bases drop Ib Rf |
| Rre | 27 ohm rppd | M times the 0.91 ohm that the Le model keeps at DC |
| Cf, Cm | 10 pF, 1 pF cap_cmim | helper-source filter, and the mirror loop's dominant pole (Rref Cm = 148 ns) |
| Helper drain filter | 20 kohm, 6 pF | corner near 1.3 MHz |
| Helper bleed | 100 kohm rppd | keeps the helper on at small base currents and pulls hs back after a wake-up overshoot |
| Helper well | isolbox, 14 um by 10 um | isolated p-well on hs for the helper and the start-up clamp, with its n-type box on the helper drain |
| Cascode divider | 2.65 kohm over 35 kohm, then 5.6 kohm and 5.6 pF to vb2 | vb2 near 0.93 vcc_sw, 45 ns, a third of Rref Cm |
| vb2 hold | 140 kohm over 260 kohm from vcc | vb2 near 0.65 vcc in power-down |
| pd buffer | two sg13_hv inverters | squares up a slow pd edge |

The vb2 filter corner is 3.5 MHz and the Cf node's is above 2 MHz, both over the 2 MHz that the plan budgeted. The vb2 filter must lead the mirror at wake-up, and the mirror loop must settle within the wake-up budget. The ripple row keeps 18 dB of margin at the worst locked corner with them, so we accepted the budget miss.

## Bias at each corner

From the idd bench. The stack current is the DC current in Lc.

| Corner | Supply current | Stack | Q1 Vbe | Q1 Vce | Q2 Vce | vb2 | iref pin |
|---|---|---|---|---|---|---|---|
| tt | 3.18 mA | 3.06 mA | 0.772 V | 0.764 V | 1.001 V | 1.569 V | 1.040 V |
| ss_cold | 3.03 mA | 2.93 mA | 0.845 V | 0.563 V | 1.054 V | 1.435 V | 1.217 V |
| ss_hot | 3.11 mA | 2.99 mA | 0.719 V | 0.612 V | 1.003 V | 1.372 V | 1.049 V |
| ff_cold | 3.22 mA | 3.08 mA | 0.834 V | 0.872 V | 1.042 V | 1.733 V | 1.086 V |

Q1 keeps 0.563 V at 1.65 V and -40 C, above the 0.5 V that the design rules ask.

## Budgets at typical

| Quantity | Budget | Measured at tt | |
|---|---|---|---|
| S21 at 5.8 GHz | 13 dB | 18.2 dB | met |
| Noise figure | 2.2 dB | 1.35 dB | met |
| S11, 5.7 to 5.9 GHz | -12 dB | -30.8 dB | met |
| Supply current | 6.5 mA | 3.18 mA | met |
| Rollett k, 0.1 to 20 GHz | 1.2 | 9.8 | met |
| Mirror loop phase margin | 60 deg | 89.3 deg | met |
| Supply sideband | -56 dBc (half of the limit) | -68.2 dBc | met |
| Wake-up | 2 us | 0.81 us | met |
| Power-down current | 10 uA | 4.55 uA | met |
| Re(Zsopt) of Q1 | 47.5 to 52.5 ohm | 48.5 ohm | met |
| RC filter corners | 2 MHz or lower at bcs | 3.5 MHz (vb2), above 2 MHz (Cf node) | missed, see Sizes |

The supply current is half of its budget because the corrected sizing needs 59 emitters, not the 90 to 130 that the plan expected.

## Power-down and wake-up

pd passes through two sg13_hv inverters first, so every gate and RC below sees a sharp edge. pd high opens the head switch at once, opens both legs of the cascode divider, and grounds vcc_sw through an sg13_hv NMOS, so the helper drain falls through its filter resistor. A series pair of sg13_hv NMOS, gated by pd and by a 200 ns delayed copy of it, grounds ref after that. In power-down every helper terminal is at 0 V, the hold divider keeps vb2 near 0.65 vcc, and the supply draws 4.6 uA at tt.

pd low releases the ref clamp at once and turns the head switch on through a 20 ns gate RC. vb2 settles with 45 ns. hs and Cf charge through the helper and through the start-up diode from ref, so ref stays within about 0.75 V of hs, and the mirror loop settles with Rref Cm. The tran bench measures the gain within 0.5 dB of its final value 0.63 to 1.01 us after pd falls over the locked corners.

The stack overshoots at wake-up, because Cf charges faster than the loop settles. The vce bench prints the peak supply current after pd falls as wake_peak_ma: 7 to 8 mA at ss, 11 to 13 mA at tt and 17 to 21 mA at ff_cold, for about 0.1 us. No row bounds it, and every HBT stays at 1.32 V or less through it.

The SoC must keep iref flowing from before pd falls until at least 1 us after pd rises, and the supply must ramp up over 10 us or more with pd high. The vce bench steps iref in that order, and finds at most 1.32 V on any HBT and 1.01 V on any sg13_lv terminal pair with vcc at 1.95 V, over both modes and both edges. A supply ramp of 10 us with pd high, run once by hand at ss transistors with bcs passives and -40 C, put 1.36 V on Q2; a 1 us pd edge, run once by hand at three corners, put at most 1.35 V on any HBT.

## Emitter wiring

Le is only 0.25 nH, so the metal from the Q1 emitters to the emit pin matters. The drawn core must keep that run under 30 um, which at about 1 pH per um adds up to 30 pH, 12 % of Le. In an .sp run of the schematic at tt with Le raised to 0.28 nH in a copy of input_match, the input resistance rose from 52 to 55 ohm and the worst S11 from 5.7 to 5.9 GHz went from -31.5 to -24.3 dB. The extracted core carries no inductance, so this estimate stands until the layout is drawn, and Le can be cut by the amount that the layout adds.
