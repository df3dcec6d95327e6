# caelum-lna design notes

The amplifier is a cascode of two npn13G2 arrays with inductive degeneration. Q1 has 60 emitters (six Nx=10 instances) at 50 uA each, the bias that the noise-parameter sizing chose (doc/noise_sizing.md), rounded up from 59 to whole instances. Q2 has 20 emitters at 150 uA each, so that its collector capacitance loads the tank little. A beta-helper mirror with two single-emitter reference instances sets Q1 at iref/2 per emitter, so the stack takes 30 iref, about 3 mA.

The core (lna_core) is drawn by layout/lna_core.tcl and every row of signoff/caelum_lna.toml runs on its capacitance-only extraction, with the inductors and their DC blocks as lumped models outside it. Unless a line names another run, the figures below are from the extracted core, in the `signoff run` of signoff/caelum_lna.toml that `.ci/run` made in a clean clone of commit ace16b7 on 2026-12-24 at 09:25 UTC, the run of the README's results table.

## Sizes

| Part | Value | Reason |
|---|---|---|
| Cin | 5 pF cap_cmim | DC block, 5.5 ohm of reactance at 5.8 GHz |
| Lb | 1.75 nH, Q = 10 | cancels the input reactance, with 60 pH of base wiring in series and the open bypass path and S4 in place |
| Le | 0.24 nH, Q = 10 | puts the input resistance at 50 ohm, with 32 pH of emitter wiring in series |
| Lc | 1.5 nH, Q = 10 | resonates the collector with Cout, the collector damper and the off collector shunt S6, with the S22 dip on 5.8 GHz |
| Rq | 1 kohm rppd across Lc | with the damper, lowers the tank resistance from about 1.1 kohm, for linearity, bandwidth and a flatter tank phase |
| Cout | 14 um by 14 um cap_cmim | steps the tank resistance to 50 ohm |
| Q2 stoppers | 25 ohm rppd, one a Q2 instance | damp the vb2 route against the local bypass |
| Q2 bypasses | 2 pF cap_cmim at each Q2 base | keep the Q2 bases grounded whatever the route's inductance |
| Collector damper | 100 ohm and 100 fF to vss | loads the collector above 20 GHz, where the package's ground return would make it negative |
| Rf, Rref | 5 kohm, 150 kohm rppd | Rref = M Rf, so both bases drop Ib Rf |
| Rre | 44 ohm rppd | M times the 1.0 ohm that Le's model and its wiring kept at DC when it was sized (0.92 ohm since Le went to 0.24 nH, which moves the stack current by about 1 %), and 14 ohm more, which centres the mirror ratio against the start-up clamp's share of iref |
| Cf, Cm | 5 pF, 2 pF cap_cmim | helper-source filter, and the mirror loop's dominant pole (Rref Cm = 300 ns) |
| Start-up clamp | sg13_lv NMOS 10/1 um, diode from ref to hs | holds ref within about 0.5 V of hs at wake-up |
| Helper drain filter | 20 kohm, 6 pF | corner near 1.3 MHz |
| Helper bleed | 100 kohm rppd | keeps the helper on at small base currents and pulls hs back after a wake-up overshoot |
| Cascode divider | 2.65 kohm over 35 kohm, then 5.6 kohm to 5.6 pF (1.6 pF at vb2, 2 pF at each Q2 base) | vb2 near 0.93 vcc_sw, 45 ns, a sixth of Rref Cm |
| vb2 hold | 140 kohm over 260 kohm from vcc | vb2 near 0.65 vcc in power-down |
| Decoupling | 10 pF on vcc, 2 pF on vcc_sw | |
| Supply snubber | 10 ohm and 10 pF across vcc | damps the bond wire's resonance with the decoupling |
| pd buffer | two sg13_hv inverters | squares up a slow pd edge |

The vb2 filter corner is 3.5 MHz and the Cf node's is above 2 MHz, both over the 2 MHz that the plan budgeted, because vb2 must lead the mirror at wake-up and the mirror must settle within the wake-up budget. The ripple row keeps more than 17 dB of margin at every locked corner with them.

## Bias at each corner

From the idd bench on the extracted core in the `.ci/run` sign-off of commit 0482b74 (`signoff run` 2026-12-26 00:16 UTC), with iref alone into the pin. The stack current is the DC current in Lc.

