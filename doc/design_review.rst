Design review of the plan
=========================

The plan was reviewed twice before the circuit existed, from the requirements and the plan alone, by hand calculation on the kit's npn13G2 card. The table keeps every failing case that held for the plan, with the fix that went into the design and the row, bench figure or test that covers it. Cases found later by simulation of the circuit are in doc/failures.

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
     - The pin table gives the greatest iref pin voltage and the headroom left. The idd bench prints the pin voltage.
     - viref row (at most 1.35 V at every corner)
