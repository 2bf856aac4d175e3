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

This is the first cut: every block is drawn as a transistor schematic, the
calibration logic is co-simulated, and nothing is laid out yet.

## 1. Block diagram

```
              +--------------------------- filter ----------------------------+
   inp/inn -->| INT1 (lossy) <--> INT2 <--> INT3 (lossy)                      |--> outp/outn
              | ota + 2 banks     ota + 2 banks  ota + 2 banks                |    (ADC: 2 pF per
              +-------------------------------^-------------------------------+     side, 20 kohm)
                                              | code[4:0], shared
   clk 26 MHz -->+-------------+  code, phases, timer_en  +----------------------+
   target[7:0] ->| costif_cal  |------------------------->| timer_core           |
   rst_n, start->| (logic)     |<-------------------------| ota, arrays, R, cmp  |
                 +-------------+         cross            +----------------------+
   ibias 10 uA ----> bias: mirrors to each block, vcm = vdd/3 from a divider
```

The blocks are described in the following table.

| Block | Source | Function |
|---|---|---|
| ota | circuits/ota.spice | Two-stage Miller OTA, folded-cascode first stage, PMOS pair in its own well, resistive-sense CMFB to vcm |
| bank | circuits/bank.spice | 30 fixed plus 31 binary-switched MIM units, NMOS switches on the virtual-ground side |
| comparator | circuits/comparator.spice | Continuous-time comparator, PMOS input, untrimmed offset |
| bias | circuits/bias.spice | 10 uA mirrored to each block, vcm = vdd/3 from a poly divider |
| timer_core | circuits/timer_core.spice | Replica integrator, 29.5 fixed units, Vr taps at vdd/2 and vdd/6, break-before-make phases, comparator, cross gated by integrate |
| filter | circuits/filter.spice | Node-scaled leapfrog of three integrators |
| costif | circuits/costif.spice | Analog top: filter, timer core and bias |
| costif_cal | rtl/costif_cal.sv | 128-period cycles, counter, detector armed at period 24, MSB-first SAR, done |

## 2. Results

Every figure below is from the schematic with estimated wire loads; none is
from a layout yet, and the Source column says so. The runs are named in
section 3. The typical figure is at tt (1.8 V, 27 C), and the worst is over
tt, ss_1v70_m40c and ff_1v90_105c where the row names all three.

| Row | Limit | tt | Worst | Source | Run |
|---|---|---|---|---|---|
| cutoff (MHz) | 1.90 to 2.10 | 1.9992 | 1.9839 (ss) | schematic | C1 |
| cutoff_mismatch, 10 seeds at tt (MHz) | 1.90 to 2.10 | 1.9947 to 2.0035 | 1.9947 | schematic | C1 |
| passband_high (dB) | at most 1.0 | 0.2464 | 0.2477 (ff) | schematic | C1 |
| passband_low (dB) | at least -1.0 | -0.4769 | -0.488 (ff) | schematic | C1 |
| stopband, attenuation at 6 MHz (dB) | at least 30 | 35.37 | 35.19 (ff) | schematic | C1 |
| thd, 1.0 Vppd at 200 kHz, ss only (dB) | at most -50 | not run at tt | -102.6 | schematic | C1 |
| calibration_cycles | at most 5 | 5 | 5 | schematic | C1 |
| calibration_code (LSB) | -1 to 1 | 0 | 0 | schematic | C1 |
| noise, 10 kHz to 2 MHz, tt only (uVrms) | at most 150 | 85.4 | 85.4 | schematic | C1 |
| power, tt only (mW) | at most 9.0 | 5.26 | 5.26 | schematic | C1 |
| function_typical, gain at 2.00 MHz (dB) | -4.3 to -2.0 | -3.016 | -3.016 | schematic | C1 |
| function, gain at 2.00 MHz (dB) | -4.3 to -2.0 | -3.016 | -3.190 (ss) | schematic | C1 |
| stability_differential (deg) | at least 60 | 86.9 | 75.3 (ff) | schematic | C1 |
| stability_common_mode (deg) | at least 45 | 73.3 | 70.5 (ss) | schematic | C1 |
| startup, settling to vdd/3 (us) | at most 10 | 1.124 | 1.136 (ff) | schematic | C1 |
| model_agreement (LSB) | -1 to 1 | not built | | | pending |
| model_yield, stretch (%) | at least 99 | not built | | | pending |
| logic_bench, failed checks | at most 0 | 0 | | Icarus | C1 |
| logic_reset, unknown outputs | at most 0 | 0 | | Icarus | C1 |
| flow_setup, flow_hold (ns), flow_route | at least 0, at most 0 | not built | | | pending |

