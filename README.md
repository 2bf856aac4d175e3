# Costif

Costif is a fully differential third-order Chebyshev active-RC low-pass filter
in SKY130, with a 2.00 MHz cut-off (-3 dB) and 0.5 dB ripple, for the
anti-alias front end of a fast ADC channel. It runs from 1.7 to 1.9 V over
-40 to 105 C. A self-referenced replica RC timer, timed against the 26 MHz
clock, and a 5-bit successive-approximation search of the shared
capacitor-bank code hold the cut-off over process, voltage and temperature
without an accurate reference. The technique follows the fully differential RC
calibrator of I. Nam et al., "A Fully Differential RC Calibrator for Accurate
Cut-off Frequency of a Programmable Channel Selection Filter", Section II.

Every block is a transistor schematic except the timer core, which is drawn
in Magic and simulated from its capacitance extraction wherever it appears.
The calibration logic is co-simulated.

## 1. Block diagram

```
              +--------------------------- filter ----------------------------+
   inp/inn -->| INT1 (lossy) <--> INT2 <--> INT3 (lossy)                      |--> outp/outn
              | ota + 2 banks     ota + 2 banks  ota + 2 banks                |    (ADC: 2 pF per
              +-------------------------------^-------------------------------+     side, 20 kohm)
                                              | code[4:0], shared
   clk 26 MHz -->+-------------+  code, phases, timer_en  +----------------------+
   target[7:0] ->| costif_cal  |------------------------->| timer                |
   rst_n, start->| (logic)     |<-------------------------| timer_core (drawn):  |
                 +-------------+         cross            |  arrays, R, switches |
                                                          | timer_control, ota,  |
                                                          | comparator           |
                                                          +----------------------+
   ibias 10 uA ----> bias: mirrors to each block, vcm = vdd/3 from a divider
```

The blocks are described in the following table.

| Block | Source | Function |
|---|---|---|
| ota | circuits/ota.spice | Two-stage Miller OTA, folded-cascode first stage, PMOS pair in its own well, resistive-sense CMFB to vcm |
| bank | circuits/bank.spice | 30 fixed plus 31 binary-switched MIM units, NMOS switches on the virtual-ground side |
| comparator | circuits/comparator.spice | Continuous-time comparator, PMOS input, untrimmed offset |
| bias | circuits/bias.spice | 10 uA mirrored to each block, vcm = vdd/3 from a poly divider |
| timer_core | circuits/timer_core.spice, layout/timer_core.tcl | Drawn leaf: both unit arrays in one common-centroid array with code switches and inverters, 29.5 fixed units per side, the interdigitated resistor strings and trims, the Vr divider with taps at vdd/2 and vdd/6, and every switch on their nets |
| timer_control | circuits/timer_control.spice | Break-before-make phase drivers, start-up boost and the cross gate by integrate |
| timer | circuits/timer.spice | Timer parent, not a listed cell: timer_core, timer_control, ota and comparator, with the wire estimates between them |
| filter | circuits/filter.spice | Node-scaled leapfrog of three integrators |
| costif | circuits/costif.spice | Analog top: filter, timer core and bias |
| costif_cal | rtl/costif_cal.sv | 128-period cycles, counter, detector armed at period 24, MSB-first SAR, done |

## 2. Results

The figures below are from run C3, the whole CI on a fresh clone. The timer
core is simulated from its capacitance extraction in every bench that holds
it (cal, thd, top, and the timer bench), and the filter's banks carry the
array's extracted terms per unit; every other block is a schematic with
estimated wire loads. The Source column says which. signoff's own table marks
each row "met on the schematic" because every cell but timer_core is one. The
typical figure is at tt (1.8 V, 27 C), and the worst is over tt,
ss_1v70_m40c and ff_1v90_105c where the row names all three.

