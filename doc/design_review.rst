=============
Design review
=============

The plan of Costif was reviewed before any circuit existed, from the
specification and the plan alone. The reviewers worked concrete cases through
it and reported each fault with its failing case. A second reading of the plan
and the specification added two cases (section 3). This table keeps each
finding, its fix and the test or run that covers it, with the result that the
first cut reached. No limit was eased.

Runs are named as in the README's table of runs. Run C1 is the whole CI,
``.ci/run`` on a fresh clone, whose ``signoff run signoff/costif.toml`` runs
every row on the schematic; "logic bench" is the Icarus testbench
``benches/costif_cal_tb.sv`` (``make logic-bench``), which C1 also runs. A
run marked *scratch* was made once outside the repository's benches, and its
deck is not kept.

1. Serious findings
===================

The table below lists the serious findings.

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 22 22 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covering test or run
     - Result
   * - 1
     - The timer's half unit sat on the wrong side, so the search rounded down
       (code 11 at tt, code 0 at high passives and 105 C).
     - serious
     - The timer array holds half a fixed unit fewer than the bank (now 27.5
       against 28), and a trial is kept when its count is below target.
     - Logic bench sweep of the timer model over R C from 0.70 to 1.40 of
       nominal (62 points) and 15 target cases; cal bench at tt (row
       calibration_code); crossing run at high passives, 105 C.
     - Sweep (run L2): every case returns the model's nearest code. Cal at tt in C1: final
       code 12, ideal code 12, code error 0. Crossing run X1 at high
       passives, ff, 105 C, 1.7 V: final code 1, ideal code 1. After the
       extraction and the fixed units' change, C6 gives code error 0 at all
       three corners and X5 the ideal code at three of four crossings
       (one code low at ss, 105 C).
   * - 2
     - The timer OTA's offset counted twice, and the offset budget did not
       close.
     - serious
     - The OTA is held in unity gain through discharge and precharge, Vr is
       vdd/3, and the budget adds random terms as a 3-sigma root-sum-square.
     - Row cutoff_mismatch (10 fixed seeds at tt); a 100-sample timer_core
       mismatch run outside CI.
     - C1: 10 samples from 1.9947 to 2.0035 MHz (within 0.3 %). Run T2,
       100 samples of the timer bench at tt: first crossing 76.75 to 77.43
       periods, sigma 0.126 period (3 sigma 0.49 %), and 0.126 period
       earlier for each millivolt of the OTA's held offset. Run T3, the
       same on the extraction with each sample's own R C: crossing over R C
       0.9881 to 0.9959, 3 sigma 0.57 % against 0.58 % budgeted for the
       comparator offset and the OTA's residue.
   * - 3
     - A late or missing crossing was taken as the next cycle's crossing
       (code 8 against 3, and 8 against 1).
     - serious
     - Integrate runs in periods 16 to 125, the detector is armed late, only
       an armed rise inside integrate stops the count, and timer_core gates
       cross with integrate.
     - Logic bench cases: cross rising at 125.9, 126.5 and 127.5 periods, a
       saturated trial then a rise in discharge, a pulse and an unknown value
       in discharge; cal bench at ss_1v70_m40c printing each cycle.
     - Logic bench: every case returns the clean code with no unknown
       output. C1 at ss_1v70_m40c: counts 105, 86, 77, 82, 79, codes 8, 4,
       6, 5, 4, final 4, ideal 4.
   * - 4
     - With vcm at vdd/2 the bank switches and an NMOS pair had no headroom
       at ss, -40 C, 1.7 V (cut-off 3 to 6 % low).
     - serious
     - vcm = vdd/3, a PMOS pair in its own well, NMOS bank switches, MSB
       switch Ron times C at most 1 ns.
     - OTA bench (pair source voltage) and bank bench (MSB Ron times C) at
       ss_1v70_m40c; filter with real and with ideal switches at the
       low-passive, ss, -40 C crossing.
     - Pair source 1.425 V against 1.45 V; MSB 0.587 ns against 1 ns.
       Real against ideal switches, code 31 at ss_1v70_m40c (scratch):
       -0.27 % against 0.5 %. Crossing run X1 at low passives, ss, -40 C:
       code 29, ideal 29, 1.985 MHz.
   * - 5
     - The timer OTA was open-loop in precharge and reconnected while
       saturated, kicking the virtual grounds.
     - serious
     - Unity gain through precharge, and break-before-make phase switching
       inside timer_core.
     - Timer bench (output difference in unity gain at period 15,
       differential output at period 15.9 against -Vr, the virtual grounds'
       excursion in the three periods after integrate rises, first and
       settled crossing), with three fixed mismatch seeds at tt (run T1);
       cutoff_mismatch row.
     - T1: outputs within 1.2 mV of each other at period 15, precharge error
       below 0.003 %, virtual grounds kicked by 152 to 187 mV at the
       switching and recovered, first and settled crossings 76.97 to 77.43
       periods, equal within 0.01 period in each sample. Row timer_rc of the
       timer core's configuration compares the crossing with the core's own
       R C: 0.9929 at tt on the extraction (runs L1, C3).
   * - 6
     - Centring the filter's OTA shift in Ra was undone by the calibration.
     - serious
     - The typical OTA shift, comparator delay and resistor delay are
       absorbed in the timer's resistor ratio (20.15 Ra).
     - Cal bench at tt: cut-off within 0.3 % of 2.00 MHz plus quantization.
     - C1 at tt: 1.9992 MHz, -0.04 %.
   * - 7
     - The model bench could not form its figure, because benches share no
       results.
     - serious
     - The model bench runs its own transistor calibration.
     - Model bench at every corner (runs M1 and C9).
     - Code difference 0 at tt, ss_1v70_m40c and ff_1v90_105c (final codes
       12, 4 and 22 for both).

