# Costif

Costif is a fully differential third-order Chebyshev active-RC low-pass filter
in SKY130, with a 2.00 MHz cut-off (-3 dB) and 0.5 dB ripple, for the
anti-alias front end of a fast ADC channel. It runs from 1.7 to 1.9 V over
-40 to 105 C. A self-referenced replica RC timer, timed against the 26 MHz
clock, and a 5-bit successive-approximation search of the
capacitor-bank code hold the cut-off over process, voltage and temperature
without an accurate reference. The technique follows the fully differential RC
calibrator of I. Nam et al., "A Fully Differential RC Calibrator for Accurate
Cut-off Frequency of a Programmable Channel Selection Filter", Section II.
Two pins select a cut-off of 1.00, 2.00 or 4.00 MHz by switching resistor
branches, so one calibration serves all three, and the filter holds the code
of the last calibration while a new one runs.

Every block is a transistor schematic except the timer core and the bank
pair (both capacitor banks of one integrator), which are drawn in Magic on one
shared array procedure and simulated from their capacitance extractions
wherever they appear. The calibration logic is co-simulated.

## 1. Block diagram

```
              +--------------------------- filter ----------------------------+
   inp/inn -->| INT1 (lossy) <--> INT2 <--> INT3 (lossy)                      |--> outp/outn
              | ota + bank_pair   ota + bank_pair   ota + bank_pair (drawn)   |    (ADC: 2 pF per
              +-------------------------------^-------------------------------+     side, 20 kohm)
                                              | filter_code[4:0], held
   clk 26 MHz -->+-------------+  code, phases, timer_en  +----------------------+
   target[7:0] ->| costif_cal  |------------------------->| timer                |
   rst_n, start->| (logic)     |<-------------------------| timer_core (drawn):  |
                 +-------------+         cross            |  arrays, R, switches |
                                                          | timer_control, ota,  |
                                                          | comparator           |
                                                          +----------------------+
   ibias 10 uA ----> bias: mirrors to each block, vcm = vdd/3 from a divider
   bw[1:0] --------> mode_select: branch switches of every filter resistor
```

The blocks are described in the following table.

| Block | Source | Function |
|---|---|---|
| ota | circuits/ota.spice | Two-stage Miller OTA, folded-cascode first stage, PMOS pair in its own well, 1.2 kohm nulling resistor of four long strips, resistive-sense CMFB to vcm |
| bank_pair | circuits/bank_pair.spice, layout/bank_pair.tcl | Drawn leaf: both banks of one integrator on the timer's array (layout/unit_array.tcl), 26 fixed units per side behind an always-on switch and 31 binary-switched MIM units with NMOS switches on the virtual-ground side, and the phase-lead resistor Rc of 332 ohm per side (eight strips) between the virtual ground and the array |
| comparator | circuits/comparator.spice | Continuous-time comparator, PMOS input, untrimmed offset |
| bias | circuits/bias.spice | 10 uA mirrored to each block, vcm = vdd/3 from a poly divider |
| timer_core | circuits/timer_core.spice, layout/timer_core.tcl | Drawn leaf: both unit arrays in one common-centroid array with code switches and inverters (layout/unit_array.tcl), 25.5 fixed units per side, the interdigitated resistor strings (40 segments of 10.0 kohm and a 25.79 um trim per side), the Vr divider with taps at vdd/2 and vdd/6, the switched RC that damps the OTA's unity-gain loop, and every switch on their nets |
| timer_control | circuits/timer_control.spice | Break-before-make phase drivers, the damping RC's driver, start-up boost and the cross gate by integrate |
| timer | circuits/timer.spice | Timer parent, not a listed cell: timer_core, timer_control, ota and comparator, with the wire estimates between them |
| mode_select | circuits/mode_select.spice | Bandwidth pins bw0 and bw1, each through its own inverter pair, decoded into the enables of the 1, 2 and 4 MHz branches |
| mode_resistor, mode_resistor2 | circuits/mode_resistor.spice, circuits/mode_resistor2.spice | One filter resistor as three branches of identical units (one, one and two units of one or two segments) joined at the virtual ground by low-Vt NMOS switches with the same Ron over R in every branch; mode_resistor2 also carries the gain compensation, MIM capacitors from each branch to the integrator's opposite output |
| filter | circuits/filter.spice | Node-scaled leapfrog of three integrators, each an ota and a bank_pair, with fourteen mode resistors, mode_select and the wire estimates between them |
| costif | circuits/costif.spice | Analog top: filter, timer and bias, with the filter's held code (fcode0 to fcode4), the timer's trial code (code0 to code4) and the bandwidth pins on separate pins |
| costif_cal | rtl/costif_cal.sv | 128-period cycles, counter, detector armed at period 24, MSB-first SAR, done, and filter_code, loaded only when done rises |

## 2. Results