| Row | Limit | tt | Worst | Source | Run |
|---|---|---|---|---|---|
| cutoff (MHz) | 1.90 to 2.10 | 2.0019 | 2.0248 (ss) | extracted timer, schematic filter | C3 |
| cutoff_mismatch, 10 seeds at tt (MHz) | 1.90 to 2.10 | 1.9980 to 2.0062 | 2.0062 | extracted timer, schematic filter | C3 |
| passband_high (dB) | at most 1.0 | 0.2541 | 0.2541 (tt) | schematic filter | C3 |
| passband_low (dB) | at least -1.0 | -0.4756 | -0.487 (ff) | schematic filter | C3 |
| stopband, attenuation at 6 MHz (dB) | at least 30 | 35.34 | 35.02 (ss) | schematic filter | C3 |
| thd, 1.0 Vppd at 200 kHz, ss only (dB) | at most -50 | not run at tt | below -100 (-102.6 printed) | extracted timer, schematic filter | C3 |
| calibration_cycles | at most 5 | 5 | 5 | extracted timer | C3 |
| calibration_code (LSB) | -1 to 1 | 0 | -1 (ff) | extracted timer | C3 |
| noise, 10 kHz to 2 MHz, tt only (uVrms) | at most 150 | 85.7 | 85.7 | schematic, by .noise | C3 |
| power, tt only (mW) | at most 9.0 | 5.26 | 5.26 | extracted timer (off), schematic filter | C3 |
| function_typical, gain at 2.00 MHz (dB) | -4.3 to -2.0 | -2.980 | -2.980 | extracted timer, schematic filter | C3 |
| function, gain at 2.00 MHz (dB) | -4.3 to -2.0 | -2.980 | -2.666 (ss) | extracted timer, schematic filter | C3 |
| stability_differential, filter loops only (deg) | at least 60 | 85.4 as printed, 54.7 with the sign corrected | 73.9 (ff) as printed, 46.0 (ss) corrected: unmet | schematic | C3; corrected figures from a bench not yet landed |
| stability_common_mode (deg) | at least 45 | 73.2 | 70.4 (ss) | schematic | C3 |
| startup, worst of ramp, split and alternate starts (us) | at most 10 | 1.413 | 1.732 (ss) | schematic | C3 |
| timer_rc, crossing over the core's own R C (timer core's configuration) | 0.99 to 1.01 | 0.9929 | within the limit at all three corners | extracted timer | L1, C3 |
| model_agreement (LSB) | -1 to 1 | not built | | | pending |
| model_yield, stretch (%) | at least 99 | not built | | | pending |
| logic_bench, failed checks | at most 0 | 0 | | Icarus | C3 |
| logic_reset, unknown outputs | at most 0 | 0 | | Icarus | C3 |
| flow_setup, flow_hold (ns), flow_route | at least 0, at most 0 | not built | | | pending |

The stability_differential figure above is not a true margin. A check of
the bench's current test on a loop with a known answer found the wrong sign in
its returned current. With the sign corrected the filter's OTAs give 54.7,
46.0 and 50.0 deg at tt, ss_1v70_m40c and ff_1v90_105c, against 60 deg. The
corrected bench is not landed yet, and the case is listed in the pending list
as stability_sign. The stability rows still cover the filter's integrators
only. The timer's OTA
in its unity-gain phases (discharge and precharge) is not yet in the
stability bench, and a probe put its differential margin near 40 to 51 deg,
below the 60 deg of stability_differential. It is listed in the pending list
as timer_unity_loop. THD is stated as below -100 dB. The floor of the tone
chain with a linear ladder in place of the filter is -110.1 dB at
ss_1v70_m40c (run F1), so the printed -102.6 dB is mostly the circuit's own
residue with ngspice's res_high_po, which has no voltage coefficient in
simulation.

The calibration's effect, from the cal bench of run C3 (cut-off at the reset
code 16, then at the final code):

| Corner | At code 16 (MHz) | Final code | Ideal code | Calibrated (MHz) |
|---|---|---|---|---|
| tt | 1.7399 (-13.0 %) | 10 | 10 | 2.0019 (+0.10 %) |
| ss_1v70_m40c | 1.4052 (-29.7 %) | 2 | 2 | 2.0248 (+1.24 %) |
| ff_1v90_105c | 2.1990 (+10.0 %) | 20 | 21 | 2.0218 (+1.09 %) |