2. Minor findings
=================

The table below lists the minor findings.

.. list-table::
   :header-rows: 1
   :widths: 4 26 24 24 22

   * - No.
     - Failing case
     - Fix
     - Covering test or run
     - Result
   * - 1
     - The OTA load was understated (INT3 drives 5.2 kohm and 2 pF per
       side).
     - Benches load each OTA in place.
     - Stability bench, each OTA in its integrator at codes 0 and 31.
     - C6, with the corrected current test and the timer's loops added:
       differential margin at least 67.2 deg, common mode at least
       76.5 deg. C1's figures (75.3 and 70.5 deg) came from the test of the
       wrong sign (section 4, row 6).
   * - 2
     - The timer resistor's own capacitance grows with its width.
     - 1.0 um units, and the delay absorbed in the ratio.
     - timer_core crossing with and without the resistor's parasitic, then
       extracted.
     - Not run as a separate case. The resistor is switched at its
       virtual-ground end, so its tap end never moves. The model bench (run
       M1) bounds it: the model's timer takes the resistor at its DC value,
       with none of the strip's capacitance, and still crosses within 0.1
       period (0.13 %) of the extracted core in every trial at the three
       corners, a bound on every effect that the model leaves out together.
   * - 3
     - The integrate drive could be wired so that the ramp diverges.
     - Each input resistor is driven from the tap that its own side's
       output plate held.
     - timer_core crossing at code 12 within 78 plus or minus 1 period.
     - Timer bench at tt: 77.06 periods.
   * - 4
     - The fast corner narrows the poly, so RC spans 0.70 to 1.37.
     - Crossing runs at both passive extremes.
     - Crossing runs reporting the final code.
     - X1, all at 1.7 V: ff, high passives, 105 C gives code 1; ss, low
       passives, -40 C code 29; ss at 105 C code 11; ff at 105 C code 10;
       each is the ideal code, and the cut-off lies from 1.9765 to
       1.985 MHz (-1.2 to -0.7 %).
   * - 5
     - Targets of 110 and above could not be measured.
     - Targets 60 to 100 are the stated range; the code saturates outside.
     - Logic bench with targets 40, 78, 100, 110 and 200.
     - Codes 0, 12, 23, 28 and 28 (run L2), each equal to the model's nearest
       code; the figures once given here (24 and 29) were not what the bench
       printed.
   * - 6
     - The timer had no warm-up allowance.
     - It settles within the first discharge and precharge (0.6 us).
     - Timer bench with en rising with the first discharge.
     - First cycle within 0.032 period of the settled crossing at all three
       corners, after the start-up fix in the design notes.
   * - 7
     - The Vr divider could leave the precharge short.
     - At most 5 kohm source resistance.
     - Timer bench, differential output at period 15.9 within 0.1 % of -Vr.
     - Below 0.03 % at all three corners.

3. Second reading
=================

The table below lists the cases found on a second reading of the plan.

.. list-table::
   :header-rows: 1
   :widths: 4 26 24 24 22

   * - No.
     - Failing case
     - Fix
     - Covering test or run
     - Result
   * - 1
     - With the inputs first held at vdd, the PMOS pairs cut off and the
       filter can latch with every output high; a start-up row measured
       against the final value would pass it.
     - A steering pair on vcm sends the OTA's tail into the first-stage
       outputs when both inputs sit far above vcm, so the output stage pulls
       down with the pair off.
     - Start-up bench: supply ramp with the inputs held at vdd until 2 us,
       settling measured against vdd/3.
     - C1: 1.12 to 1.14 us at all three corners.
   * - 2
     - The arming check sampled cross before integrate began, so it could
       never reject a comparator left high by its offset.
     - The detector arms on a low synchronised cross at period 24 and takes
       only edges after it.
     - Logic bench with cross high at the start of integrate, and high from
       precharge.
     - Both return the nearest code. The arming at period 17 fails both
       (checked once on a copy of the logic).