At tt the calibration returns code 12, which is the ideal code (the code whose
cut-off lies nearest 2.00 MHz), so the code error is 0 and the cut-off error
is -0.04 % (1.9992 MHz). The plan expected code error 0 and a cut-off within
1.6 % of 2.00 MHz.

The calibration's effect, from the cal bench of run C1 (cut-off at the reset
code 16, then at the final code):

| Corner | At code 16 (MHz) | Final code | Calibrated (MHz) |
|---|---|---|---|
| tt | 1.8225 (-8.9 %) | 12 | 1.9992 (-0.04 %) |
| ss_1v70_m40c | 1.4627 (-26.9 %) | 4 | 1.9839 (-0.8 %) |
| ff_1v90_105c | 2.3181 (+15.9 %) | 23 | 2.0125 (+0.6 %) |

![Calibrated response at the three corners](doc/plots/response.png)

The plot above was made by measure/plot_response.py (`make plots`) from the
cal bench's AC responses of run C1, at the final code (solid) and at the reset
code (dashed).

The four crossing runs of run X1 (`make crossing`, all at 1.7 V) each return
the ideal code: ff with high passives at 105 C, code 1 and 1.9793 MHz; ss with
low passives at -40 C, code 29 and 1.985 MHz; ss at 105 C, code 11 and
1.9765 MHz; ff at 105 C, code 10 and 1.9837 MHz.

In the 100-sample timer mismatch run T2 (`make timer-mismatch`, tt) the first
crossing lies from 76.75 to 77.43 clock periods, with a sigma of 0.126 period
(3 sigma 0.49 % of the crossing time).

The longest bench is thd at ss_1v70_m40c, 969 s in run C1 and 1035 s in run
C2. The whole of `.ci/run` on a fresh clone took 22 min 3 s (run C1) and
23 min 23 s (run C2) on 8 cores. Run C2, after the THD bench began to require
a finished calibration, gave every figure of the table above unchanged.

What is not met or not built yet is listed in `signoff/pending`, which CI
prints: the model and yield benches, the flow, the timer core's layout, the
planted faults, the timer's comparison with a measured R C and the datasheet.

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

## 4. Tools

The project needs `signoff`, the sign-off command of this machine. Its last
line is the verdict, and only SIGNOFF PASS is signed off; SIGNOFF OPEN means
that every failure is on the pending list. It also needs ngspice 45 with
XSPICE's d_cosim shim for Icarus (ivlng.so, ivlng.vpi) and Icarus's libvvp in
/usr/local/lib/ngspice, Icarus Verilog 13, GNU make, and Python 3 with NumPy
and pytest. `.ci/run` installs make and the Python packages and stops if any of
the other tools is missing. The shim and libvvp come with the machine; CI
builds the logic's co-simulation image and its testbench from source
(`make logic`). `make plots` also needs matplotlib, which CI does not use.

## 5. Set-up

Run the whole IP at typical (calibration, then a 2.00 MHz tone):

    make logic && signoff sim signoff/costif.toml top --corner tt

Pass the tests (pytest, then the whole sign-off):

    make test