| Corner | Supply current | Stack | Q1 Vbe | Q1 Vce | Q2 Vce | vb2 | iref pin | Mirror ratio |
|---|---|---|---|---|---|---|---|---|
| tt | 3.02 mA | 2.94 mA | 0.770 V | 0.769 V | 1.012 V | 1.573 V | 1.022 V | 0.980 |
| ss_cold | 2.95 mA | 2.89 mA | 0.844 V | 0.567 V | 1.065 V | 1.439 V | 1.196 V | 0.962 |
| ss_hot | 2.92 mA | 2.85 mA | 0.717 V | 0.623 V | 1.009 V | 1.380 V | 1.020 V | 0.949 |
| ff_cold | 3.09 mA | 3.00 mA | 0.833 V | 0.875 V | 1.056 V | 1.735 V | 1.073 V | 1.000 |

Q1 keeps 0.567 V at 1.65 V and -40 C, above the 0.5 V that the design rules ask. The start-up clamp takes a quarter of the helper's current in operation, 2 to 5 % of iref, and the 14 ohm that Rre carries beyond M times Le's DC resistance centres the mirror ratio against it (doc/crossings.md has the run before that change). Over the ten mismatch samples at tt in the same run the supply current spans 2.83 to 3.37 mA, S21 14.01 to 14.61 dB and the noise figure 1.61 to 1.67 dB. The mirror row runs without mismatch.

## Stability in the package

The benches return vss, vss_in and vss_rf to the board through {lgnd} each, 0 at the locked corners and 0.05 and 0.1 nH in the own rows k_ground and delta_ground. The own row s12_ground holds the high-gain S12 to the s12 row's -35 dB with the same returns. Only those three rows run with ground return.

The output current returns to the board through whichever ground holds the tank's decoupling. With the decoupling, the Q2 base bypasses and the damper on vss, which the mirror and the bias share, S12 with 0.1 nH in each return was -30.4 dB at tt and -29.6 dB at ff_cold. On copies of the extracted rf deck we moved them to vss_rf one group at a time (ff_cold, 0.1 nH): the Q2 base bypasses and the damper alone gave -33.5 dB, adding the decoupling and the snubber -35.3 dB with k at 3.1, and the decoupling and the snubber without the others left k at 0.61 at tt. The core now returns all five on vss_rf. The Q2 base bypasses and the damper reach the core's vss_rf strip over a bus of 45 um of 7.3 um TopMetal2, and caelum_lna holds its 30 pH between the pins q2_return and vss_rf; with 100 pH there instead, k at ff_cold with 0.1 nH fell to 1.75 and S12 stayed at -35.6 dB. `signoff sim` of the rf bench at single corners on 2026-12-25, on the extracted cells of commit f7d52fd, gave s12_ground at -35.3 dB at ff_cold, -35.8 dB at ss_cold, -36.1 dB at tt and -36.9 dB at ss_hot, the least k with 0.1 nH 2.57 at ff_cold, and the s22 row met at every corner; with 0.1 nH the high-gain S22 at tt is -9.4 dB, which no row judges. Three parts of the design serve the stability rows.

- The supply snubber damps the 1.5 GHz resonance of the bond wire with the decoupling. Without it k was 0.38 with 0.1 nH of return.
- Le returns through its own pin, vss_in, so that the supply and tank currents do not flow in the emitter's return. A single return gave -11 dB of in-band S11 with 0.1 nH.
- The collector damper loads the collector above 20 GHz, where the return's inductance in series with the Q2 base bypass makes a Colpitts oscillator of Q2.

| Corner | k, 0.05 nH | k, 0.1 nH | k to 40 GHz, 0.1 nH | S21, 0.1 nH | S11, 0.1 nH |
|---|---|---|---|---|---|
| tt | 2.76 | 1.52 | 1.52 | 14.3 dB | -30.6 dB |
| ss_cold | 2.64 | 1.46 | 1.46 | 14.1 dB | -29.2 dB |
| ss_hot | 3.40 | 1.89 | 1.89 | 12.4 dB | -17.8 dB |
| ff_cold | 2.12 | 1.13 | 1.13 | 16.0 dB | -15.7 dB |

With no return inductance k stays above 18 from 0.1 to 40 GHz at every locked corner. The greatest abs(Delta) is 0.978 at ff_cold, near 0.1 GHz, where S11 and S22 are close to 1. k with 0.1 nH at ff_cold keeps 0.13 of margin, the least of any row here but delta's.

## Power-down and wake-up