On the schematic timer (run C1) the final codes were 12, 4 and 23. The
extraction adds about 9 fF per unit between the plates of the timer's array
besides the MIM devices, and the banks carry the same terms, so every code
moved down by about two (design note 5.4). At ff_1v90_105c the search now
ends one code below the ideal one.

The crossing runs of run X2 (on the extraction, all at 1.7 V) each return the
ideal code: ff with high passives at 105 C, code 0 and 1.9663 MHz; ss with low
passives at -40 C, code 25 and 2.0162 MHz; ss at 105 C, code 9 and
1.9829 MHz; ff at 105 C, code 8 and 1.9944 MHz. At high passives the code is
now at the end of the bank's range, which is listed in the pending list as
bank_range_high_rc.

![Calibrated response at the three corners](doc/plots/response.png)

The plot above was made by measure/plot_response.py (`make plots`) from the
cal bench's AC responses of run C1, on the schematic timer, at the final code
(solid) and at the reset code (dashed). It has not been made again from the
extraction.

![Timer core layout](doc/plots/timer_core_layout.png)

The timer core (layout/timer_core.tcl, `make layout`, picture by
`make layout-picture`) is 219.6 um by 239.2 um. From the bottom it holds the
13 by 13 MIM array (11 by 11 slots, both sides interleaved and each group
point-symmetric about the centre, in a ring of dummies), the bus field, the
row of switches and code inverters in their guard rings, and the resistor
band (82 interdigitated strips with end dummies, the trims, the divider and
its match unit). The unit pitch is 17.2 um by 11.0 um. It passes DRC in the
kit's KLayout deck and in Magic's full rules and matches in LVS (runs L1 and
C3).

In the 100-sample timer mismatch run T3 (`make timer-mismatch`, tt, on the
extraction) the first crossing lies from 81.27 to 82.02 clock periods (sigma
0.161 period). Over the same sample's own R C it lies from 0.9881 to 0.9959,
mean 0.9926, with a sigma of 0.00188 (3 sigma 0.57 %), against 0.58 % for
the budget's random terms that the timer alone carries (comparator offset
and the OTA's residue after storage). The ratio moves by -0.0017 per
millivolt of the OTA's held offset (sigma 0.68 mV) and by +0.0017 per
millivolt of the comparator's input at its decision (sigma 0.86 mV). R
varies by 0.05 % and C by 0.006 % over the samples, so the kit's mismatch of
the passives barely shows here.

The longest bench is thd at ss_1v70_m40c. The whole of `.ci/run` on a fresh
clone with an empty HOME took 17 min 52 s in run C3, with the crossing and
mismatch runs of this section running beside it on the same 8 cores, and
9 min 51 s in run C5 with the machine otherwise idle, from the start of the
clone to the last line of its log. Run C5 printed every figure of the table
above unchanged.

What is not met or not built yet is listed in `signoff/pending`, which CI
prints: the timer's unity-gain loop in the stability bench, the bank's range
at high passives, the model and yield benches, the flow, the model's and the
logic's planted faults, and the datasheet.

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

## 4. Tools

The project needs `signoff`, the sign-off command of this machine. Its last
line is the verdict, and only SIGNOFF PASS is signed off; SIGNOFF OPEN means
that every failure is on the pending list. Layout needs Magic (8.3), Netgen and KLayout with the sky130A kit under
$PDK_ROOT. It also needs ngspice 45 with
XSPICE's d_cosim shim for Icarus (ivlng.so, ivlng.vpi) and Icarus's libvvp in
/usr/local/lib/ngspice, Icarus Verilog 13, GNU make, and Python 3 with NumPy
and pytest. `.ci/run` installs make and the Python packages and stops if any of
the other tools is missing. The shim and libvvp come with the machine; CI
builds the logic's co-simulation image and its testbench from source
(`make logic`), and the timer core's GDS from its Magic script
(`make layout`). `make plots` also needs matplotlib, which CI does not use.

## 5. Set-up

Run the whole IP at typical (calibration, then a 2.00 MHz tone):

    make logic layout && signoff sim signoff/costif.toml top --corner tt

Pass the tests (pytest, then the timer core's sign-off and the whole IP's):

    make test