4. Review of the first landing
==============================

The first landing was read again against the plan and its benches. The table
below lists the repairs that came of it.

.. list-table::
   :header-rows: 1
   :widths: 4 26 24 24 22

   * - No.
     - Failing case
     - Fix
     - Covering test or run
     - Result
   * - 1
     - The ota_unity bench started with en low, so the power-down clamps
       held the outputs at 0 V and it measured recovery from all-low.
     - A second OTA starts enabled with its outputs, first stage, bias gate
       and fold-sink gate set to the all-high state by ``.ic``; the figure is
       the worse of the two cases.
     - ota_unity bench at the three corners (run R1) and at the four
       crossings (run X3); a scratch copy without the steering pair.
     - R1: 1.071, 1.413 and 1.063 us at tt, ss_1v70_m40c and ff_1v90_105c,
       the all-high case the worse at each. X3: 1.03 to 1.36 us. The
       scratch copy stays latched at 1.80 V and prints no figure, while the
       old case alone still printed one.
   * - 2
     - In the stability bench a failed ``meas`` keeps its previous value, so
       a missing crossing in one case could print another case's margin.
     - Every case has its own measure names, so a failed measure leaves an
       undefined vector, and the ngspice error voids the run.
     - Stability bench at the three corners (run C4 and the landing's CI);
       a scratch copy with the sweep cut at 145 MHz.
     - The figures were unchanged (85.45 and 73.24 deg at tt, from the
       current test of the wrong sign, row 6). In the scratch copy int1_c0's
       crossover at 148 MHz is missing, and signoff reports both stability
       rows as not measured at tt.
   * - 3
     - The start-up bench released both outputs of each integrator from the
       same level, so only the common-mode loop was tested.
     - Two more filters start with their outputs at opposite rails (split,
       and alternate between integrators) with the inputs at vcm; settle_us
       is the worst of the three cases against fixed targets.
     - Row startup (run C3); a scratch copy with the INT1-to-INT2 resistors
       swapped.
     - C3: 1.413, 1.732 and 1.144 us at tt, ss_1v70_m40c and
       ff_1v90_105c. X3: 1.11 to 1.82 us. The swapped copy latches and
       prints no settle_us, while the supply-ramp case alone still printed
       1.13 us.
   * - 4
     - The timer's OTA works in unity gain through discharge and precharge,
       and no stability figure covers that loop (a probe gave 38 to 51 deg).
     - The stability bench holds the timer in discharge and in precharge at
       codes 0 and 31. A series RC (460 ohm, 20 pF) across the virtual
       grounds, closed only outside integrate, damps the loop (design note
       3.7).
     - Stability bench at the three corners (run P2, and the landing's CI).
     - P2: the timer cases have at least 76.1, 81.5 and 69.2 deg at tt,
       ss_1v70_m40c and ff_1v90_105c; without the RC, 56.6 deg at ff
       (run P1).
   * - 5
     - THD at ss was printed as -102.6 dB, near the simulation's floor.
     - The floor was measured with a linear ladder of res_high_po and
       cap_mim_m3_1 in place of the filter (benches/thd_floor.sp,
       ``make thd-floor``).
     - Run F1.
     - The chain's floor is -110.1 dB at ss_1v70_m40c at the thd bench's
       step, and falls with the step (-117.9 dB at 5 ns). The thd bench
       gains only 2 dB at 5 ns, so its figure is mostly the circuit's own
       residue with ngspice's linear res_high_po, not the floor alone. THD
       is stated as below -100 dB.
   * - 6
     - The stability bench's current test took the returned current with
       the wrong sign, so stability_differential printed 73.9 deg where the
       filter's loops had 54.7 deg at tt and 46.0 deg at ss_1v70_m40c.
     - The test is corrected (design note 6.4). The OTA's nulling resistor
       is 0.7 kohm and its Miller capacitor 1.8 pF (design note 2.9).
     - A loop of known gain through the bench's formulas; stability bench
       at the three corners (run P2, and the landing's CI).
     - The corrected form returns the known gain. P2: the filter's loops
       have at least 73.9, 79.2 and 67.1 deg at tt, ss_1v70_m40c and
       ff_1v90_105c.

5. Review of the drawn timer core
=================================

The plan's change for drawing the timer core was reviewed before the layout
was drawn. The table below lists its findings.

.. list-table::
   :header-rows: 1
   :widths: 4 26 24 24 22

   * - No.
     - Failing case
     - Fix
     - Covering test or run
     - Result
   * - 1
     - Splitting the core would drop the OTA and comparator from the cal
       bench's cell list, and seven rows would fail.
     - The cal bench lists ota, bank, comparator, bias, timer_core and
       timer_control, in both configurations.
     - ``signoff run`` (runs C3 and C6) and the crossing runs (runs X2 and
       X5).
     - Every row of the cal bench is printed at every corner.
   * - 2
     - The extraction adds about 4.6 % of capacitance between the plates of
       the timer's array alone, which would move the code by two.
     - The bank carries the extracted terms per unit between the same nets,
       the filter the cross-side terms; the trim is unchanged.
     - Cal bench at every corner (run C3), at the crossings (run X2), and at
       tt on the schematic and the extraction (runs C1 and E1).
     - At tt the code moved from 12 to 10 and stayed ideal, the cut-off
       from 1.9992 to 2.0019 MHz (design note 5.4). C3: code error 0, 0 and
       -1 at tt, ss_1v70_m40c and ff_1v90_105c, cut-off 2.0019 to
       2.0248 MHz. X2: the ideal code at all four crossings, but code 0 at
       high passives, ff, 105 C, which left the bank no range there. Two
       fixed units then left the bank and the timer (design note 5.5). C6:
       code error 0 at all three corners, cut-off 1.9996 to 2.0226 MHz. X5:
       codes 1 to 27 at the crossings (section 6).
   * - 3
     - A circuit fault aimed at the model's agreement cannot fail it, because
       a slip in a block that the model measures moves the model and the
       transistors alike.
     - The fault bank_fixed_units deletes four of the bank's fixed units, a
       schematic block that the model measures, and aims at the
       calibration_code row. No circuit fault patches timer_core.spice.
     - The faults check of ``signoff run`` (run C9); the model bench and the
       cal bench on a patched copy at tt (run F3).
     - F3: the model's cut-off moves from 1.9998 to 2.2097 MHz and its bank
       at code 0 from 5.2695 to 4.5626 pF, while the model's and the
       transistors' codes stay at 12 (difference 0); the cal bench gives
       -4 LSB and 2.2076 MHz, so calibration_code fails (design note 7.3).
   * - 4
     - The logic bench cannot run over corners.
     - The logic bench drives the timer model with stated synthetic
       parameters (R C from 0.70 to 1.40 of nominal, targets 60 to 100), and
       agreement at each corner is the model bench's.
     - logic_bench and model_agreement (runs L2, M1 and C9).
     - L2: 95 cases, no failure, no unknown output; the planted slip
       count_at_target gives 48 failures. M1: code difference 0 at every
       corner.
   * - 5
     - The timer's OTA has about 40 deg of margin in its unity-gain phase.
     - As finding 4 of section 4: a switched series RC across the virtual
       grounds, drawn in the core (design notes 3.7 and 5.6).
     - Stability bench, timer in discharge and precharge at codes 0 and 31
       (runs C6 and X5).
     - C6: the timer's cases keep at least 69.5 deg differential at
       ff_1v90_105c; X5: at least 69.2 deg at the crossings.
   * - 6
     - Minor: the generators draw res_high_po only at the kit's widths; the
       wires between the core and its OTA and comparator need estimates;
       faults should aim at short benches.
     - The 1.0 um strips are drawn with the 1p41 generator given w and wmin
       of 1.0; timer.spice holds the wire estimates; the faults aim at the
       power row (one corner) and at LVS.
     - LVS of timer_core and the faults check (run C3).
     - LVS matches, and both faults are caught.
   * - 7
     - Layout finding: the damping RC's switches sit on vgp and vgn, nets of
       the drawn arrays, but were first put in timer_control, a schematic
       leaf.
     - The switches, the resistor and the sixteen MIM units are drawn in
       timer_core; timer_control keeps the driver (design note 5.6).
     - DRC, LVS and timer_rc of the timer core's configuration (runs C6 and
       C7).
     - DRC clean in both decks, LVS matches, timer_rc 0.9928 at tt.
   * - 8
     - Layout finding: the kit's generator draws a res_high_po strip of
       exactly 0.5 um with a sliver that fails Magic's poly.1a.
     - The damping resistor is 0.51 um long in the schematic and the layout
       (design note 5.7).
     - Magic DRC of the timer core (runs C6 and C7).
     - Clean.

6. Crossing cases
=================

Each block's shortest bench was run once outside CI at the four crossing
corners of benches/crossing.toml, all at 1.7 V, with the timer core from its
extraction (runs X4 and X5). The table below lists what they found.

.. list-table::
   :header-rows: 1
   :widths: 4 26 24 24 22

   * - No.
     - Failing case
     - Fix
     - Covering test or run
     - Result
   * - 1
     - ff, 105 C, high passives: after the extraction's terms the search
       ended at code 0, the bank's last code (run X2).
     - Two fixed units left every bank side and both timer sides (design
       note 5.5).
     - Cal bench at the four crossings (run X5).
     - Final code 1, ideal 1, 2.0273 MHz; code 0 would give 2.1022 MHz. At
       ss, -40 C, low passives the code is 27 (ideal 27), 2.0142 MHz, so
       the range has one code below and four above.
   * - 2
     - ss, 105 C: the search ends one code below the ideal one.
     - None; the row allows one code.
     - Cal bench (run X5).
     - Final code 10 against 11, 2.0308 MHz (+1.5 %).
   * - 3
     - Stability at the crossings was first read with the current test of
       the wrong sign (run X2).
     - The corrected bench, and the OTA's compensation of design note 2.9.
     - Stability bench at the four crossings (run X5).
     - Worst differential margin 62.7 deg (INT3 at code 31, ss, -40 C, low
       passives), worst common-mode margin 71.9 deg there; the timer's
       cases keep at least 69.2 deg.
   * - 4
     - The block benches of the OTA, its unity-gain recovery and the
       comparator had been run at the crossings before the compensation
       changed (run X3).
     - Run again on the new OTA.
     - ota, ota_unity and comparator benches (run X4).
     - OTA: DC gain 68.0 to 75.2 dB, GBW 59.0 to 98.2 MHz, pair source at
       most 1.42 V. Unity-gain recovery at most 1.48 us. Comparator: offset
       -0.14 to -0.44 mV, delay 9.9 to 13.6 ns.


7. Review of the built IP
=========================

The signed-off IP was reviewed as at a design review, with runs outside the
project, and the plan's next steps (Costif Architecture, section 8) were
read with scratch runs of the landed netlists (Costif Design Review, section
4). The first
table lists the findings on the built IP (section 4.1 of the review) and the
repairs of its minor findings, the second the findings on the plan's next
steps (section 4.2). Findings whose fix belongs to blocks not built yet (the
held code, the modes and their branch switches) say so, and are left to the
work that builds them.

7.1 The built IP
----------------

.. list-table::
   :header-rows: 1
   :widths: 4 26 24 24 22

   * - No.
     - Failing case
     - Fix
     - Covering test or run
     - Result
   * - 1
     - The passband ripple was about 1 dB, not 0.5 dB: 0.87 to 1.07 dB peak
       to peak over eight corners, 0.77 dB above DC at ff, 105 C, high
       passives. With ideal OTAs the netlist gives 0.51 dB, so the OTAs'
       finite bandwidth raises the leapfrog's Q.
     - A phase-lead resistor Rc of 332 ohm in series with each side's array,
       eight strips drawn in bank_pair so that every unit sees the same
       series resistance (design note 4.3). The cal bench prints the ripple
       from 10 kHz to 1.5 MHz, and the ripple row holds it at most 0.6 dB.
     - Ripple row at the three corners (runs T8, D3 and C11), cal bench at
       the four crossings (run X7), and the datasheet's comparison with the
       ideal Chebyshev.
     - 0.560, 0.578 and 0.546 dB at tt, ss_1v70_m40c and ff_1v90_105c
       (runs T8 and D3); 0.542 to 0.589 dB at the crossings (run X7). Being
       met at every corner and crossing, the ripple row is binding.
   * - 2
     - The banks matched the timer's array only at code 12 (-0.08 to +0.66
       unit from code 4 to 31), so the search truncated: five of twelve
       unseen mismatch seeds ended one code low at tt.
     - The filter's banks are bank_pair, drawn by the timer's array
       procedure (layout/unit_array.tcl) and simulated from its extraction;
       the copied array terms are gone. The array_match row holds each
       filter side 0.5 +/- 0.1 unit above the same timer side at every code.
     - array_match at the three corners (runs A8 and C11) and the four
       crossings (run X7); cutoff_mismatch (run C11); twelve seeds that CI
       does not use (seed 2027, run M2).
     - 0.458 to 0.485 unit at every code at the corners and crossings,
       within 0.03 unit from code to code (runs A8 and X7). M2: all twelve
       samples end on code 12, the ideal code, at 1.9856 to 1.9952 MHz.
       C11: all ten of CI's seeds end on code 12, 1.9885 to 2.0002 MHz.
   * - 3
     - After one calibration the cut-off drifts by about -0.05 %/C, 7 % low
       from -40 to 105 C.
     - A held filter code, a drift figure and a recalibration rule (plan,
       section 8.3).
     - Section 8.1, finding 1: logic bench cases of the held code (run C13),
       drift bench (runs C13 and D4).
     - Answered there.
   * - 4
     - Repair 1: the stability bench held integrate low, so the timer's
       integrate phase had no margin figure.
     - The bench adds the timer in integrate at codes 0 and 31, with a 1 MH
       inductor per side in the bench alone for the operating point, and
       takes every margin into -180 to 180 deg (design notes 6.5 and 6.6).
     - Stability rows at the three corners (run C11) and the four crossings
       (run X7).
     - C11: worst differential margin 76.90, 71.16 and 71.24 deg at tt,
       ss_1v70_m40c and ff_1v90_105c, the timer in integrate at code 31
       the worst loop at ff (71.24 deg) and INT3 at code 31 elsewhere. X7: worst differential margin 64.3 deg (the timer in
       integrate at code 31, ss, -40 C, low passives), worst common-mode
       margin 74.4 deg.
   * - 5
     - Repair 2: a comment in timer_core.spice stated that the trim put code
       12 at 77.07 periods, against 77.53 to 78.19 measured.
     - The trim was derived again (design note 4.5); the comment states what
       the trim does (the count's threshold half a unit above the filter's
       2.00 MHz capacitance) and the resistor it gives (422 kohm), without a
       period figure.
     - Cal bench at tt (run T8); the comments of the circuits were read
       again against the landed circuit.
     - T8: counts 85, 68, 77, 80 and 79, final code 12, the ideal code.
   * - 6
     - Repair 3: the OTA's Miller resistor was 1 um by 1 um, 299.5 of about
       705 ohm head resistance, and had no mismatch run at the ss, -40 C,
       low-passive crossing (62.7 deg).
     - Four strips 13.6 um long in parallel, 1.2 kohm with 6 % head (design
       note 2.10).
     - Stability bench with ten seeds at that crossing (run K4); stability
       at the corners and crossings (runs C11 and X7).
     - K4: the worst loop keeps 63.7 to 64.9 deg and the common-mode loop
       73.1 to 74.9 deg over seeds 1 to 10.
   * - 7
     - Repair 4: THD rests on a res_high_po with no voltage coefficient in
       ngspice.
     - A bound from the kit's own commented voltage-coefficient terms,
       stated as an estimate (design note 4.6).
     - Hand estimate from the filter's swings (run N2 for the swings) and a
       scratch THD run with the terms added (run H1).
     - Hand estimate -60.7 dB (-48.9 dB with every term added in
       magnitude); H1: -61.71 dB with the terms against -99.92 dB without,
       at ss_1v70_m40c, 11.7 dB inside the limit even at face value.
   * - 8
     - Repair 5: the datasheet gave no source impedance or input
       common-mode tolerance, did not say where the model's filter line comes
       from, and gave the ripple as the specification's 0.5 dB.
     - The datasheet's operating conditions give the 100 ohm source per side
       within the 9.9 kohm input resistor and the input common-mode range;
       the model's section says that its line passes through the filter
       bench's cut-offs at codes 0 and 31; the ripple is given as measured.
     - Filter bench with the input common mode swept from -0.3 to +0.3 V
       about vcm at the three corners and at ss, -40 C, low passives (run
       N1).
     - From -0.3 to +0.2 V the cut-off moves by at most 0.29 % and the DC
       gain by at most 0.007 dB; at +0.3 V the first pair's tail keeps
       0.16 V at ss, -40 C and the cut-off falls by 0.65 %.
   * - 9
     - Repair 6: the timer core's extraction is asymmetric beyond 1 % on
       platep against platen, vgp against vgn and bit 3's plate.
     - Each cause is recorded (design note 5.12): the precharge switches'
       sizes, bit 3's column placement and the switch-source buses beside
       bit 4's bus. bank_pair has no precharge switches, and its sides are
       point-symmetric; its remaining differences are recorded in design
       note 5.13.
     - Extractions of both blocks (runs A1 and A2); array_match per side
       (runs A8 and X7).
     - The simulated sides agree within 0.2 % in the timer (mean steps
       183.91 and 183.59 fF) and within 0.03 unit in the match row.

7.2 The plan's next steps
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 26 24 24 22

   * - No.
     - Failing case
     - Fix
     - Covering test or run
     - Result
   * - 1
     - Scaling the OTA's bias with the mode latches the filter at start-up
       at ss, -40 C, 1.7 V.
     - The OTA's current stays as it is; the phase lead of this step did
       not change it.
     - Start-up bench at the three corners (run C11) and the four crossings
       (run X7). The modes are not built yet.
     - C11: 1.297, 1.566 and 1.159 us at tt, ss_1v70_m40c and
       ff_1v90_105c. X7: 1.14 to 1.66 us. The mode rows remain for the
       work that builds the modes.
   * - 2
     - A fixed Rc broke the mode ratio when the OTA's current scaled.
     - The OTA's current is fixed, so one Rc serves every mode.
     - Section 8.1, finding 3: mode ratio rows (runs C13 and X9).
     - Met at the corners; missed at three crossings (section 8.2, finding 1).
   * - 3
     - Rc and the branch switches move the filter and not the timer.
     - The timer's trim was derived again with Rc and bank_pair's extraction
       in place (design note 4.5), never to absorb a plate-to-plate term.
       The branch switches are not built yet, and their share of the trim
       is left to the work that builds them.
     - Cal bench at tt with the first and second trims (runs T5 to T8), the
       cutoff rows at the three corners (run C11) and the four crossings
       (run X7).
     - With the first trim +2 LSB at tt (run T5); with the second, the ideal
       code at every corner and crossing, 1.9915, 2.0211 and 2.0135 MHz at tt, ss_1v70_m40c and
       ff_1v90_105c (run C11), and 1.9819 to
       1.9956 MHz at the crossings (run X7).
   * - 4
     - Minor: a fixed Rc leaves about +/-0.2 dB of ripple spread.
     - The ripple row was a stretch row until met at every corner and
       crossing.
     - Runs T8, D3 and X7.
     - 0.542 to 0.589 dB; the row now binds.
   * - 5
     - Minor: matching the branch switches' Ron over R; the held code's
       settling at done.
     - Left to the work that builds the modes and the held code.
     - Section 8.1, findings 5 and 6: branch_switch row (runs C13 and J13),
       settling bench (runs Z1 and Z3).
     - Answered there.

8. Review of the modes and the held code
========================================

The held code, the drift figure and the bandwidth modes answer finding 3 of
section 7.1 and findings 1 to 3 of section 7.2 (Costif Design Review,
sections 4.1 and 4.2). The first table covers those findings and the minor
ones left open, the second the findings that the new blocks brought.

8.1 Findings of the plan's review
---------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 26 24 24 22

   * - No.
     - Failing case
     - Fix
     - Covering test or run
     - Result
   * - 1
     - After one calibration the cut-off drifts by about -0.05 %/C, and a
       recalibration walks the filter through every trial code (review 4.1,
       finding 3).
     - The logic holds filter_code from done to done. The drift bench prints
       the cut-off at the code found at tt, at -40 and 105 C, and the datasheet
       gives the recalibration rule (section 11).
     - Logic bench cases of the held code (run C13); drift goals at tt (run
       C13) and the drift bench at the two other corners (run D4).
     - 105 checks, none failed. At tt the cut-off at code 13 is 2.0686, 2.0134
       and 1.9237 MHz at -40, 27 and 105 C (+3.43, +0.67 and -3.81 %). Worst
       slope -0.069 %/C at 105 C, which with the budget's 0.4 % margin gives a
       recalibration after 5 C of change.
   * - 2
     - Scaling the OTA's bias with the mode latches the filter at start-up at
       ss, -40 C, 1.7 V (review 4.2, finding 1).
     - The OTA's current is the same in every mode; only resistor branches
       switch.
     - Start-up bench in every mode at the three corners (run C13) and the four
       crossings (run X9); power in every mode at tt (run C13).
     - C13: 1 MHz 2.024 to 3.077 us, 4 MHz 1.129 to 1.143 us, 2 MHz 1.159 to
       1.445 us. X9: at most 3.34 us. The supply power is 5.265 mW in every
       mode (run C13).
   * - 3
     - A fixed Rc broke the mode ratio when the OTA's current scaled (review
       4.2, finding 2).
     - With the current fixed, the phase lead follows the mode. The ratio was
       still lost to the OTA's gain error on the resistive virtual ground (-3.4
       to -4.2 % at 4 MHz, run J1), which a cross-coupled MIM capacitor on
       every branch takes back (design note 4.7).
     - Mode ratio rows at the three corners (run C13) and the crossings (run
       X9).
     - C13: -0.368 to +0.253 % at 1 MHz and -0.339 to +0.382 % at 4 MHz. At the
       crossings the ratio misses 0.5 % (8.2, finding 1).
   * - 4
     - Rc and the branch switches move the filter and not the timer (review
       4.2, finding 3).
     - The timer's trim was derived again with the switches and the gain
       compensation in place: 40 segments and a 25.79 um trim per side (design
       note 4.8).
     - cutoff and calibration_code rows (run C13), the crossings (run X9).
     - C13: the ideal code at every corner, 2.0134, 1.9949 and 1.9809 MHz at
       tt, ss_1v70_m40c and ff_1v90_105c; the ten seeds 2.0119 to 2.0174 MHz.
       The crossings end on the ideal code except ss, -40 C, low passives (one
       code high, 1.9640 MHz, run X9).
   * - 5
     - Minor: the branch switches' Ron over R (review 4.2).
     - Fingers scaled as 1/R, so Ron over R is the same in every branch within
       0.03 %, and the shorter branches have twice the fingers of the two-unit
       branch.
     - branch_switch row at the three corners (run C13) and the crossings (run
       J13).
     - 0.27 to 0.33 % at the corners, at most 0.44 % at the crossings (ss, 1.7
       V, 105 C), against 0.5 %.
   * - 6
     - Minor: the held code's step at done moves the integrators' state by up
       to a third (review 4.2).
     - The settling is a datasheet figure.
     - Code steps 15 to 16, 16 to 0 and 16 to 31 at done with a 200 kHz
       tone (run Z1 for the first, run Z3 for all three).
     - Z1: within 1 mV of the settled output 1.16 to 1.74 us after the step
       from 15 to 16, from a peak difference of 188 to 193 mV. Z3: 1.16 to
       1.75 us for that step, 0.16 to 0.44 us from 16 to 0 and 1.49 to
       1.94 us from 16 to 31.
   * - 7
     - Minor: a fixed Rc leaves about +/-0.2 dB of ripple spread.
     - The ripple row binds in the 2 MHz mode; the other modes' ripple is
       printed.
     - cal bench at the corners (run C13) and crossings (run X9).
     - C13: 0.514 to 0.532 dB at 2 MHz, 0.511 to 0.519 dB at 1 MHz, 0.511 to
       0.551 dB at 4 MHz. X9: at most 0.562 dB at 2 MHz, 0.715 dB at 4 MHz.