The figures below are from run C13, the whole CI on a fresh clone with an
empty HOME. Its spec check met every row of signoff/costif.toml, and the
timer core and bank pair configurations ended in SIGNOFF PASS; two fault
patches no longer applied (design note 6.7), and run C14, the whole CI again
after they were made anew, was cut off by a machine reset before its end.
Run C15, the whole CI again on the same commit, ended in SIGNOFF PASS for
all three configurations with all six faults caught, and its values.csv
holds every figure below as run C13 gave it. Run C16, the whole CI on the
commit that added the pending list's budget row and the settling bench's
reset steps, ended the same way, with the same values.csv as C15. The timer core and the three bank pairs
are simulated from their capacitance extractions in every bench that holds
them (cal, thd, top, stability, model, drift, array_match and the timer
bench); the OTA, comparator, bias, timer control and the mode blocks are
schematics with estimated wire loads, and filter.spice holds the wire
estimates between the bank pairs, the OTAs and the resistors. The Source
column says which. signoff's own table marks each row "met on the schematic"
because some cells are schematics. The typical figure is at tt (1.8 V,
27 C), and the worst is over tt, ss_1v70_m40c and ff_1v90_105c where the row
names all three.

| Row | Limit | tt | Worst | Source | Run |
|---|---|---|---|---|---|
| cutoff (MHz) | 1.90 to 2.10 | 2.0134 | 1.9809 (ff) | extracted timer and bank_pair | C13 |
| cutoff_mismatch, 10 seeds at tt (MHz) | 1.90 to 2.10 | 2.0119 to 2.0174 | 2.0174 | extracted timer and bank_pair | C13 |
| passband_high (dB) | at most 1.0 | -0.0068 | 0.0039 (ss) | extracted bank_pair | C13 |
| passband_low (dB) | at least -1.0 | -0.5248 | -0.5359 (ff) | extracted bank_pair | C13 |
| stopband, attenuation at 6 MHz (dB) | at least 30 | 34.45 | 34.45 (tt) | extracted bank_pair | C13 |
| thd, 1.0 Vppd at 200 kHz, ss only (dB) | at most -50 | not run at tt | -102.2 | extracted timer and bank_pair | C13 |
| calibration_cycles | at most 5 | 5 | 5 | extracted timer | C13 |
| calibration_code (LSB) | -1 to 1 | 0 | 0 | extracted timer and bank_pair | C13 |
| noise, 10 kHz to 2 MHz, tt only (uVrms) | at most 150 | 84.1 | 84.1 | schematic bank_pair, by .noise | C13 |
| power, tt only (mW) | at most 9.0 | 5.26 | 5.26 | extracted timer (off), schematic filter | C13 |
| function_typical, gain at 2.00 MHz (dB) | -4.3 to -2.0 | -2.844 | -2.844 | extracted timer and bank_pair | C13 |
| function, gain at 2.00 MHz (dB) | -4.3 to -2.0 | -2.844 | -2.844 (tt) | extracted timer and bank_pair | C13 |
| stability_differential, filter and timer loops (deg) | at least 60 | 71.04 | 66.66 (ff) | extracted timer and bank_pair | C13 |
| stability_common_mode (deg) | at least 45 | 81.28 | 78.84 (ff) | extracted timer and bank_pair | C13 |
| startup, worst of ramp, split and alternate starts (us) | at most 10 | 1.189 | 1.445 (ss) | schematic | C13 |
| timer_rc, crossing over the core's own R C (timer core's configuration) | 0.99 to 1.01 | 0.9927 | 0.9927 to 0.9930 at the three corners | extracted timer | C13 |
| bank_pair_step, step between adjacent codes (bank pair's configuration, units) | 0.5 to 1.5 | 0.778 to 1.331 | 0.747 to 1.378 | extracted bank_pair | C13 |
| array_match, filter side over timer side at every code (unit) | 0.4 to 0.6 | 0.459 to 0.482 | 0.458 to 0.485 | both extractions | C13 |
| ripple, 10 kHz to 1.5 MHz, peak to peak (dB) | at most 0.6 | 0.518 | 0.532 (ss) | extracted bank_pair | C13 |
| branch_switch, Ron over its branch (%) | at most 0.5 | 0.281 | 0.327 (ff) | schematic | C13 |
| mode1_cutoff (MHz) | 0.95 to 1.05 | 1.0060 | 0.9929 (ff) | extracted timer and bank_pair | C13 |
| mode4_cutoff (MHz) | 3.80 to 4.20 | 4.0325 | 3.9484 (ff) | extracted timer and bank_pair | C13 |
| mode1_ratio, against half the 2 MHz cut-off (%) | -0.5 to 0.5 | -0.066 | -0.368 (ss) | extracted bank_pair | C13 |
| mode4_ratio, against twice the 2 MHz cut-off (%) | -0.5 to 0.5 | +0.142 | +0.382 (ss) | extracted bank_pair | C13 |
| mode1_passband_high, low, 10 kHz to 0.75 MHz (dB) | -1.0 to 1.0 | +0.037, -0.475 | +0.044 (ss), -0.483 (ff) | extracted bank_pair | C13 |
| mode4_passband_high, low, 10 kHz to 3 MHz (dB) | -1.0 to 1.0 | -0.095, -0.611 | -0.076 (ss), -0.628 (ff) | extracted bank_pair | C13 |
| mode1_stopband, at 3 MHz (dB) | at least 30 | 34.67 | 34.67 (tt) | extracted bank_pair | C13 |
| mode4_stopband, at 12 MHz (dB) | at least 30 | 33.93 | 33.66 (ss) | extracted bank_pair | C13 |
| mode4_stability_differential, filter loops (deg) | at least 60 | 67.42 | 64.29 (ss) | extracted bank_pair | C13 |
| mode4_stability_common_mode (deg) | at least 45 | 81.45 | 78.83 (ff) | extracted bank_pair | C13 |
| mode1_startup, mode4_startup (us) | at most 10 | 2.535, 1.129 | 3.077 (ss), 1.143 (ff) | schematic | C13 |
| mode1_power, mode4_power, tt only (mW) | at most 9.0 | 5.26, 5.26 | | extracted timer (off), schematic filter | C13 |
| mode1_noise to 1 MHz, mode4_noise to 4 MHz, tt only (uVrms) | at most 150 | 75.8, 98.5 | | schematic bank_pair, by .noise | C13 |
| drift_cold, drift_hot, stretch, code found at tt, at -40 and 105 C (%) | none | +3.43, -3.81 | | extracted timer and bank_pair | C13 |
| model_agreement, model's final code less the transistors' (LSB) | -1 to 1 | 0 | 0 | model from block runs on both extractions | C13 |
| model_filter, model_filter_mode1, model_filter_mode4, worst of 32 codes (%) | at most 1.0 | 0.123, 0.098, 0.115 | 0.143, 0.114, 0.413 | model and both extractions | C13 |
| model_yield, stretch, 500 draws at tt (%) | at least 99 | 99.8 | | model | C13 |
| logic_bench, failed checks | at most 0 | 0 | | Icarus, around the timer model | C13 |
| logic_reset, unknown outputs | at most 0 | 0 | | Icarus | C13 |
| flow_setup, worse of slow and fast (ns) | at least 0 | 8.996 (slow) | | routed logic, OpenROAD | C13 |
| flow_hold, worse of slow and fast (ns) | at least 0 | 0.141 (fast) | | routed logic, OpenROAD | C13 |
| flow_route, detailed-route violations | at most 0 | 0 | | routed logic, OpenROAD | C13 |

Every row from bank_pair_step on, except the specification's model, logic and
flow rows, is the project's own, beyond the specification. The drift rows
are stretch rows with no bound, and two goals with no bound record their
figures in every run. The ripple row was a stretch row until the ripple was
met at the three corners and the four crossings, and now binds.

The stability rows take the worst of every OTA in every feedback
configuration: the three integrators at codes 0 and 31, and the timer held in
discharge, in precharge and in integrate at codes 0 and 31; the 4 MHz rows
take the integrators again with the halved resistors. The worst differential
loop is INT3 at code 31. All ten mismatch seeds of the cutoff_mismatch row end
on code 13, the ideal code.

THD at ss is -102.2 dB in simulation, where ngspice's res_high_po has no
voltage coefficient. The floor of the tone chain with a linear ladder in
place of the filter is -110.1 dB at ss_1v70_m40c (run F1). The kit's own
voltage-coefficient terms, which its model leaves commented out, would
bring THD to about -62 dB if taken at face value (-61.71 dB in the scratch
run H1 before the modes, against -99.92 dB without them), within the -50 dB
limit; design note 4.6 gives the estimate and why it is likely pessimistic.

The calibration's effect, from the cal bench of run C13 (cut-off at the reset
code 16, then at the final code):

