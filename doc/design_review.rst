Design review of the plan
=========================

The plan was reviewed twice before the circuit existed, from the requirements and the plan alone, by hand calculation on the kit's npn13G2 card (cases 1 to 15). The changes that the design then made to the plan were reviewed once more, from the requirements, the plan, the design notes and the netlists, with short simulations of the amplifier at single corners (cases 16 to 21). The first working amplifier was then reviewed by reading its netlists and benches and by short runs at tt (cases 22 to 28, the review's cases 11 to 17). The bypass section of the plan was reviewed by hand calculation from the landed netlists and the kit's models (cases 30 to 35, the review's cases 18 to 23), and building the bypass mode found cases 36 to 39. Case 40 is a planted fault. The bypass mode on transistors and the plan for drawing the whole IP were then reviewed at corners outside the project's lists and by reading (cases 41 to 53, numbered after case 40). Their cases go into the table as the work that they name is built: cases 41, 43 to 45, 48, 49, 51 and 53 are here, cases 41 and 49 in part, and cases 42, 46, 47, 50 and 52 wait on the macro, the ratings bench and the wider band. The table keeps every failing case that held, with the fix that went into the design and the row, bench figure or test that covers it. Cases found by the design's own simulations are in doc/failures.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - #
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - 1
     - Sizing at the least-Fmin density with Re(Zsopt) = 50 ohm needs 90 to 130 emitters and 9 to 17 mA, above the 9 mA supply row.
     - blocks idd
     - Bias on the plateau within 0.05 dB of the least Fmin, at iref over a whole number of reference emitters, and stop the sizing flow above 6 mA. The flow now finds 6.2 mA at the least-Fmin density, and picks 50 uA per emitter with 59 emitters and 2.95 mA.
     - ``make sizing`` (doc/noise_sizing.md), noise_fit and rsopt rows, idd and idd_mismatch rows
   * - 2
     - A second resistor in the Q1 base path, left out of the reference side, starves Q1 at ss_hot and costs 4 to 6 dB of S21.
     - blocks s21, nf, main_all
     - Rf is the only resistor in the Q1 base path, and Rref = M Rf feeds the reference bases from the same helper source. The ripple filter sits on the helper drain and on Cf, which carry no base current.
     - mirror row (idd.mirror_ratio at every corner), s21 and main_all rows, the rref_equal_rf fault
   * - 3
     - One reference emitter gives the stack about 10.5 % sigma from the per-instance area mismatch, so a 10-sample run can fail the 9 mA row.
     - risks idd_mismatch
     - Two separate reference instances and a supply budget well under 9 mA (3.2 mA at tt).
     - idd_mismatch, s21_mismatch, nf_mismatch rows
   * - 4
     - In power-down vb2 falls to gnd while the Q2 collector stays at vcc, and a slow vb2 at wake-up leaves Q2 with about 1.84 V while Q1 conducts.
     - blocks vce
     - A 400 kohm divider from vcc holds vb2 near 0.6 vcc in power-down, and vb2 settles in about 0.1 us at wake-up, ahead of the mirror.
     - vce row over both modes and both pd edges, vce_pd row
   * - 5
     - The head switch raises vcc_sw in nanoseconds while ref follows slowly, so the sg13_lv helper sees up to 1.95 V on a pd edge.
     - minor
     - Ordered edges: the clamp of ref is a series pair that lets go as pd falls and grounds ref only after a 200 ns delay, vcc_sw is grounded as pd rises, and a diode from ref to hs limits the helper's Vgs during start-up.
     - vlv row over both edges and both modes
   * - 6
     - The ripple bench, split at the core's base port or behind Rf, reads the dominant term 8 to 11 dB low.
     - risks ripple_sideband
     - Split upstream of Rf, read the voltage actually reached, and normalise by it. A known-answer case with one term checks the arithmetic.
     - ripple bench, tests/test_ripple.py
   * - 7
     - The ripple budget counted gain modulation only, and missed the phase term that vcc ripple makes through Lc on the Q2 junction capacitance.
     - minor
     - Phasor sum of the Q1 bias, vb2 and tank terms, a small Q2, and a 540 ohm resistor across Lc that lowers the tank's phase slope.
     - ripple_sideband row, tank_dbc figure
   * - 8
     - Power-down current read at the board supply includes iref and its 100 kohm, so no 5 to 10 uA budget can pass.
     - blocks ipd
     - Currents are read at the vcc pin through a 0 V ammeter, and the iref pin current is printed on its own.
     - ipd row, idd.iref_ua figure
   * - 9
     - The DC resistance of the Q = 10 Le model puts Q1's Vbe below the reference and the stack 8 to 10 % low.
     - minor
     - The reference emitter has M times that resistance in rppd (27 ohm for 0.25 nH), and Lc's drop counts in the headroom.
     - mirror row
   * - 10
     - The cap_cmim that the filter corners need takes most of a 0.04 mm2 core.
     - minor
     - Core area budget of 0.06 mm2. The filters were later cut (Cf 10 pF, Cm 1 pF), because the wake-up needed it.
     - area, reported once the core is drawn
   * - 11
     - Only one row is judged on the extracted core, though S21, noise figure, S11, sidebands, k, Delta and the model comparison must hold extracted at every corner.
     - blocks release
     - The analog configuration of the drawn core must run every row that the specification marks as extracted, at every locked corner, with the model comparison. Not built yet.
     - pending list, under the drawn core
   * - 12
     - With cascode_bias unaware of pd, the main divider's lower leg still loads vb2 in power-down, so the 400 kohm hold gives about 0.4 V and Q2 stands over 1.55 V. A short transient hides it, because the middle node keeps its charge.
     - blocks vce
     - cascode_bias has a pd port, and both legs of its main divider open in power-down. The vce bench also solves a power-down operating point.
     - vce_pd row (0.98 to 1.25 V at 1.95 V on the schematic)
   * - 13
     - The order of iref and pd is open. If the SoC stops iref while pd is still low, or wakes with pd low before iref flows, the helper's Vgd reaches about 1.8 V.
     - minor
     - iref must flow from before pd falls until after pd has risen and vcc_sw has decayed (1 us is enough), as the pin table says. The vce bench steps iref in that order.
     - vlv row, vce bench sequence
   * - 14
     - The ripple bench takes the Q1 bias term's sensitivity from a DC offset upstream of Rf, while the 20 MHz ripple at the base is turned by Cin and the source, so two terms can cancel falsely.
     - risks ripple_sideband
     - The base term uses the 20 MHz ripple read at the Q1 base and the DC change reached at that base. The offset source stays upstream of Rf.
     - ripple bench, tests/test_ripple.py
   * - 15
     - The iref pin sits near 1.3 V at 1.65 V and -40 C, which leaves the SoC's current source about 0.35 V, and an ideal bench source hides any shortfall.
     - minor
     - The pin table gives the greatest iref pin voltage and the headroom left. The idd bench prints the pin voltage. The isolated p-well of case 19 later lowered the pin by about 0.1 V.
     - viref row (at most 1.35 V at every corner)
   * - 16
     - A slow pd falling edge (1 us) releases the ref clamp near 1.8 V but turns the head switch on only near 1 V, so Cf charges with vcc_sw down and the stack surges when it comes up. The reference HBT reached 1.51 V and Q2 1.49 V at ss transistors with bcs passives, -40 C and 1.95 V.
     - risks vce
     - A pd_buffer block of two sg13_hv inverters squares pd up, and every gate and RC in pd_switch and cascode_bias takes the buffered pd. With a 1 us edge the same case now stays at 1.35 V.
     - vce row (1 ns edges), a 1 us edge run once by hand at three corners
   * - 17
     - vcc ramping up in 1 to 10 us with pd high leaves vb2 behind on its 1.3 us hold divider, and Q2 reaches 1.72 V (1 us ramp) or 1.44 V (10 us).
     - risks vce
     - No compensating capacitor across the hold divider, because it would slow vb2 at wake-up and take 26 pF. Cutting Cb2 to 5.6 pF for case 18 shortened the hold time constant to 0.5 us, and a 10 us ramp now gives 1.36 V on Q2 on the schematic. The pin table asks for a supply ramp of 10 us or more.
     - a ramp run once by hand at ss transistors with bcs passives, -40 C; no bench ramps the supply (pending)
   * - 18
     - With Cm cut to 1 pF, Rref Cm is 148 ns against 112 ns for the vb2 filter, so vb2 no longer leads the mirror by a factor of three, and the stack overshoots at wake-up.
     - minor
     - The vb2 filter was cut to 45 ns (5.6 pF), a third of the mirror's time constant. Its corner moves to 3.5 MHz, above the plan's 2 MHz budget, which the ripple row allows with 15 dB to spare. A larger Cm, tried first, held the wake-up to 1.8 us at ss_cold. The overshoot remains, and the vce bench prints it as wake_peak_ma.
     - wake row, ripple_sideband row, vce.wake_peak_ma figure
   * - 19
     - The helper's drain sits 1.6 to 1.8 V above its grounded bulk at 1.95 V, and the gate-to-bulk voltage reaches 1.37 V at wake-up, so the rule that every terminal pair of an sg13_lv device stays under 1.32 V fails on the bulk pairs.
     - minor
     - The helper and the start-up clamp sit in an isolated p-well (the kit's isolbox) tied to hs, with its n-type box on the filtered helper drain. Vgb, Vdb and Vsb then equal Vgs, Vds and 0.
     - vlv row
   * - 20
     - The rE + rB intercept of Re(1/Y11) reads about 20 % low for Re(Zsopt). The equations give 48.5 ohm for the 59-emitter array at tt while the source-impedance fit in .noise gives 52.5 ohm, so the rsopt row checks the equations against themselves.
     - minor
     - No resize. Fmin agrees within 0.02 dB, and the noise figure cost of the 4 ohm is under 0.001 dB. The noise_fit bench prints the fitted value as rsopt_fit_ohm beside the equations' rsopt_ohm.
     - noise_fit bench figures
   * - 21
     - iref arriving after pd falls, from a source that opens when off, puts 1.8 V on the helper and up to 1.54 V on Q1. The bench's 100 kohm keeps current flowing when iref is off, which hides it.
     - minor
     - The pin table forbids the order. No bench runs it.
     - pin table
   * - 22
     - Every block named its ground port gnd, which ngspice joins to node 0, so a ground return put between the IP and the board changed nothing.
     - blocks every stability claim
     - The ground port is vss in every block, bench and layout label. The board file returns vss to node 0 through {lgnd} and 10 mohm. With 0.1 nH there, S21 at tt moved from 18.19 to 16.54 dB on the schematic before any other change.
     - k_ground and delta_ground rows
   * - 23
     - The 1 nH bond wire and the 10 pF decoupling resonate near 1.56 GHz, undamped. With 0.1 nH of ground return, k fell to 0.13 and abs(Delta) rose to 1.09 at tt.
     - blocks k, delta in any package
     - A supply snubber (10 ohm rppd and 10 pF cap_cmim across vcc) damps the resonance. k then still fell below 1 above about 22 GHz, because the return sits in series with the Q2 base bypass. A 100 ohm and 100 fF collector damper loads the collector there, and Le returns through its own pin (vss_in). doc/failures/ground-return-k.md has the runs.
     - k_ground and delta_ground rows (lgnd 0.05 and 0.1 nH in each return, every corner), rf.k_min_40
   * - 24
     - The Q2 bases share one bypass through their route. With 0.1 nH in series with them, k was 0.88 at 20 GHz and -0.82 at 40 GHz.
     - risks silicon
     - Each Q2 instance has its own 25 ohm rppd stopper and, behind it, its own 2 pF bypass. Stoppers alone made k worse (doc/failures/q2-stoppers-alone.md). A run at tt with 0.1 nH in series with the Q2 bases: before the stoppers k_min 0.884 and k_min_40 -0.820; with 100 ohm stoppers alone 0.671; on the final schematic 24.4 up to 20 and 40 GHz, against 24.5 without the 0.1 nH (`signoff sim signoff/caelum_lna.toml rf --corner tt --schematic` on copies of cascode_stage, 2026-12-24).
     - rf.k_min_40, printed at every corner
   * - 25
     - The vce bench drove no RF. At 1.95 V and tt a -20 dBm tone took Q2 to 1.59 V.
     - risks vce in use
     - The largest input in operation is -25 dBm, stated in the README. The vce bench drives a 5.8 GHz tone at that level through 50 ohm for 30 ns in normal operation, and vce_max_v takes its worst. Stronger inputs belong to the later bypass mode.
     - vce row, vce.vce_tone_v
   * - 26
     - The stack overshot to 21 mA for about 0.1 us at wake-up at ff_cold, and no row bounded it.
     - minor
     - The mirror loop is slower (Cm 2 pF), the start-up clamp holds ref closer to hs and Cf is 5 pF (doc/failures/wake-up-peak-current.md).
     - wake_peak row (9 mA at 1.95 V and both temperature ends, every corner, after pd falls and after a supply ramp)
   * - 27
     - No bench ramped the supply, and the pin table's 10 us minimum ramp rested on one hand run.
     - minor
     - The vce bench ramps the board supply from 0 over 10 us with pd following it, then wakes, and vce_max_v, vlv_max_v, vce_pd_v and wake_peak_ma take the worst of it. Q2 reaches 1.35 to 1.39 V in the ramp on the extracted core.
     - vce, vce_pd, vlv and wake_peak rows, vce.vce_ramp_v
   * - 28
     - The Q1 array was budgeted as a 35 um row, but six Nx=10 instances take about 140 um, and at about 1 pH per um the outer emitters add 30 to 40 % of Le, which no extraction here carries.
     - risks s11 after layout
     - Q1 is folded into two rows of three on a TopMetal2 emitter plate with the emit pin under the centroid. The emitter, base and collector wiring got inductance and resistance estimates from the drawn geometry (design notes), placed in caelum_lna, and Lb and Le were retuned on the extracted core with them in place.
     - s11 row on the extracted core
   * - 29
     - The README promised that iref may stop 1 us after pd rises, but every bench held it for 4 us, so the shorter sequence was never simulated.
     - minor
     - The pin table, the design notes and the datasheet state the sequence that the vce bench runs, iref from 1 us before pd falls until 4 us after pd rises. The vce deck sets both as parameters, and the datasheet reads them from its run.
     - vce bench sequence, datasheet operating conditions
   * - 30
     - The operating point failed with NaN in the Q1 array's self-heating at corners outside the locked list (the vce bench at fs, 85 C and 1.95 V, the rf bench at fs, 0 C, 1.7 V and mismatch seed 4), so one kit update could turn a locked corner into a failed run.
     - risks every row
     - There were two causes. A node held only by the channels of off transistors (the ref clamp's middle node in high gain, and in bypass the stack node of a NOR in mode_control) is cured by 100 Gohm from each node to ground in the board file (failure note "Operating point lost to a node held by nothing"). The first Newton steps put NaN into some npn13G2's self-heating node in every operating point, and under KLU the gmin stepping that follows failed in 15 of 670 operating points at random and skewed corners with mismatch, against none under the default solver, so no bench takes KLU (failure note "Operating point lost to NaN in the HBT self-heating").
     - every bench at every locked corner, ``make crossings`` at sf and fs at both temperature ends and 1.95 V, in both modes and with mismatch (Corner crossings), and a test that no bench selects KLU
   * - 31
     - With the stack off, Cin, Lb and the off Q1 resonate at 6.2 to 7.1 GHz, which alone puts bypass S11 at -14.5 dB at ss_hot and caps an ideal path at -8.5 dB.
     - blocks byp_s21
     - A 100 um base shunt switch (S4) closes in bypass. Ideal series switches then reached -2.8 dB at tt with the landed output match, a copy of the extracted deck run at tt only. With the path and S4 in place and Lb and Le retuned, the high-gain noise figure at tt is 1.52 dB against 1.455 dB before, inside the plan's 0.1 dB allowance for the open path.
     - byp_s21 and byp_s11 rows, nf and s11 rows
   * - 32
     - The same resonance multiplies the pin's 0.32 V peak at 0 dBm by 2.5 to 4 at the base, so the off Q1 would rectify and the stack draw up to about 1 mA.
     - blocks the 0 dBm input
     - S4 holds the base. The vce bench drives 0 dBm in bypass at 1.95 V and both temperature ends, and prints the peak Q1 Vbe and the stack current.
     - vce.byp_vbe_peak_v and vce.byp_stack_ua, vce, vce_pd and vlv rows
   * - 33
     - One RC on a switch gate can't order both edges, so the path could stay closed on leaving bypass while the stack has gain.
     - blocks byp_overshoot
     - A small NMOS from swn grounds each series gate at once, the gate resistor delays only closing, and mode_control holds the stack's wake 100 ns after byp falls.
     - mode bench at every corner (mode.series_gate_max_v), byp_change and byp_overshoot rows
   * - 34
     - S3's short to vss is an inductor above 10 GHz, and two 100 fF series switches leave the open path's own S12 near -16 dB at 20 GHz with 0.1 nH in vss.
     - risks k_ground
     - Series switches of 50 um, after 100 um gave -23.5 dB at 20 GHz (failure note "Open path's own S12 above its bound at 20 GHz"). The ground-return rows run in high gain with the path in place.
     - path_s12 row (0.1 to 20 GHz, 0.1 nH), k_ground and delta_ground rows, s12 row
   * - 35
     - The hold divider alone draws 5.5 uA at ff_cold, above the 5 uA first budgeted for bypass.
     - minor
     - Budget of 6 uA, row limit of 10 uA unchanged. The switch and collector-shunt drives add 2.25 uA in bypass.
     - byp_idd row
   * - 36
     - With the stack off, the output match still presents the tank to rf_out as about 50 ohm, so the tank took a third of the bypass power, and centring the high-gain S22 on 5.8 GHz left bypass S21 at -6.7 dB at tt.
     - blocks byp_s21
     - A collector shunt (S6) grounds the collector through 0.9 pF in bypass (failure note "The output tank takes the bypass power"). Lc and Cout were retuned with its off capacitance in place.
     - byp_s21, byp_s22 and s22 rows
   * - 37
     - A closed series gate follows the RF on its channel. With 0 dBm at 1.95 V the sg13_lv gate pull-downs saw 1.54 V, and with the drive at 0.65 vcc S1's Vgd reached 1.30 V.
     - blocks vlv
     - The pull-downs are sg13_hv, 10 um so that they still hold the series gates at AC ground in high gain (at 2 um, k with 0.1 nH fell from 1.36 to 1.11 at ff_cold), and the series drive sits at 0.62 vcc with a speed-up capacitor across its divider.
     - vlv row with 0 dBm in bypass, k_ground row
   * - 38
     - The stack's bias overshoots as it wakes from bypass, and the gain stood 2.7 dB over its settled level for about 1 us at tt. With S4 shorting the base, Rf also pulled the helper source down in bypass, and the supply peaked at 11.3 mA after byp fell at ff_cold and 85 C.
     - blocks byp_overshoot, wake_peak
     - S4 works behind 5 pF, so the base and the helper source keep their power-down levels in bypass, which took that peak to 6.0 mA. mode_control holds S6 closed for about 1.1 us after byp falls, which mutes the output by 10 dB over what is left of the overshoot. The drawn core, whose mirror sets the overshoot, is unchanged in this release.
     - byp_overshoot and byp_change rows, wake_peak row (which now takes the wake from bypass too)
   * - 39
     - With the path closing 200 ns after byp rises, a series gate reached 0.31 V at ss_hot while the stack still carried a tenth of its current, since the stack keeps its bias until the core's ref clamp acts.
     - risks byp_overshoot
     - The closing delay was set to 300 ns, and that did not hold: at ss_hot the stack still carried 10 % of its current when the path closed (case 43). The path now closes on ref, after mode_control has grounded it.
     - byp_order row at every locked corner, mode.series_gate_max_v at every corner
   * - 40
     - A slip that puts S3's gate on the series drive instead of its complement closes S3 with the path in bypass.
     - planted
     - The s3_gate_on_sw fault, first a schematic patch in the IP's configuration and now a patch of the drawing in signoff/bypass_switch.toml, which takes S3's gate resistor to the sw line.
     - LVS of bypass_switch (the fault must fail it)
   * - 43
     - At ss_hot the stack still carried 10 to 16 % of its current from 250 to 450 ns after byp rose, while the series gates rose, so the path closed on an amplifier that still had gain; the 300 ns delay of case 39 held only at the other three corners.
     - risks byp_overshoot
     - mode_control grounds ref itself on entering bypass, and the closing delay starts when ref has fallen, so the path waits on the stack's own state (failure note "Stack still on when the bypass path closes").
     - byp_order row (at most 5 %) at every locked corner, mode bench at the crossings
   * - 44
     - The idd bench lost its operating point in 3 of 60 mismatch runs at corners outside the project's lists, one at tt, with NaN in Q1's self-heating; the node leak and the pivot threshold did not cure it.
     - risks every row
     - The first Newton steps put NaN into the self-heating node of the kit's npn13G2, and gmin stepping under KLU then failed. No deck takes KLU. With the reference clamp of case 43 the default solver still lost 5 of 352 points and the idd transient 7 of 50 runs, so every deck now ends its operating-point search in a supply ramp, and the idd transient steps at 2 ns (failure note "Operating point lost to NaN in the HBT self-heating").
     - crossing_s21_mismatch, crossing_byp_s21_mismatch, crossing_idd_mismatch and crossing_vce_mismatch rows of ``make crossings``, a test that refuses KLU in any bench
   * - 48
     - At ff transistors with wcs passives, -40 C and 1.95 V, the output mute held S6 closed until 1.65 us after byp fell, and the mode bench, which ended 2 us after byp fell, gave no value.
     - risks byp_change at crossings
     - The path's close waits on ref (case 43), and the mode bench runs 2.5 us after byp falls, so that its final window sees the settled gain at every corner. The output mute stays an RC of 1.0 to 1.6 us over the corners; it holds byp_change with 0.36 us of margin at that crossing.
     - byp_change and byp_overshoot rows at the ff_slow_passives_cold and ff_slow_passives_hot crossings of ``make crossings``
   * - 51
     - In power-down S4 was open, so with 0 dBm at rf_in (the radio's own transmit leakage) Q1's Vbe peaked at 0.79 V and the supply drew 0.81 mA at tt and 1.95 V.
     - blocks vce_pd in use
     - S4 closes whenever the stack is off, pd or byp, from the bsh drive of mode_control, held below 1.32 V.
     - vce, vce_pd and vlv rows, with the vce bench's 0 dBm in power-down and across pd edges in bypass at 1.95 V and both temperature ends
   * - 45
     - byp_s11 kept 0.78 dB of margin at ss_hot and 0.16 dB at a crossing, and the drawn path would add capacitance at the pins.
     - risks byp_s11
     - With the drawn path beside the core, the added capacitance fell at rf_out and took byp_s22 to -9.0 dB at ss_hot and the high-gain S22 to -8.6 dB at ff_cold once Cx was cut, and Cx went from 0.9 to 0.4 pF and Lc from 1.5 to 1.6 nH. With the path's blocks moved between its switches and the shunts drawn, the extracted shunts add about 80 fF at the base and 60 fF at the collector, and Lb 1.72 nH, Lc 1.44 nH and Cx 18 um re-centre both modes (failure note "Output match detuned by the drawn bypass path"). In the CI run of commit 279160e byp_s11 is -13.15 dB and byp_s22 -11.89 dB at ss_hot, short of the plan's -14 dB, because the input's real part stays near 30 ohm with the drawn base shunt. Cin, Cout and Rq are still schematics.
     - byp_s11, byp_s22, byp_s21, s11 and s22 rows with the extracted path and shunts
   * - 53
     - path_s12 was judged on the rf bench's schematic copy of bypass_switch, which would pass while the drawn path was never judged.
     - claim false
     - bypass_switch is drawn as a leaf cell with its own configuration, and the path bench runs the extracted cell in both configurations. Drawn with the DC blocks at the pins, the open path's S12 reached -13.7 dB at 20 GHz against -26 dB, through the blocks' bottom plates and the shared 0.1 nH. The blocks now sit between the series switches with their bottom plates on the node that S3 grounds, so each pin sees only a switch junction, and the extracted cell gives -31.7 dB at worst (failure note "Drawn bypass path loses its own isolation to the DC blocks' bottom plates"). The pins now carry the switches' drains, and the pin table says that they take no DC.
     - path_s12 rows of signoff/bypass_switch.toml and signoff/caelum_lna.toml
   * - 41
     - With 0.1 nH in each ground return at tt, high-gain S12 was -31.1 dB against the s12 row's -35 dB, which runs only with no return inductance, while the README said that the rows hold with 0 to 0.1 nH in each return.
     - claim false
     - The output current returned through vss, which the mirror and the bias share: with the RF shunts alone on vss_rf, S12 at tt was still -30.4 dB with 0.1 nH. The core's decoupling, snubber, Q2 base bypasses and damper now return on vss_rf too, with the 30 pH of the bypasses' bus in caelum_lna, and S12 with 0.1 nH is -35.3 dB at worst (ff_cold) in single-corner runs. The README's operating conditions name the three rows that run and hold with ground return (k_ground, delta_ground and s12_ground).
     - s12_ground row (the rf bench at 0.05 and 0.1 nH in each return), README operating conditions
   * - 49
     - Strapping S3, S4, S6 and the bias resistors to the tie ring adds the ring's inductance to their return, which a capacitance-only extraction does not see, against the margins of path_s12 and k_ground.
     - risks k_ground, path_s12
     - S3 in bypass_switch and S4 and S6 in stack_shunts return on vss_rf, a pin of their own that does not tap the substrate, each on its own TopMetal2 strap to the pin, and every bench returns vss_rf through lgnd. In the core the decoupling, the snubber, the Q2 base bypasses and the damper return on a vss_rf strip along its east edge, and the bypasses' bus to it is a port pair with its estimated 30 pH in caelum_lna. The core has no pin shield yet, and the routes from each leaf cell to the pins are not drawn until the macro is.
     - path_s12 rows, k_ground and delta_ground rows, LVS of bypass_switch and stack_shunts (vss_rf apart from vss, and the s4_source_on_vss fault)
   * - 54
     - The shipped model files put S21 0.5 to 1.5 dB above the extracted core and power-down S21 near -40 dB, predating the bypass mode.
     - claim false
     - The model bench also runs the committed files, which were copied again.
     - model_shipped row
   * - 55
     - 100 kohm beside every bench's iref source fed the pin 4.5 uA more at ss_cold, so the stated wake (0.79 us) was 0.37 us short.
     - claim false
     - The pin takes its source alone, and the wake is timed to the settled gain of a run from the operating point with pd low.
     - wake row
   * - 56
     - The operating conditions allowed 0 dBm across pd edges from high gain, where Q2 passes 1.5 V while the stack turns off.
     - claim false
     - From high gain, pd changes with -25 dBm or less.
     - README operating conditions, pending row
   * - 57
     - The model was fitted with schematic bypass path and stack shunts, 0.5 to 0.7 dB above the s21 row's circuit.
     - claim false
     - The model bench runs all three cells extracted; files copied again.
     - model_shipped row