pd passes through two sg13_hv inverters first, so every gate and RC below sees a sharp edge. pd high opens the head switch at once, opens both legs of the cascode divider, and grounds vcc_sw through an sg13_hv NMOS, so the helper drain falls through its filter resistor. A series pair of sg13_hv NMOS, gated by pd and by a 200 ns delayed copy of it, grounds ref after that. In power-down every helper terminal is at 0 V, the hold divider keeps vb2 near 0.65 vcc, and the supply draws 5.0 to 7.3 uA with byp low (idd bench, same run).

pd low releases the ref clamp at once and turns the head switch on through a 20 ns gate RC. vb2 settles with 45 ns. hs and Cf charge through the helper and through the start-up clamp from ref, and the mirror loop settles with Rref Cm. With iref alone into the pin, the tran bench measures the gain within 0.5 dB of its settled value 0.23 us (tt) to 1.17 us (ss_cold) after pd falls, in the `.ci/run` sign-off of commit 1fe7e5c (`signoff run` 2026-12-27 02:14 UTC). The settled value is the gain of a second run from the operating point with pd low. At ss_cold the last tenths of a dB close on it with a time constant near 0.54 us, and the wake run's last 200 ns, 2.5 us after pd falls, were 0.051 dB short of it.

With vcc at 1.95 V the supply peaks at 2.99 to 3.09 mA after a wake at -40 C and at 2.96 to 5.06 mA at 85 C (vce bench, the `.ci/run` sign-off of 0482b74). The worst case, 5.06 mA at ff and 85 C after byp falls, leaves 3.9 mA to the wake_peak row's 9 mA.