| Corner | At code 16 (MHz) | Final code | Ideal code | Calibrated (MHz) |
|---|---|---|---|---|
| tt | 1.8714 (-6.4 %) | 13 | 13 | 2.0134 (+0.67 %) |
| ss_1v70_m40c | 1.5070 (-24.7 %) | 6 | 6 | 1.9949 (-0.26 %) |
| ff_1v90_105c | 2.3696 (+18.5 %) | 24 | 24 | 1.9809 (-0.96 %) |

The crossing run X9 (both extractions, all at 1.7 V, outside CI) gives:

| Crossing | At code 16 (MHz) | Final code (ideal) | Calibrated (MHz) | 1 MHz, 4 MHz (MHz) | Mode ratio 1 MHz, 4 MHz (%) | Ripple 2, 4 MHz (dB) | Worst differential margin 2, 4 MHz (deg) | Start-up, worst mode (us) |
|---|---|---|---|---|---|---|---|---|
| ff, 105 C, high passives | 1.3747 | 3 (3) | 2.0252 | 1.0036, 4.1201 | -0.893, +1.721 | 0.558, 0.715 | 78.2, 73.9 | 3.340 |
| ss, -40 C, low passives | 2.5828 | 29 (28) | 1.9640 | 0.9901, 3.8671 | +0.820, -1.552 | 0.562, 0.613 | 60.0, 57.2 | 1.830 |
| ss, 105 C | 1.8013 | 12 (12) | 1.9881 | 0.9933, 3.9885 | -0.072, +0.311 | 0.514, 0.504 | 67.8, 64.7 | 2.588 |
| ff, 105 C | 1.7706 | 11 (11) | 2.0220 | 1.0083, 4.0679 | -0.271, +0.588 | 0.507, 0.609 | 72.9, 69.8 | 2.631 |

At the crossings the mode ratio misses the project's 0.5 % at three corners,
and INT3's differential margin in the 4 MHz mode falls to 57.2 deg at ss,
-40 C, low passives. Both stand open in signoff/pending, and the design
review (section 8.2) gives their causes. The cut-offs of every mode stay
within 5 % there, and the common-mode margins at least 74.4 deg.

