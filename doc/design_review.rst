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