The SoC must keep iref flowing from 1 us or more before pd falls until 4 us or more after pd rises, the sequence that the vce bench runs. The vce bench steps iref in that order, ramps the supply from 0 over 10 us with pd following it before waking, and drives the largest input in operation (-25 dBm at 5.8 GHz) for 30 ns. In the same run, with vcc at 1.95 V, the worst HBT voltage is 1.39 V (Q2 at the end of the supply ramp at ss, -40 C), the worst with the -25 dBm tone is 1.31 V (ff, -40 C), and the worst sg13_lv terminal pair is 1.29 V (S2's Vgd at ss and 85 C, 10 ns after pd rises with 0 dBm in bypass).

## Bypass gain step

In bypass the stack is powered down and a T network of sg13_lv switches joins rf_in to rf_out. mode_control (static sg13_hv gates outside the core) makes the core's pd_int, the series drive sw, its complement swn, the base-shunt drive bsh and the collector-shunt drive csh, and grounds ref on entering bypass. The drawn core is unchanged, and bypass_switch, stack_shunts and mode_control are leaf cells beside it (see "Drawn leaf cells" below).

| Part | Value | Reason |
|---|---|---|
| S1, S2 | 50 um sg13_lv, about 14 ohm at 1.12 V | the open path's own S12 at 20 GHz with 0.1 nH in vss, -23.5 dB at 100 um |
| S3 | 50 um sg13_lv | the 0.1 nH, not its resistance, sets the isolation above 10 GHz |
| Cb1, Cb2 | 9.6 pF cap_cmim between S1 and S2, both bottom plates on the middle node | little series reactance between the inductive input branch and the capacitive output branch; at the pins their bottom plates coupled rf_in to rf_out through the ground return |
| S4 and its block | 100 um sg13_lv behind 5 pF | grounds the Q1 base whenever the stack is off, in bypass and in power-down, without pulling the helper source |
| S6 and Cx | 200 um sg13_lv behind about 0.5 pF (18 um square) | grounds the collector in bypass, so the tank no longer takes the through power; 0.9 pF beside the schematic path, 0.4 pF with the first drawn one, 18 um with the path redrawn and the shunts drawn |
| Gate resistors | 20 kohm rppd | each gate follows the RF on its channel |
| Gate pull-downs | 10 um sg13_hv from swn | open the path at once, and take the gate's RF swing |
| lvl | one divider at 0.62 vcc, 1.6 uA, with 6 pF on it | the sg13_lv gates stay under 1.32 V with 0 dBm at 1.95 V, and no drive can step above it |
| sw, swn, bsh | a transmission gate from lvl and an NMOS to vss each | each steps at once to within 4 % of lvl at every corner |
| csh | divider at 0.65 vcc, 0.75 uA | S6 needs no fast edge |
| Ref clamp | three 20 um sg13_hv NMOS in series, from 200 ns after the stack is told off until the path has closed | the core's clamp alone can't sink iref at ss_hot |
| Wake hold | 100 ns after byp falls | the series gates are low before the stack wakes |
| Closing delay | 225 kohm into 2 pF, started when ref has fallen | the path waits on the stack's own state; it closes 0.49 to 0.61 us after byp rises |
| Output mute | S6 held 1.0 to 1.6 us after byp falls, 1.26 us at tt | covers the stack's wake-up overshoot; the spread is the passives' |
| Pin routes | 40 pH from each pin to the path | about 1 pH per um of TopMetal2, estimated by hand |

When byp rises, pd_int rises at once, S4 closes, S6 closes and mutes the output, and about 200 ns later mode_control grounds ref, since the core's own clamp can't sink iref at ss_hot (failure note "Stack still on when the bypass path closes"). S1 and S2 close a fixed delay after ref has fallen, and the clamp then lets ref go back to the core clamp's level, from which the stack wakes quickly (failure note "Slow wake from bypass with ref held at 0 V"). When byp falls, sw is grounded at once, the pull-downs ground the series gates within a few ns, the stack wakes 100 ns later, and S6 opens 1.0 to 1.6 us after byp fell, once the mirror's overshoot has mostly decayed. pd high opens the path, keeps the stack off whatever byp does, and keeps S4 closed, so that 0 dBm at rf_in in power-down (the radio's own transmit leakage) meets Cin and Lb to vss instead of their resonance with the off Q1.

The output network is the reason for S6. With the stack off, the L match still presents the tank to rf_out as about 50 ohm, and with the high-gain S22 centred on 5.8 GHz the bypass S21 was -6.7 dB at tt with 60 um series switches. With ideal series switches and the landed output match it was -2.8 dB, a copy of the extracted deck at tt only. S6 grounds the collector through 0.9 pF, which leaves rf_out a capacitive branch that the path's match absorbs together with the inductive one of Cin and Lb at rf_in.

In the `.ci/run` sign-off of commit 2a0bc47 on 2026-12-24 (20:20 UTC, extracted core with the new cells as schematics), the bypass S21 is -3.6 to -5.2 dB over the locked corners, with the worst S11 and S22 in bypass at -10.8 and -11.4 dB (ss_hot), the gain step 18.2 dB or more, and IIP3 in bypass 19.4 dBm or more on the schematic. In high gain the worst S22 is -11.7 dB (ff_cold), S12 -50.5 dB, and the open path's own S12 -28.7 dB at 20 GHz with 0.1 nH in vss. The mode bench gives a change time of 1.50 us at most (ss_cold, leaving bypass) and an overshoot of 0.07 dB at most. The supply draws 8.3 uA in bypass at ff_cold, and the largest sg13_lv terminal voltage at 1.95 V over both modes is 1.28 V.

The mode changes were rerun on the extracted core after the reference clamp, the closing on ref and the held switch level went in, with `signoff sim` at single corners on the circuit of commit a6e1c2b (2026-12-25; the ss_hot mode run still ended 2 us after byp fell, the others 2.5 us). At ss_hot the stack carried 0.072 % of its settled current when the first series gate rose through 0.3 V (byp_order), byp_change was 1.48 us and the overshoot 0.002 dB. At ff with wcs passives, -40 C and 1.95 V, the corner of case 48 of the design review, byp_order was 0.0066 %, byp_change 1.64 us (the output mute releasing near 1.6 us after byp fell) and the overshoot 0.025 dB; the gain then crept up by 0.3 dB over the last 0.8 us of the run, within the bench's 0.1 dB in its last 200 ns. With 0 dBm at rf_in in power-down at tt and 1.95 V, Q1's Vbe peaked at 0.11 V at -40 C and 0.27 V at 85 C and the stack drew under 1 nA, against 0.79 V and 0.81 mA with S4 open in the design review's check run; across pd edges in bypass with 0 dBm it peaked at 0.25 V. The largest sg13_lv terminal voltage there was 1.27 V and the largest HBT collector-emitter voltage 1.37 V. The supply in power-down and in bypass was 8.28 uA at ff_cold.

### Drawn leaf cells

mode_control, bypass_switch and stack_shunts are drawn as leaf cells of their own by layout/mode_control.tcl, layout/bypass_switch.tcl and layout/stack_shunts.tcl, which share their procedures with the core's script (layout/procs.tcl). Each has its own configuration with DRC, LVS and one row. The IP's configuration simulates bypass_switch and stack_shunts from their extractions beside the drawn core, and mode_control from its schematic. Its extraction has 158 rppd segments of 39 um where the schematic has 8 resistors, and ngspice makes each segment an r3_cmc instance with nodes of its own. On the mode bench at tt with the other cells as schematics, that took the circuit from 1,259 to 2,401 equations with the same timepoints and iterations, and the run from 8 min 46 s to 18 min 39 s, both on a machine shared with other runs (`signoff sim` of scratch configurations, 2026-12-25). Every long transient of the IP (tran, mode, vce and idd) would grow alike, so mode_control stays a schematic in the IP until its resistors are drawn with fewer segments. S4, S6 and their blocks return on vss_rf, a ground pin of their own that taps no substrate, and every bench returns vss_rf to the board through lgnd, as it does vss and vss_in.

| Cell | Size | Area | Row |
|---|---|---|---|
| mode_control | 169.6 um by 110.2 um | 18,687 um2 | drive_max_v, the greatest level of sw, swn and bsh over the four states, 1.209 V at ff_cold against 1.32 V |
| bypass_switch | 203.2 um by 94.7 um | 19,243 um2 | path_s12, -32.0 dB at worst (ff_cold) against -26 dB |
| stack_shunts | 111.3 um by 66.6 um | 7,413 um2 | shunt_r, the greater real part from base and from coll to ground with both shunts closed, 7.5 ohm at worst (ss_cold) against 10 ohm |

The figures are from `signoff run` of each configuration on 2026-12-25, on the extracted cells. In mode_control the rppd take 54 % of the area and the cap_cmim sit over them.

bypass_switch was first drawn with its DC blocks at the pins. Each block's Metal5 bottom plate then put about 60 fF from its pin side to vss, and with the switches' own capacitance the two pins formed a high-pass T through the 0.1 nH in vss: the open path's S12 reached -13.7 dB at 20 GHz (failure note "Drawn bypass path loses its own isolation to the DC blocks' bottom plates"). The blocks now sit between S1 and S2 with both bottom plates on the middle node, which S3 grounds in high gain. The extraction of that drawing with 5 um fingers carried nothing from rf_in to rf_out, 3.1 fF from each pin to vss, 17.6 fF from each pin to its inner node, and 117 fF from the middle node to vss; with 10 um fingers each pin carries 1.0 to 1.5 fF less wiring capacitance in all. The pins carry the switches' drains, so they must take no DC from the board.

The RF switches of both cells are drawn in 10 um fingers, since ngspice simulates each drawn finger as a device of its own: on the IP's mode deck cut to 0.1 us at tt, 5 um fingers took the analysis from 16.7 s with the shunts' schematic to 24 to 30 s, and 10 um fingers brought it to 16.8 s (single runs on 2026-12-25 on a machine whose load varied).

stack_shunts puts more capacitance on the stack than its schematic did. With both shunts open at tt the first drawing (5 um fingers) presented 133 fF at the base and 144 fF at the collector, against 54 and 85 fF on the schematic: S4's node behind its block carries 37 fF of the block's bottom plate and 34 fF from the finger metal to vss_rf. With it the input's real part stays near 30 ohm whatever Le, and Lb, Lc and Cx were retuned to 1.72 nH, 1.44 nH and 18 um (failure note "Output match detuned by the drawn bypass path").

## Real-number model

The model bench fits S21 from 5.7 to 5.9 GHz with one pole and one zero about 5.8 GHz, on the IP as the rf bench runs it (core, bypass path and stack shunts extracted), by linear least squares on 21 points. The fitted pole has a half-bandwidth of 1.12 to 1.19 GHz and sits between 0.09 and 0.43 GHz below the carrier, which is the low Q of the input and output networks, and the fit is within 1e-4 dB of the circuit at every point. The model realises it exactly on its 50 ps envelope step, taking a1 as linear between samples (doc/failures/model-held-input-lag.md). A single -40 dBm tone through the model then lands within 0.0043 dB of the extracted S21 at 5.7, 5.8 and 5.9 GHz at every locked corner, against the model_s21 row's 0.5 dB, and the extracted S21 at 5.8 GHz is the s21 row's figure at each corner. The committed files in model/params/ hold that run's values, and the model_shipped row, which runs them, reads within 0.0033 dB at 5.8 GHz. The residue is the model's own compression at -40 dBm.

IIP3 comes from a two-tone transient of the schematic at a fixed 3 ps step, which the IM3 needs (doc/failures/two-tone-step-control.md). Two tones of -40 and -30 dBm at 5.7 and 5.9 GHz give an IM3 slope of 2.94 to 2.97 and an IIP3 of -3.96 to -5.85 dBm over the locked corners, 6.1 dB above the stretch row, with 2f2-f1 the worse side at every corner. The model's cubic term puts IM3 equal to the fundamental at that input, so its own two-tone run reads within 0.03 dB of the schematic.

The noise figure and both supply currents come from the same extracted runs as S21. In power-down the model passes the IP's S-parameters with pd high, an isolation of 67.8 to 73.9 dB with S3 and S4 closed, and draws the power-down current. The figures are from the `.ci/run` sign-off of commit 4942d07 (`signoff run` 2026-12-26 05:12 UTC). The datasheet's model section has them at each corner.

## Layout

The core is 244 um by 246 um, 0.060 mm2 (lna_core.area_um2), drawn by layout/lna_core.tcl from the kit's generators with the npn13G2 cells from the kit's KLayout PCells. A ring of contacted ptap under Metal1 to Metal5 is the vss return. DRC and LVS pass in signoff/lna_core.toml, and the project's own measure of LU.b and the wide-line spacing (`make rules`) finds no violation.

![The drawn core](lna_core.png)

- Q1 and Q2 sit along the south edge, which faces the inductors, with base, emit and coll labelled there. vcc, vss, iref and pd land on the north edge.
- Q1 is two rows of three Nx=10 instances, the upper row mirrored, so that both face their collectors into a middle channel and take their bases from the outer channels. The two reference instances sit at the centroid, one in each row between Q1 instances, cross-placed, and an Nx=1 dummy with every terminal on vss ends each row.
- The emitters rise on their own bars to a TopMetal1 strip on each row, and both strips join one TopMetal2 plate of 79 um by 17 um. A 20 um wide TopMetal2 neck takes the plate to the emit pin under the emitter centroid.
- Q2 sits east of Q1 on the middle line, its collectors on a TopMetal2 plate 45.5 um wide that runs to the coll pin. Each Q2 base has its stopper and its 2 pF bypass beside it.
- The resistor block and a Metal4 routing channel lie above the arrays, with the sg13_hv devices and the isolated p-well of the helper and clamp around the channel. The capacitors fill the rest of the core.

The helper's isolated p-well has no device in the netlists, because Magic's extraction for the kit has no isolbox (doc/failures/isolated-well-in-lvs.md). The pending list keeps the gap.

## Emitter and base wiring

The extraction carries capacitance only, so the inductance and resistance of the RF paths are estimated from the drawn geometry and sit in caelum_lna as series elements. Each straight bar takes L = 0.2 l [ln(2 l / (w + t)) + 0.5 + 0.2235 (w + t) / l] nH with l, w and t in mm. A bus fed along its length by distributed taps counts a third of its length, parallel branches combine as parallel inductors, and mutual inductance is left out. Thicknesses and sheet resistances are the typical values of the SG13G2 process specification (Metal2 0.49 um and 88 mohm, TopMetal2 3 um and 11 mohm). Each path also gets about 60 um of TopMetal2 from the core's edge to its inductor.

| Path | In the core | Route to the inductor | In caelum_lna |
|---|---|---|---|
| Emitter | plate, two 39.6 um halves 16.6 um wide fed to the centre (2.7 pH), and the 12 um neck (2.3 pH): 5 pH | 60 um by 20 um: 27 pH | 32 pH, 0.05 ohm |
| Base | TopMetal2 pad (3.4 pH), then two branches of 2 um Metal2 with distributed taps along 80 um (40 and 55 pH): 27 pH, 1.4 ohm | 60 um by 10 um: 33 pH | 60 pH, 1.5 ohm |
| Collector | 15 um of the 45.5 um plate: 2 pH | 60 um by 10 um: 33 pH | 35 pH, 0.07 ohm |

Lb and Le were retuned on the extracted core with these in place. In `signoff sim` runs of the rf bench at tt on 2026-12-24 near 07:20 UTC, before Rre was raised, the worst in-band S11 was -25.5 dB with the tuned values, -21.4 dB with the wiring inductance left out of caelum_lna, and leaving the base resistance out as well lowered the noise figure from 1.46 to 1.34 dB. The base buses' 1.4 ohm thus costs about 0.12 dB of noise figure, which wider buses would recover.