![Calibrated response at the three corners](doc/plots/response.png)

The plot above was made by measure/plot_response.py (`make plots`) from the
cal bench's AC responses of run C13, on both extractions, at the final code
(solid) and at the reset code (dashed), beside the ideal third-order 0.5 dB
Chebyshev response scaled to 2.00 MHz (dotted). The datasheet compares each
corner's calibrated response with the ideal one at its own cut-off
(doc/plots/chebyshev.png): from 10 kHz to 1.5 MHz it lies within 0.29 dB of
the ideal at every corner and crossing (runs C13 and X9).

![Response in each bandwidth mode](doc/plots/modes.png)

The plot above was made by measure/plot_modes.py (`make plots`) from run
C13: the three modes at the code of one 2 MHz calibration at each corner.
bw[1:0] = 01 selects 1 MHz, 00 and 11 select 2 MHz, 10 selects 4 MHz. The
datasheet (sections 10 and 11) gives the modes' figures, the settling after
a mode change of an uncalibrated filter at the reset code 16 (at most 0.34 us
to 4 MHz and 2.16 us to 1 MHz, run Z2) and after the held code's step at done
(at most 1.94 us, run Z3), the drift and the recalibration rule: after every
5 C of change in the 2 MHz mode, from the budget's 0.4 % margin and the worst
slope of -0.069 %/C (runs C13 and D4).

![Timer core layout](doc/plots/timer_core_layout.png)

The timer core (layout/timer_core.tcl, `make layout`, picture by
`make layout-picture`) holds, from the bottom, the 13 by 13 MIM array (11 by
11 slots, both sides interleaved and bits 1 to 4 point-symmetric about the
centre, with dummy slots inside and a ring of dummies), the damping RC's 4 by
4 block of 25 um MIM units beside it, the bus field, the row of switches and
code inverters in their guard rings, and the resistor band (80
interdigitated strips with end dummies, the trims, the divider and its match
unit, and the damping resistor). The unit pitch is 17.2 um by 11.0 um. Its
area is 81471 um2 (run C13).

![Bank pair layout](doc/plots/bank_pair_layout.png)

The bank pair (layout/bank_pair.tcl) holds both banks of one integrator on
the same array, slot map, tracks, switch row and bus field, 47614 um2 (run
C13). The array, its switch row and the bus field of both blocks are drawn by
one procedure file, layout/unit_array.tcl, so that a change reaches both
arrays. Both blocks pass DRC in the kit's KLayout deck and in Magic's full
rules and match in LVS (run C13). The filter's resistor network and the
mode blocks are not drawn yet.

In the 100-sample timer mismatch run T9 (`make timer-mismatch`, tt, on the
extraction, before this trim) the first crossing at code 12 lies from 76.92
to 77.73 clock periods (sigma 0.148 period). Over each sample's own R C the
crossing lies from 0.9878 to 0.9977, mean 0.9923, with a sigma of 0.00185
(3 sigma 0.56 %), against 0.58 % for the budget's random terms that the
timer alone carries (comparator offset and the OTA's residue after storage).
One sample lies below the timer_rc row's 0.99, a row that is judged at
nominal only.

The whole CI took 20 min 43 s in run C16 and 21 min 32 s in run C15
(24 min 34 s in run C13, where
two fault runs ended early on their patches), against the 30 minutes that
it aims at. In C15 the costif spec check took 889 s of it and the four
fault runs 326 s.

The real-number model (model/, measure/model.py) takes every parameter from
block runs at the corner on both extractions, runs the logic unchanged, and
ends on the transistors' final code at all three corners (13, 6 and 24, run
C13), its crossings within 0.08 clock period of theirs; its filter takes a
slope and shift in each mode and the held code as the logic gives it. In 500
fixed-seed draws of the kit's process and mismatch statistics, supply and
temperature (run C13), 499 calibrated cut-offs lie within 3 % of 2.00 MHz
(-1.16 to +3.09 %). The logic routes in the stock sky130hd OpenROAD flow with
9.00 ns of setup and 0.141 ns of hold slack at its slow and fast corners and
no route violation (run C13). The datasheet, doc/datasheet.rst, gives the
distributions, the cut-off before and after calibration at every corner and
crossing, the comparison with the ideal Chebyshev, the target sweep and the
plots.

The planted faults are ota_source_length (the power row), count_at_target
(the logic bench), filter_segment_length (a slip of four filter resistors
that the cutoff row catches, 1.73 to 1.76 MHz), branch_mode_bit (one branch
switch on the 1 MHz enable instead of the 4 MHz one, which the mode4_ratio
row catches at -8.1 to -8.5 % while the 2 MHz mode is untouched), array_slot
(the timer core's LVS) and bank_pair_slot (the bank pair's LVS). Run F5
caught the two filter faults after their patches were made again, and runs C15
and C16 caught all six.
`signoff/pending` holds three project rows, which no configuration judges:
the crossings' two misses above, and the 1 and 4 MHz modes' worst-case
budget of 5.1 % against their 5 % (datasheet section 11).

## 3. Runs

The figures in this file and in doc/ name one of these runs.