8.2 Findings on the new blocks
------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 30 36

   * - No.
     - Finding
     - Cause
     - State
   * - 1
     - The mode ratio misses its 0.5 % at three of the four crossings: -1.55 to
       +1.72 % at 4 MHz and -0.89 to +0.82 % at 1 MHz (run X9). The cut-offs
       there stay within 5 % (0.990 to 1.008 and 3.867 to 4.120 MHz).
     - The gain compensation is a fixed capacitance, while the error that it
       takes back is G / wt, and it acts against the bank at the calibrated
       code. The locked corners pair high passives with a slow OTA and low
       passives with a fast one, and their errors cancel; the crossings pair
       them the other way.
     - Open, in signoff/pending as a project row. A compensation that is a
       fixed share of the bank, or an OTA bias whose bandwidth follows the
       filter's RC, would follow both; neither is built.
   * - 2
     - INT3 at code 31 keeps 57.2 deg of differential margin in the 4 MHz mode
       at ss, -40 C, low passives (60.0 deg at 2 MHz, run X9).
     - The gain compensation couples each output back into the opposite virtual
       ground; without it the same case keeps 65.5 and 63.1 deg (run J15). A 10
       kohm resistor in series with it moved the 4 MHz ratio by up to 1.6 % at
       the code of each corner (run J16) and was not kept.
     - Open, in signoff/pending as a project row. The locked corners keep 64.29
       deg at 4 MHz and 66.66 deg at 2 MHz at worst (run C13).
   * - 3
     - The branch switch's Ron over R is worst hot, not at ss, -40 C, where the
       plan puts it: 0.61 % at ss, 1.7 V, 105 C with the first sizes (run X8).
     - The low-Vt switch's mobility falls faster with temperature than its
       threshold does.
     - Repaired: fingers 1.36 times wider (design note 4.9), 0.44 % at worst
       (run J13).
   * - 4
     - In the 1 and 4 MHz modes the budget, with the mode ratio's 0.5 %, comes
       to 5.1 % against 5 %.
     - The plan's budget for the modes adds the ratio to the 2 MHz budget of
       4.6 %.
     - Open, in signoff/pending as a project row. The rows are met with the
       simulated ratios (at most 0.38 % at the corners, run C13), and the
       datasheet's recalibration rule leaves no temperature margin in those
       modes.
   * - 5
     - The datasheet's mode-change settling omitted its code, 16, and section
       5 stated its calibrated accuracy beyond its corners.
     - The bench's condition and the table's reach were not written beside
       the figures.
     - Repaired, against runs Z2, C13 and X9.