| Run | Command | Date (UTC) | Commit |
|---|---|---|---|
| S1 | `signoff run signoff/costif.toml -j 6` | 2026-12-23 04:31 | a60353b with the timer start-up fix |
| T1 | `signoff sim signoff/costif.toml timer --corner tt --samples 3` | 2026-12-23, before 05:00 | the tree of 1dc81c2 |
| X1 | `make crossing` | 2026-12-23, about 05:00 | ced1d07 |
| T2 | `signoff sim signoff/costif.toml timer --corner tt --samples 100 -j 4`, then `python3 -m measure.timer_mismatch` | 2026-12-23 05:14 | 1dc81c2; the table's script from 90d1468 |
| U1 | `signoff sim signoff/costif.toml ota_unity --corner C` for tt, ss_1v70_m40c and ff_1v90_105c | 2026-12-23 05:13 | the tree of 90d1468 |
| C1 | `.ci/run` on a fresh clone, whose test command runs `signoff run signoff/costif.toml -j 8` | 2026-12-23 06:15 | 60ddadc |
| C2 | `.ci/run` on a fresh clone with an empty HOME, as C1 | 2026-12-23 07:00 | c72f383 |
| R1 | `signoff sim signoff/costif.toml ota_unity` and `... startup`, at the three corners, on the schematic | 2026-12-23 10:02 to 10:18 | the decks of e7524ac |
| X3 | `signoff sim benches/crossing.toml BENCH --samples 0` for ota, ota_unity, comparator and startup, on the schematic | 2026-12-23 10:14 | the decks of e7524ac, before the banks took the extracted terms |
| F1 | `signoff sim benches/thd_floor.toml thd_floor` | 2026-12-23 10:19 | the decks of e7524ac |
| C4 | `signoff sim signoff/costif.toml stability` at the three corners, after each case got its own measure names | 2026-12-23 13:15 | 20cc75e |
| C5 | `.ci/run` on a fresh clone with an empty HOME and a copy of shared beside it | 2026-12-23 13:15 | de14894 |
| E1 | `signoff sim signoff/costif.toml timer --corner tt`, then `... cal --corner tt`, on the extraction | 2026-12-23 12:45 | 1941b58 |
| L1 | `signoff run signoff/timer_core.toml -j 3` | 2026-12-23 12:45 | 1941b58 |
| C3 | `.ci/run` on a fresh clone with an empty HOME and a copy of shared beside it | 2026-12-23 12:49 | 0a3229a |
| X2 | `signoff sim benches/crossing.toml BENCH --samples 0` for cal, timer, stability, bank and filter, on the extraction | 2026-12-23 12:49 to 13:10 | 0a3229a |
| T3 | `signoff sim signoff/costif.toml timer --corner tt --samples 100 -j 2`, then `python3 -m measure.timer_mismatch`, on the extraction | 2026-12-23 12:49 | 0a3229a |
| P1 | scratch copies of the stability deck (ngspice, `set ngbehavior=hsa`), with the OTA's Miller capacitor and nulling resistor swept at ss_1v70_m40c, and two sizes at tt and ff_1v90_105c, with and without the timer's damping RC | 2026-12-23 15:14 to 15:32 | the work tree that became 7cafc6e |
| P2 | `signoff sim signoff/costif.toml stability` at the three corners, `... cal --corner tt`, `... startup` and `... ota_unity` at ss_1v70_m40c, `... top` and `... ota` at ff_1v90_105c, and `signoff sim signoff/timer_core.toml timer --corner tt` | 2026-12-23 15:20 to 15:44 | the tree of 7cafc6e |
| X4 | `signoff sim benches/crossing.toml BENCH --corner C --samples 0` for ota, ota_unity and comparator at the four crossings | 2026-12-23 15:45 to 15:53 | ea7c6c5 |
| X5 | `signoff sim benches/crossing.toml BENCH --corner C --samples 0` for cal, timer, stability, bank, filter and startup at the four crossings, on the extraction | 2026-12-23 16:20 to 16:33 | f59f38f |
| T4 | `make timer-mismatch` (100 samples at tt on the extraction) | 2026-12-23 16:21 to 16:31 | f59f38f |
| C6 | `.ci/run` on a fresh clone with an empty HOME and a copy of shared beside it; failed on the stale patch of the fault ota_source_length, every spec row printed | 2026-12-23 16:34 to 16:45 | f59f38f |
| F2 | `signoff run signoff/costif.toml --only faults`, after the patch was made again | 2026-12-23 16:46 to 16:55 | the work tree of 9748228 |
| E2 | `signoff sim signoff/costif.toml cal --corner tt --schematic --samples 0`, the timer core as its schematic | 2026-12-23 16:56 to 16:59 | 9748228 |
| C7 | `.ci/run` on a fresh clone with an empty HOME and a copy of shared beside it; timer_core SIGNOFF PASS, costif SIGNOFF OPEN with only the pending rows failing, the fault caught | 2026-12-23 16:56 to 17:06 | 9748228 |
| C8 | `.ci/run` on a fresh clone (`mktemp -d`) with an empty HOME and a copy of shared beside it, after the OTA's comment and its fault's patch changed; same verdicts, same values.csv as C7, fault caught at 54.7 mW | 2026-12-23 17:14 to 17:25 | 735c729 |
| D1 | `signoff sim signoff/costif.toml cal --corner C --samples 0 -j 1` at tt, ss_1v70_m40c and ff_1v90_105c; the same figures as C6 | 2026-12-23 18:15 to 18:23 | 733ce1b |
| D2 | `signoff sim benches/crossing.toml cal --corner C --samples 0 -j 1` at the four crossings; the same figures as X5 | 2026-12-23 18:20 to 18:34 | 733ce1b |
| L2 | `make logic-bench` and `signoff sim signoff/costif.toml logic`, the bench around the timer model; and `make logic-bench` on a copy with tests/faults/count_at_target.patch applied (48 failures) | 2026-12-23 18:30 to 18:40 | the tree of 6ff5bc9 |
| M1 | `signoff sim signoff/costif.toml model --corner C` at the three corners | 2026-12-23 18:52 to 18:59 | the tree of 6ff5bc9 |
| F3 | `signoff sim signoff/costif.toml cal --corner tt --samples 0` and `... model --corner tt` on a copy with tests/faults/bank_fixed_units.patch applied | 2026-12-23 19:04 to 19:07 | the tree of 6ff5bc9 |
| Y1 | `signoff sim signoff/costif.toml yield --corner tt` | 2026-12-23 19:08 to 19:10 | the tree of 6ff5bc9 |
| W1 | `make target-sweep`, then `make model-plots YIELD_RUN=... SWEEP_RUN=...` for the plots | 2026-12-23 19:09 to 19:10 | the tree of 6ff5bc9 |
| G1 | `signoff sim signoff/costif.toml flow`, which runs `make flow` | 2026-12-23 19:14 to 19:16 | the tree of 6ff5bc9 |
| C9 | `.ci/run` on a fresh clone (`mktemp -d`) with an empty HOME and a copy of shared beside it; SIGNOFF PASS for timer_core and costif, every fault caught (bank_fixed_units at -4 LSB, count_at_target at 48 failures, ota_source_length at 54.7 mW) | 2026-12-23 19:16 to 19:32 | 6ff5bc9 |
| C10 | `.ci/run` on a fresh clone (`mktemp -d`, `HOME` empty, a copy of shared beside it) after the review's documentation fixes; SIGNOFF PASS for both configurations, every fault caught, the same values.csv as C9; 19 min 5 s | 2026-12-23 19:42 to 20:01 | 0387f8d |
| A1 to A7 | Runs of the layout helper that drew the shared array: A1 `signoff run signoff/timer_core.toml` on the redrawn core (DRC, LVS, extraction, timer_rc); A2 `signoff run signoff/bank_pair.toml` (DRC, LVS, steps); A3 `signoff sim signoff/costif.toml array_match` at the three corners; A5 a scratch copy with 39 segments per side and two trims through DRC and LVS; A6 a scratch layout with a vss bus between the unit buses, steps at tt; A7 the array_match bench's netlist without the join and damping switches, and the MIM devices' own capacitance; A4 is not cited in these files | 2026-12-23 22:44 to 23:43; the exact time of each was not kept | 9073e75, 1217d9d and 2386032, and their work trees |
| Q1 to Q3, B1, P3, K1 to K4, V1, F4 | Runs of the circuit helper that added the phase lead: Q1 `signoff sim signoff/costif.toml cal` and `benches/crossing.toml cal` without the lead and with Rc lengths of 2.5 to 12 um (ripple); Q2 the same about 7 um; Q3 the filter bench with and without Rc at the three corners and the crossings (cut-off shift); B1 the cal bench at the three corners and the crossings with Rc of 332 ohm on the schematic bank pair; P3 a reduced scratch copy of the stability bench with the nulling resistor swept from 0.55 to 1.5 kohm at ff_1v90_105c and at ss, -40 C, low passives; K1 the stability bench's first run with the integrate phase at tt; K2 the stability bench at the three corners with Rc; K3 the same and the low-passive crossing with the 1.2 kohm nulling resistor; K4 the stability bench with ten mismatch samples (seeds 1 to 10) at ss, -40 C, low passives; V1 a scratch copy of the stability bench printing the continuous phase at the crossover; F4 the cal and model benches at the three corners on a copy with tests/faults/filter_segment_length.patch applied | 2026-12-23 22:24 to 2026-12-24 00:20; the exact time of each was not kept | the work trees of 109c2a0 to 5326322 |
| T5 | `signoff sim signoff/costif.toml timer --corner tt` and `... cal --corner tt`, with bank_pair's extraction and Rc, first trim | 2026-12-24 00:47 to 00:51 | b41e565 |
| T6 | as T5, and `signoff run signoff/timer_core.toml`, with 41 segments and a 26.58 um trim | 2026-12-24 00:52 to 00:57 | the work tree of b41e565 |
| T7 | as T6, with 42 segments and a 1.25 um trim | 2026-12-24 00:58 to 01:02 | the tree of 21ef787 |
| X6 | `signoff sim benches/crossing.toml cal --samples 0 -j 4`, on both extractions | 2026-12-24 01:03 to 01:13 | 21ef787 |
| T8 | `signoff run signoff/timer_core.toml`, `signoff run signoff/bank_pair.toml` and `signoff sim signoff/costif.toml cal --corner tt`, after two fixed units left every side | 2026-12-24 01:14 to 01:21 | the tree of c0641b2 |
| A8 | `signoff sim signoff/costif.toml array_match --corner C` at the three corners | 2026-12-24, about 01:18 | the tree of c0641b2 |
| X7 | `signoff sim benches/crossing.toml BENCH --samples 0 -j 4` for cal, stability, startup and array_match at the four crossings, on both extractions | 2026-12-24 01:26 to 01:36 | 348a9b4, whose circuits are c0641b2's |
| N1 | `signoff sim signoff/costif.toml filter --corner tt,ss_1v70_m40c,ff_1v90_105c --samples 0 --at input_cm=-0.3,-0.2,-0.1,0,0.1,0.2,0.3`, and `signoff sim benches/crossing.toml filter --corner ss_1v70_m40c_low --samples 0 --at input_cm=-0.3,0,0.2,0.3` | 2026-12-24 01:27 to 01:29 | 348a9b4 |
| M2 | `signoff sim signoff/costif.toml cal --corner tt --samples 12 --seed 2027 -j 3`, twelve mismatch samples with seeds that CI does not use | 2026-12-24 01:28 to 01:42 | 348a9b4 |
| D3 | `signoff sim signoff/costif.toml cal --corner ss_1v70_m40c,ff_1v90_105c --samples 0 -j 2` | 2026-12-24 01:33 to 01:36 | 348a9b4 |
| N2 | a scratch copy of N1's deck at tt with the input common mode at vcm, printing the swing across each filter resistor at 200 kHz for a 1.0 Vppd input | 2026-12-24 01:43 | 7d79172 |
| H1 | `signoff sim build/scratch/h1/costif_h1.toml thd --corner ss_1v70_m40c --samples 0 --schematic --at vc_on=0` and `... --at vc_on=1`, a scratch copy of the thd bench with the kit's commented voltage-coefficient terms added to the filter's and the phase-lead resistors (vc_on=1) or not (vc_on=0), schematic bank pair; the copy is not kept in the repository | 2026-12-24 02:13 to 02:23 (a first attempt, 01:32 to 02:02, was stopped by signoff's time-out with no figure) | 348a9b4 |
| C11 | `.ci/run` on a fresh clone (`mktemp -d`, `HOME` empty, a copy of shared beside it); SIGNOFF PASS for timer_core, bank_pair and costif, all five faults caught; 22 min 29 s, with two ngspice runs of H1 beside it | 2026-12-24 01:42:15 to 02:04:44 | 7d79172 |
| C12 | `.ci/run` on a fresh clone (`mktemp -d`, `HOME` empty, a copy of shared beside it) after the review's corrections of comments and the fault's text; SIGNOFF PASS for timer_core, bank_pair and costif, all five faults caught, the same values.csv as C11; 19 min 31 s | 2026-12-24 02:25:50 to 02:45:21 | e1ab123 |
| W2 | `make target-sweep`, with bank_pair's extraction, then `make model-plots` with the yield run of C11 | 2026-12-24 02:13 to 02:15 | the tree of 406e292 |
| T9 | `make timer-mismatch` (100 samples at tt on the extraction) | 2026-12-24 02:07 to 02:17 | d1429c8 (circuits as 7d79172 but for comments) |
| J1 | `signoff sim signoff/costif.toml filter --corner C --samples 0 -j 1` at the three corners, every resistor split into switched branches, no gain compensation | 2026-12-24 03:13 | the work tree that became aaa9840 |
| J2 | a scratch copy of the filter bench (build/scratch, not kept) at the codes that calibration finds at each corner (4, 12 and 22), with the first gain compensation from wt = 2 pi 120 MHz; the filter bench itself at code 12 the same way | 2026-12-24 03:15 to 03:16 | the work tree that became aaa9840 |
| J3 | as J2, with the compensation 1.62 times the first | 2026-12-24 03:17 | the work tree that became aaa9840 |
| J4 | as J2, with the compensation 1.53 times the first, then with the two-unit branch's capacitor at 0.82 of a unit | 2026-12-24 03:18 to 03:19 | aaa9840 |
| J5 | `signoff sim signoff/costif.toml cal --corner tt --samples 0 -j 1`, with the earlier trim of 42 segments and 1.25 um per side | 2026-12-24 03:20 to 03:24 | the tree of aaa9840 with the cal bench's mode sweeps |
| J6 | `signoff sim signoff/costif.toml cal --corner C --samples 0 -j 1` at the three corners, with 40 segments and a 25.79 um trim | 2026-12-24 03:26 to 03:30 | the work tree that became 4b9fc09 |
| J7 | as J6, with the compensation 1.64 times the first (the landed size) | 2026-12-24 03:31 to 03:36 | 4b9fc09 |
| J8 | `signoff sim signoff/costif.toml branch --corner C --samples 0 -j 1` at the three corners, first switch sizes | 2026-12-24 03:26 | the work tree that became 4b9fc09 |
| J10, J11 | `signoff sim signoff/costif.toml thd --corner ss_1v70_m40c --samples 0 -j 1` and `... top --corner ss_1v70_m40c` | 2026-12-24 03:51 to 04:09 | d671e34 |
| J13 | the branch bench at the three corners and `signoff sim benches/crossing.toml branch --samples 0 -j 4` at the four crossings, switches 1.36 times wider | 2026-12-24 04:25 | the work tree that became 4fc5f12 |
| J14 | as J6, with the wider switches | 2026-12-24 04:25 to 04:29 | the work tree that became 4fc5f12 |
| J15 | scratch copies of the stability bench (build/scratch, not kept) at ss, -40 C, low passives: one without the gain compensation's capacitors (1 um squares), one with the first switch sizes | 2026-12-24 04:49 to 04:55 | 0b607b2 |
| J16 | scratch copies of the filter (build/scratch, not kept) with a 10 kohm strip in series with every compensation capacitor, the filter bench at the codes of J2 | 2026-12-24 04:58 | 0b607b2 |
| X8 | `signoff sim benches/crossing.toml cal --samples 0 -j 4` and `... branch`, at the four crossings | 2026-12-24 04:14 to 04:25 | 31f4244 |
| X9 | `signoff sim benches/crossing.toml BENCH --samples 0 -j 4` for cal, stability and startup at the four crossings | 2026-12-24 04:31 to 04:53 | 4fc5f12 |
| D4 | `signoff sim signoff/costif.toml drift --corner C --samples 0 -j 1` at ss_1v70_m40c and ff_1v90_105c | 2026-12-24 04:59 to 05:01 | 0b607b2 |
| Z1, Z2 | `signoff sim benches/settling.toml settling_code --samples 0 -j 3` and `... settling_mode`, as `make settling` does | 2026-12-24 05:05 to 05:07 | 0b607b2 |
| C13 | `.ci/run` on a fresh clone (`mktemp -d`, `HOME` empty, a copy of shared beside it); SIGNOFF PASS for timer_core and bank_pair, costif SIGNOFF FAIL with all 45 spec items met and two fault patches that no longer applied (design note 6.7); 24 min 34 s | 2026-12-24 05:08:24 to 05:32:58 | a2c7c67 |
| F5 | `signoff run signoff/costif.toml --only faults -j 8`, after the two patches were made again; every fault's row failed, and the clean reference run was stopped before its end | 2026-12-24 05:36:46 to 05:49 | the work tree of a2c7c67 that became 9ef7b79 |
| C14 | `.ci/run` on a fresh clone (`HOME` empty, a copy of shared beside it); cut off by a machine reset during the costif spec check, with timer_core and bank_pair signed off; no verdict | 2026-12-24 06:07:29, last seen running at 06:37 | 27dd63f |
| C15 | `.ci/run` on a fresh clone under /work/runs (`HOME` empty, a copy of shared beside it); SIGNOFF PASS for timer_core, bank_pair and costif, all six faults caught, its values.csv holding every figure of the results table as C13 gave it; 21 min 32 s | 2026-12-24 06:48:30 to 07:10:02 | 27dd63f |
| W3 | `make target-sweep` in C15's clone after its CI, then `make model-plots` with C15's yield run (the yield plot it remade was not copied; the committed one is from C13, whose model_yield figure C15 repeats) | 2026-12-24 07:13:29 to 07:16 | 27dd63f |
| N3 | as N1, in C15's clone, with the branch switches in place, printing the three modes' cut-offs | 2026-12-24 07:13:29 to 07:14:34 | 27dd63f |
| Z3 | `signoff sim benches/settling.toml settling_code --corner C --samples 0` (tt alone, then the other two with `-j 2`), in C15's clone, with the bench's steps from 16 to 0 and to 31 added | 2026-12-24 07:18:40 to 07:22:16 | 27dd63f with settling_code.sp as 5963be2 |
| C16 | `.ci/run` on a fresh clone under /work/runs (`HOME` empty, a copy of shared beside it); SIGNOFF PASS for timer_core, bank_pair and costif, all six faults caught, three project rows printed from signoff/pending, the same values.csv as C15; 20 min 43 s | 2026-12-24 07:23:23 to 07:44:06 | 63e483f |
## 4. Tools

The project needs `signoff`, the sign-off command of this machine. Its last
line is the verdict, and only SIGNOFF PASS is signed off; SIGNOFF OPEN means
that every failure is on the pending list. Layout needs Magic (8.3), Netgen and KLayout with the sky130A kit under
$PDK_ROOT. It also needs ngspice 45 with
XSPICE's d_cosim shim for Icarus (ivlng.so, ivlng.vpi) and Icarus's libvvp in
/usr/local/lib/ngspice, Icarus Verilog 13, GNU make, and Python 3 with NumPy
and pytest. The logic's flow needs OpenROAD, Yosys and the stock
OpenROAD-flow-scripts in /opt/orfs/flow. `.ci/run` installs make and the
Python packages and stops if any of the other tools is missing. The shim and libvvp come with the machine; CI
builds the logic's co-simulation image and its testbench from source
(`make logic`), and the GDS of the timer core and the bank pair from their
Magic scripts (`make layout`). `make plots` and `make model-plots` also need matplotlib,
which CI does not use. `make target-sweep` runs the model's target sweep
outside CI, `make crossing` the crossing corners and `make settling` the
settling after a code or mode step.

## 5. Set-up

Run the whole IP at typical (calibration, then a 2.00 MHz tone):

    make logic layout && signoff sim signoff/costif.toml top --corner tt

Pass the tests (pytest, then the sign-offs of the timer core, the bank pair
and the whole IP):

    make test
