================
Costif datasheet
================

1. Description
==============

Costif is a fully differential third-order Chebyshev active-RC low-pass filter
in SKY130. Its cut-off is 2.00 MHz, taken as the -3 dB frequency, and its
passband ripple is 0.5 dB. It is the anti-alias front end of a fast ADC
channel and runs from 1.7 to 1.9 V over -40 to 105 C. The filter is a
leapfrog of three integrators, each built from a two-stage Miller OTA and a
drawn bank pair: one 5-bit binary MIM capacitor bank per side, in series with
a phase-lead resistor of 332 ohm that cancels the OTA's phase lag near the
passband edge.

The cut-off is held over process, voltage and temperature by an on-chip
calibration that needs no accurate reference. A replica RC integrator (the
timer), made of the filter's resistor and capacitor units, is discharged,
precharged to a differential Vr taken from a divider of the supply, and then
driven by the inverted Vr. Its outputs cross after one time constant whatever
the supply. The calibration logic counts periods of the 26 MHz clock up to
the crossing and sets the capacitor code of the timer by a 5-bit
successive-approximation search with one bit per 128-period cycle. The filter
takes the search's result when the search is done.
The technique follows the fully differential RC calibrator of I. Nam et al.,
"A Fully Differential RC Calibrator for Accurate Cut-off Frequency of a
Programmable Channel Selection Filter", Section II.

Two pins select a cut-off of 1.00, 2.00 or 4.00 MHz by switching branches of
every filter resistor (section 10). The banks and the timer are not switched,
so one calibration serves the three modes. The filter holds the code of the
last calibration while the timer steps through the trial codes of a new one
(section 11).

Every block is a transistor schematic except the timer core and the bank
pair, which are drawn in Magic on one shared array procedure and simulated
from their capacitance extractions wherever they appear.
The calibration logic is synthesisable SystemVerilog and is co-simulated with
the transistors in ngspice.

2. Block diagram and pins
=========================

2.1 Block diagram
-----------------

The timer takes every trial code of the search, and the filter holds the
code found at the last done. The timer is powered only while the
calibration runs.

::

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

2.2 Analog pins
---------------

The analog top is the subcircuit ``costif``. Its pins are listed in the
following table.

.. list-table::
   :header-rows: 1
   :widths: 22 12 66

   * - Pin
     - Direction
     - Description
   * - inp, inn
     - input
     - Differential signal input, 9.9 kohm per side into the first virtual
       ground, common mode within -0.3 to +0.2 V of vcm (section 3)
   * - outp, outn
     - output
     - Differential filter output, common mode at vcm
   * - vcm
     - output
     - Common-mode level vdd/3 from a poly divider, for the driving stage
   * - ibias
     - input
     - Bias current of 10 uA, sunk by an NMOS mirror
   * - fcode0 to fcode4
     - input
     - Capacitor code of the filter's banks, code0 the LSB, from the
       logic's held filter_code
   * - code0 to code4
     - input
     - Capacitor code of the timer's arrays, code0 the LSB, from the
       logic's trial code
   * - bw0, bw1
     - input
     - Bandwidth select (section 10), each through its own inverter pair
   * - timer_en
     - input
     - Powers the timer's OTA, comparator and divider when high
   * - discharge, precharge, integrate
     - input
     - Timer phases from the calibration logic
   * - cross
     - output
     - Timer crossing, high after the outputs cross, gated low outside
       integrate
   * - vdd, vss
     - supply
     - Supply and ground

2.3 Logic ports
---------------

The calibration logic is the module ``costif_cal``. Its ports are listed in
the following table.

.. list-table::
   :header-rows: 1
   :widths: 22 12 66

   * - Port
     - Direction
     - Description
   * - clk
     - input
     - 26 MHz clock
   * - rst_n
     - input
     - Asynchronous reset, active low, sets code 16 with the timer off
   * - start
     - input
     - A rising edge, sampled on clk, starts or restarts the search
   * - target[7:0]
     - input
     - Count that marks 2.00 MHz, 78 nominal
   * - timer_cross
     - input
     - Timer crossing, from the analog pin cross, synchronised by two flops
   * - code[4:0]
     - output
     - Trial code of the search, to the timer's code0 to code4
   * - filter_code[4:0]
     - output
     - Held code, to the filter's fcode0 to fcode4. Reset sets 16, and it
       takes the search's result on the clock edge on which done rises and
       at no other time, so a new start leaves it unchanged until the new
       search is done
   * - timer_en
     - output
     - High from start until the last decision
   * - discharge, precharge, integrate
     - output
     - Timer phases
   * - done
     - output
     - High once the code is final, cleared by start or reset

3. Operating conditions
=======================

The following table gives the conditions under which the figures of this
datasheet were simulated. The benches drive the clock, start and reset
through 100 ohm with 0.5 ns edges, and the signal through 100 ohm per side.

.. list-table::
   :header-rows: 1
   :widths: 30 10 10 10 10 30

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
     - Note
   * - Supply vdd
     - 1.7
     - 1.8
     - 1.9
     - V
     -
   * - Temperature
     - -40
     - 27
     - 105
     - C
     -
   * - Clock frequency
     -
     - 26
     -
     - MHz
     - Period 38.46 ns
   * - Bias current into ibias
     -
     - 10
     -
     - uA
     - From a source at vdd in every bench
   * - Target count
     - 60
     - 78
     - 100
     -
     - Every transistor bench uses 78
   * - Load capacitance
     -
     - 2
     -
     - pF
     - Per side to ground
   * - Load resistance
     -
     - 20
     -
     - kohm
     - Between outp and outn
   * - Source resistance, each side
     -
     - 100
     -
     - ohm
     - Counted in the 9.9 kohm input resistor (10.0 kohm with it)
   * - Input common mode less vcm
     - -0.3
     - 0
     - +0.2
     - V
     - From the vcm pin in every bench; range from run N3

The input resistor of INT1 is 9.9 kohm per side, so that with the driving
source's 100 ohm per side it gives the 10.0 kohm of the design. A source of
another resistance Rs changes the DC gain by about (100 ohm - Rs)/10.0 kohm,
1 % (0.09 dB) for every 100 ohm, and leaves the response's shape, which the
integrators' own resistors and arrays set.

The input common mode enters the virtual grounds through the input and
feedback resistors and moves the first OTA's input pair. The filter bench was
run with the input common mode from 0.3 V below to 0.3 V above vcm at code 12
at the three corners and at ss, -40 C, low passives, in all three modes, with
the branch switches in place (run N3). The following table gives the change
of the 2 MHz mode's cut-off against an input common mode at vcm.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Corner
     - Cut-off, -0.3 V (%)
     - Cut-off, +0.2 V (%)
     - Cut-off, +0.3 V (%)
     - Pair tail's headroom at +0.3 V (V)
   * - tt
     - +0.08
     - -0.11
     - -0.20
     - 0.440
   * - ss_1v70_m40c
     - +0.13
     - -0.26
     - -0.58
     - 0.164
   * - ff_1v90_105c
     - +0.07
     - -0.08
     - -0.15
     - 0.744
   * - ss, 1.7 V, -40 C, low passives
     - +0.17
     - -0.32
     - -0.71
     - 0.168

From -0.3 V to +0.2 V the 2 MHz mode's cut-off moves by at most 0.32 % and
the DC gain by at most 0.010 dB. The 4 MHz mode moves about twice as far
(+0.36 to -0.59 % over the same range at ss, -40 C, low passives) and the
1 MHz mode about half as far (+0.10 to -0.18 %), so the 4 MHz mode's ratio
to the 2 MHz mode moves by up to 0.27 % of its 0.5 %; the mode rows are
judged with the input common mode at vcm. Above +0.2 V the first pair's tail
runs out of headroom at ss, -40 C (0.164 V at +0.3 V, against 0.274 V at
vcm), and the cut-off falls faster (-1.27 % in the 4 MHz mode), so the
datasheet's range ends at +0.2 V. The second and third
integrators see their own outputs' common mode and do not move.

Targets from 60 to 100 keep the code inside the bank at typical (section
8.3). The transistor benches run the target 78 alone. The logic bench runs
the targets 40, 60, 70, 78, 90, 100, 110 and 200 around the timer model, and
the target sweep runs 60 to 100 through the model at the three corners.

4. Electrical characteristics
=============================

The following table holds each of the specification's limits, and the
project's own rows beyond it, with the typical figure at tt (1.8 V, 27 C) and
the worst one over tt, ss_1v70_m40c (high passives) and ff_1v90_105c (low
passives), unless the row names one corner. Every figure is from run C13, the
whole CI on a fresh clone. The Source column says whether the figure comes
from the drawn blocks' extractions (the timer core and the bank pair) or from
schematics, which carry estimated wire loads. Runs are named as in the
README's table of runs. The three logic rows with one figure have no corner.

.. list-table::
   :header-rows: 1
   :widths: 24 13 10 13 22 18

   * - Parameter
     - Limit
     - Typical
     - Worst
     - Source
     - Run
   * - Cut-off after calibration (MHz)
     - 1.90 to 2.10
     - 2.0134
     - 1.9809 (ff)
     - extracted timer and bank_pair
     - C13
   * - Cut-off, 10 mismatch seeds at tt (MHz)
     - 1.90 to 2.10
     - 2.0119 to 2.0174
     - 2.0174
     - extracted timer and bank_pair
     - C13
   * - Passband gain, highest, 10 kHz to 1.5 MHz (dB)
     - at most 1.0
     - -0.0068
     - 0.0039 (ss)
     - extracted bank_pair
     - C13
   * - Passband gain, lowest, 10 kHz to 1.5 MHz (dB)
     - at least -1.0
     - -0.5248
     - -0.5359 (ff)
     - extracted bank_pair
     - C13
   * - Passband ripple, peak to peak, 10 kHz to 1.5 MHz (dB), project row
     - at most 0.6
     - 0.518
     - 0.532 (ss)
     - extracted bank_pair
     - C13
   * - Attenuation at 6 MHz (dB)
     - at least 30
     - 34.45
     - 34.45 (tt)
     - extracted bank_pair
     - C13
   * - THD, 1.0 Vppd at 200 kHz, ss_1v70_m40c only (dB)
     - at most -50
     - not run
     - -102.2
     - extracted timer and bank_pair
     - C13
   * - Calibration cycles
     - at most 5
     - 5
     - 5
     - extracted timer
     - C13
   * - Final code less ideal code (LSB)
     - -1 to 1
     - 0
     - 0
     - extracted timer and bank_pair
     - C13
   * - Output noise, 10 kHz to 2 MHz, tt only (uVrms)
     - at most 150
     - 84.1
     - 84.1
     - schematic bank_pair, by .noise
     - C13
   * - Supply power, timer off, tt only (mW)
     - at most 9.0
     - 5.26
     - 5.26
     - extracted timer (off), schematic filter
     - C13
   * - Whole IP, gain at 2.00 MHz after calibration, tt (dB)
     - -4.3 to -2.0
     - -2.844
     - -2.844
     - extracted timer and bank_pair
     - C13
   * - Whole IP, gain at 2.00 MHz after calibration (dB)
     - -4.3 to -2.0
     - -2.844
     - -2.844 (tt)
     - extracted timer and bank_pair
     - C13
   * - Differential phase margin, filter and timer loops (deg)
     - at least 60
     - 71.04
     - 66.66 (ff)
     - extracted timer and bank_pair
     - C13
   * - Common-mode phase margin (deg)
     - at least 45
     - 81.28
     - 78.84 (ff)
     - extracted timer and bank_pair
     - C13
   * - Start-up, output common mode within 20 mV (us)
     - at most 10
     - 1.189
     - 1.445 (ss)
     - schematic
     - C13
   * - Timer crossing over its own R C
     - 0.99 to 1.01
     - 0.9927
     - 0.9927 to 0.9930 over the three corners
     - extracted timer
     - C13
   * - Bank pair step between adjacent codes (unit), project row
     - 0.5 to 1.5
     - 0.778 to 1.331
     - 0.747 to 1.378
     - extracted bank_pair
     - C13
   * - Filter side over timer side, every code (unit), project row
     - 0.4 to 0.6
     - 0.459 to 0.482
     - 0.458 to 0.485
     - both extractions
     - C13
   * - Branch switch Ron over its branch (%), project row
     - at most 0.5
     - 0.281
     - 0.327 (ff)
     - schematic
     - C13
   * - Model's final code less the transistors' (LSB)
     - -1 to 1
     - 0
     - 0
     - model, from block runs on both extractions
     - C13
   * - Model's cut-off against the transistors', worst of 32 codes, 2 MHz (%), project row
     - at most 1.0
     - 0.123
     - 0.143 (ss)
     - model and both extractions
     - C13
   * - Model draws within 3 % of 2.00 MHz, stretch, tt only (%)
     - at least 99
     - 99.8
     - 99.8
     - model
     - C13
   * - Logic bench, failed checks
     - at most 0
     - 0
     - 0
     - Icarus, around the timer model
     - C13
   * - Logic reset, unknown outputs
     - at most 0
     - 0
     - 0
     - Icarus
     - C13
   * - Setup slack, worse of slow and fast (ns)
     - at least 0
     - 8.996
     - 8.996 (slow)
     - routed logic, OpenROAD
     - C13
   * - Hold slack, worse of slow and fast (ns)
     - at least 0
     - 0.141
     - 0.141 (fast)
     - routed logic, OpenROAD
     - C13
   * - Detailed-route violations
     - at most 0
     - 0
     - 0
     - routed logic, OpenROAD
     - C13

The rows of the 1 and 4 MHz modes are in section 10, and the drift in section
11.

The ripple row was a stretch row until the ripple was met at the three corners
and the four crossings (0.542 to 0.589 dB, runs C11 and X7), and now binds.
The passband ripple as measured is 0.51 to 0.53 dB peak to peak after
calibration at the three corners (run C13) and 0.51 to 0.56 dB at the four
crossings (run X9), against the 0.5 dB of the ideal response.

The THD figure is -102.2 dB at ss_1v70_m40c in simulation (run C13). The
same tone chain with a linear resistor ladder in place of the filter reads
-110.1 dB (run F1). ngspice's res_high_po has no voltage coefficient, so the figure is
not a prediction for silicon. The kit's model file keeps voltage-coefficient
terms for the body of res_high_po as comments, "to be verified"; read at face
value they would bring THD at ss_1v70_m40c to about -62 dB (-61.71 dB in a
scratch run with the terms added to the filter's resistors before the
bandwidth modes, run H1, against -99.92 dB without them), still within the
specification's -50 dB. This is an
estimate, likely pessimistic (design note 4.6).

The noise figure is a .noise estimate of the filter and its bias at code 12
on the schematic bank pair, with the timer off. ngspice has no periodic noise
analysis, so the clocked timer's noise is not in it. The timer is off in
normal operation.

All ten mismatch seeds end on code 13, the ideal code (run C13). Before the
bandwidth modes, twelve seeds that CI does not use (seed 2027, run M2) all
ended on the ideal code, then 12, at 1.9856 to 1.9952 MHz.

5. Cut-off before and after calibration
=======================================

The following table gives the cut-off at the reset code 16 and after
calibration, at the three corners of the specification (run C13) and at the
four crossing corners between them (run X9), where the RC spread is widest.
The errors are against 2.00 MHz. The crossing corners are all at 1.7 V. Every
figure comes from the extracted timer and bank pairs.

.. list-table::
   :header-rows: 1
   :widths: 28 12 10 10 10 12 10 8

   * - Corner
     - At code 16 (MHz)
     - Error (%)
     - Final code
     - Ideal code
     - Calibrated (MHz)
     - Error (%)
     - Run
   * - tt, 1.8 V, 27 C
     - 1.8714
     - -6.43
     - 13
     - 13
     - 2.0134
     - +0.67
     - C13
   * - ss, 1.7 V, -40 C, high passives
     - 1.5070
     - -24.65
     - 6
     - 6
     - 1.9949
     - -0.26
     - C13
   * - ff, 1.9 V, 105 C, low passives
     - 2.3696
     - +18.48
     - 24
     - 24
     - 1.9809
     - -0.95
     - C13
   * - ff, 1.7 V, 105 C, high passives
     - 1.3747
     - -31.26
     - 3
     - 3
     - 2.0252
     - +1.26
     - X9
   * - ss, 1.7 V, -40 C, low passives
     - 2.5828
     - +29.14
     - 29
     - 28
     - 1.9640
     - -1.80
     - X9
   * - ss, 1.7 V, 105 C
     - 1.8013
     - -9.94
     - 12
     - 12
     - 1.9881
     - -0.60
     - X9
   * - ff, 1.7 V, 105 C
     - 1.7706
     - -11.47
     - 11
     - 11
     - 2.0220
     - +1.10
     - X9

At the seven corners of the table, the calibration brings an error of up to
31 % at the reset code within 1.8 % of 2.00 MHz, and the search ends on the
ideal code at all of them but ss, -40 C with low passives, where it ends one
code high, within the calibration_code row. Slow transistors with high
passives at 105 C, and typical transistors at either temperature end, are
not among them; over the whole supply and temperature range the figure is
the 2 MHz mode's budget of section 11.3, 4.6 %. At ff, 1.7 V, 105 C with
high passives the bank's first code lies three codes below the result and
gives 2.2774 MHz. At ss, -40 C with low passives its last code, 31, lies two
codes above the result and gives 1.9043 MHz, so the bank's range is nearly
used up there.

6. Calibration timing
=====================

The logic divides the 26 MHz clock into cycles of 128 periods (4.92 us) and
decides one code bit per cycle, from the MSB. Its cycle is given in the
following table.

.. list-table::
   :header-rows: 1
   :widths: 16 16 68

   * - Periods
     - Phase
     - Action
   * - 0 to 7
     - discharge
     - Both timer banks shorted, timer OTA in unity gain
   * - 8 to 15
     - precharge
     - Output plates on the Vr taps, OTA still in unity gain, so the banks
       store -Vr and the OTA's offset
   * - 16 to 125
     - integrate
     - The outputs ramp toward each other and cross after R C. Integrate
       ends at an accepted crossing or after period 125.
   * - 24
     - arming
     - The detector is armed when the synchronised cross is low. Only an
       armed rising edge after period 24 stops the count.
   * - 126, 127
     - idle
     - The trial bit is kept when the count is below the target and cleared
       otherwise, then the next bit is set

The count is the number of periods from the start of integrate to the
crossing, with the synchroniser's two periods subtracted. A trial without a
crossing saturates at 255 and counts as slow. The sequence after start is
given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Event
     - Timing or state
   * - Reset (rst_n low)
     - Code 16, timer off, done low
   * - Start (rising edge of start)
     - Code 16, timer_en high and the first discharge from the first clock
       edge that samples start high
   * - Search
     - Five cycles, about 24.6 us
   * - End
     - Code held, filter_code loaded from it, done high, timer_en low
   * - Start during a search
     - The search restarts from code 16, filter_code unchanged

.. figure:: plots/calibration.png
   :width: 800px

   Code after each cycle (left, ideal code dotted) and each cycle's count
   against the target 78 (right) at the three corners.

The plot above was made by measure/plot_calibration.py (``make plots``) from
run C13, on both extractions. At tt the counts are 82, 66, 75, 78 and 77 and
the code steps from 16 through 8, 12, 14 and 13 to 13, the ideal code.

7. Response and layout
======================

7.1 Frequency response
----------------------

.. figure:: plots/response.png
   :width: 800px

   Calibrated response at the three corners (solid), at the reset code 16
   (dashed), and the ideal third-order 0.5 dB Chebyshev low-pass scaled to
   2.00 MHz at -3 dB (dotted), over the whole sweep (left) and the passband
   (right).

The plot above was made by measure/plot_response.py (``make plots``) from the
cal bench's AC responses of run C13 at the final code, on both extractions.
The ideal curve is computed from the prototype's poles by measure/chebyshev.py
and scaled so that it falls 3.0 dB at 2.00 MHz, as the cal bench measures the
cut-off. The calibrated -3 dB points lie within 1.0 % of the ideal one.

7.2 Against the ideal Chebyshev
-------------------------------

.. figure:: plots/chebyshev.png
   :width: 640px

   Calibrated response less the ideal third-order 0.5 dB Chebyshev, each
   scaled to the corner's own cut-off and referred to the gain at 10 kHz, from
   100 kHz to the cut-off, at the three corners and the four crossings.

The plot above was made by measure/plot_chebyshev.py (``make plots``) from
the cal bench's AC responses of runs C13 (the three corners) and X9 (the four
crossings) at the final code, in the 2 MHz mode. Each response is compared
with the ideal one at the corner's own cut-off, so that the calibration's
residual error does not enter: d(f) = (G(f) - G(10 kHz)) - Gi(f; fc). The
following table gives the deviation at three frequencies, the largest
deviation up to 1.5 MHz, and the ripple that the cal bench prints (peak to
peak from 10 kHz to 1.5 MHz; the ideal response has 0.5 dB).

.. list-table::
   :header-rows: 1
   :widths: 28 8 12 10 10 10 12 10

   * - Corner
     - Code
     - Cut-off (MHz)
     - d at 0.5 MHz (dB)
     - d at 1.0 MHz (dB)
     - d at 1.5 MHz (dB)
     - Largest d to 1.5 MHz (dB)
     - Ripple (dB)
   * - tt, 1.8 V, 27 C
     - 13
     - 2.0134
     - -0.002
     - -0.030
     - -0.106
     - 0.106
     - 0.518
   * - ss, 1.7 V, -40 C, high passives
     - 6
     - 1.9949
     - +0.000
     - -0.057
     - -0.219
     - 0.219
     - 0.532
   * - ff, 1.9 V, 105 C, low passives
     - 24
     - 1.9809
     - -0.004
     - -0.021
     - -0.048
     - 0.048
     - 0.514
   * - ff, 1.7 V, 105 C, high passives
     - 3
     - 2.0252
     - +0.007
     - +0.034
     - +0.081
     - 0.081
     - 0.558
   * - ss, 1.7 V, -40 C, low passives
     - 29
     - 1.9640
     - -0.009
     - -0.098
     - -0.290
     - 0.290
     - 0.562
   * - ss, 1.7 V, 105 C
     - 12
     - 1.9881
     - -0.003
     - -0.025
     - -0.079
     - 0.079
     - 0.514
   * - ff, 1.7 V, 105 C
     - 11
     - 2.0220
     - +0.001
     - +0.004
     - +0.011
     - 0.011
     - 0.507

Before the phase lead the calibrated response lay 0.41 to 0.63 dB above the
ideal at 1.5 MHz over eight corners (design review, section 7). With the
phase-lead resistor of 332 ohm it lies within 0.29 dB of the ideal from 10 kHz
to 1.5 MHz at every corner and crossing. The lead is fixed while the OTAs'
bandwidth moves by about 25 % over the corners, so the slow, cold corners
fall below the ideal near the passband edge (the lead overcorrects there) and
the fast, hot ones with high passives rise slightly above it (design note
4.3).

7.3 Layout
----------

.. figure:: plots/timer_core_layout.png
   :width: 800px

   Timer core layout.

The timer core (layout/timer_core.tcl, ``make layout``, picture by
``make layout-picture``) is 335.1 um by 243.2 um. From the bottom it holds the
13 by 13 MIM array (11 by 11 slots, both sides interleaved and bits 1 to 4
point-symmetric about the centre, with dummy slots inside and a ring of
dummies), the damping RC's 4 by 4 block of 25 um MIM units beside it, the bus
field, the row of switches and code inverters in their guard rings, and the
resistor band (80 interdigitated strips, 40 per side, with a dummy at each
end, the 25.79 um trims, the divider and its match unit, and the damping
resistor). The unit pitch is 17.2 um by 11.0 um. The array, its switch row
and the bus field are drawn by layout/unit_array.tcl, which the bank pair
uses too. The core passes DRC in the kit's KLayout deck and in Magic's full
rules and matches in LVS (run C13).

.. figure:: plots/bank_pair_layout.png
   :width: 600px

   Bank pair layout.

The bank pair (layout/bank_pair.tcl) holds both banks of one integrator and
is 233.6 um by 203.8 um. It has the timer's array, bit slots, tracks, switch
row and bus field, with 26 fixed units per side and seven dummy slots inside
the ring (the centre slot, where the timer has its half units, and six in the
top and bottom rows, four of which held fixed units before design note 5.15),
the two always-on switches of the fixed units beside the array's
row, and the phase-lead strips of both sides, eight per side, in one
interdigitated bank with end dummies at the right of the field. It passes
DRC and LVS (run C13). The steps between adjacent codes lie from 0.747 to
1.378 units over the three corners (run C13), and each filter side exceeds
the same timer side by 0.458 to 0.485 unit at every code (run C13; 0.458 to
0.485 at the crossings, run X7, which the modes do not touch).

8. Model, yield and target sweep
================================

8.1 Model
---------

The real-number model (model/, SystemVerilog) runs the calibration logic
rtl/costif_cal.sv unchanged against a timer and a filter that follow their
equations. Each side of the timer ramps from -Vr at (Vr/2)/(R C(code)), so
the comparator fires at

    t = (1 + Vos/Vr) / (1/(2 R+ C+) + 1/(2 R- C-)) + t_d

after integrate rises, where C(code) = C0 + sum of b_i C_i - 2 sum over
i < j of b_i b_j C_ij. The pair terms C_ij are the coupling between two
bits' unit wiring, which counts only while one bit is in and the other is
out (design note 7.1). The bank pair's capacitance C_bank(code) follows the
same form with its own pair terms. The filter's cut-off at a code is
1/f = k C_bank(code) + t_ota in each mode, where k follows the filter's
resistors and t_ota is the OTAs' finite bandwidth, with the phase lead's
share and the gain compensation's, which as a fixed negative capacitance makes
it negative. The model takes k and t_ota of each mode and the filter code as
the logic gives it.

Every parameter comes from block runs at the corner through the sign-off
header and netlist, so the timer core and the bank pair are their
extractions. The model bench (measure/model.py) runs the timer core alone in
its integrate levels (R, Vr and the arrays at code 0, each bit and each pair,
at 100 kHz), the comparator bench (offset and delay on the timer's ramp), one
bank pair at code 0, each bit and each pair, and the filter's AC response at
all 32 codes in each mode. k and t_ota are fitted through the cut-offs at
codes 0 and 31 alone, so the model's filter line passes through the
transistors' cut-offs at those two codes by construction; the codes between
them are the check of the line, and a project row for each mode holds it
within 1 % (at most 0.41 % apart, 4 MHz at ff_1v90_105c). It then runs the
model and the transistors' own calibration. The parameters at tt are given
in the following table (run C13).

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Parameter
     - tt
     - Block run
   * - Timer resistor, each side (kohm)
     - 408.30, 408.29
     - timer core, DC
   * - Vr (V)
     - 0.5762
     - timer core, DC
   * - Timer array at code 0, plus and minus side (pF)
     - 4.7796, 4.7659
     - timer core, 100 kHz
   * - Timer LSB, plus side (fF)
     - 188.52
     - timer core, 100 kHz
   * - Largest bit-pair coupling, timer (fF)
     - 30.6
     - timer core, 100 kHz
   * - Comparator delay without its offset's share (ns)
     - 12.26
     - comparator bench
   * - Comparator offset (mV)
     - -0.171
     - comparator bench
   * - Bank pair at code 0 (pF)
     - 4.8589
     - bank pair, 100 kHz
   * - Bank pair LSB (fF)
     - 183.90
     - bank pair, 100 kHz
   * - Largest bit-pair coupling, bank pair (fF)
     - 29.8
     - bank pair, 100 kHz
   * - k (s/F) and t_ota (ns), 2 MHz
     - 71005, -22.43
     - filter, codes 0 and 31
   * - k (s/F) and t_ota (ns), 1 MHz
     - 138536, -18.42
     - filter, codes 0 and 31
   * - k (s/F) and t_ota (ns), 4 MHz
     - 37220, -24.09
     - filter, codes 0 and 31

The model's cut-off lies within 0.15 % of the transistors' at every one of
the 32 codes of each corner in the 2 MHz mode, and within 0.41 % in the
others. The following table compares the model with the transistors at the
three corners (run C13). The crossing difference is the largest over the five
trials, in clock periods.

.. list-table::
   :header-rows: 1
   :widths: 22 12 12 14 14 14 12

   * - Corner
     - Model code
     - Transistor code
     - Model cut-off (MHz)
     - Transistor cut-off (MHz)
     - At code 16, model and transistors (MHz)
     - Crossing difference
   * - tt
     - 13
     - 13
     - 2.0131
     - 2.0134
     - 1.8708, 1.8714
     - 0.020
   * - ss_1v70_m40c
     - 6
     - 6
     - 1.9948
     - 1.9949
     - 1.5066, 1.5070
     - 0.077
   * - ff_1v90_105c
     - 24
     - 24
     - 1.9799
     - 1.9809
     - 2.3677, 2.3696
     - 0.048

In the 1 and 4 MHz modes at the same code the model's cut-off lies within
0.06 % of the transistors' at tt and ss_1v70_m40c and within 0.17 % at
ff_1v90_105c (run C13).

8.2 Yield
---------

The yield bench (measure/model_yield.py) draws 500 cases about the block
runs at tt with a fixed seed and calibrates each in the model. Every
distribution is read from the kit's library that the sign-off header loads,
as the following table gives it (run C13).

.. list-table::
   :header-rows: 1
   :widths: 34 26 40

   * - Quantity
     - Distribution
     - Source
   * - res_high_po sheet resistance
     - 3.5 % sigma, common
     - the library's process statistics
   * - MIM capacitance per area, and edge
     - 2.7 % sigma, 24 nm sigma, common
     - the library's process statistics
   * - Temperature
     - uniform, -40 to 105 C
     - the specification's range, through res_high_po's tc1 and tc2
   * - Supply
     - uniform, 1.7 to 1.9 V
     - the specification's range, through Vr
   * - Timer resistor, each side
     - 0.065 % sigma
     - body and head Pelgrom terms over its 40 segments and trim
   * - Filter resistors
     - 0.24 % sigma
     - one segment's Pelgrom terms over three integrators
   * - Timer and bank arrays
     - 0.010 % and 0.004 % sigma
     - the MIM Pelgrom term
   * - Comparator and timer OTA offsets
     - 0.617 and 0.589 mV sigma
     - the pfet_01v8 threshold Pelgrom term on each input pair

The filter's resistors are taken as one segment per integrator, each setting
a third of the cut-off, which is wider than the mean of all 16. From these
terms the timer's crossing over its own R C has a 3-sigma spread of 0.47 %,
against 0.56 % in the 100-sample timer run T9 on the transistors. The
comparator's delay and the filter OTAs' shift stay at their tt figures, so
the transistors' process corners are not in the draws. The corners and the
crossing runs cover them (sections 4 and 5).

Of the 500 draws, 499 end within 3 % of 2.00 MHz (within_3pct_pct = 99.8,
a stretch row at 99). The calibrated error has a mean of +0.71 % and a sigma
of 0.87 %, from -1.16 to +3.09 %, against -23.2 to +10.8 % at the reset code,
and the codes run from 6 to 20 with none at 0 or 31. Before the bandwidth
modes the mean was +0.01 % and every draw ended within 3 % (run C11); the
branch switches and the gain compensation moved the filter's line, and the
trim of design note 4.8 centres the tt corner's search, not the draws'
mean. With the library's corners taken as 3 sigma (13.8 % and 11.5 %), 99.8 %
of the draws end within 3 %.

.. figure:: plots/yield.png
   :width: 800px

   Cut-off error at the reset code 16 (left) and after calibration (right),
   500 model draws at tt.

The plot above was made by measure/plot_model.py (``make model-plots``) from
the yield bench of run C13.

8.3 Target sweep
----------------

The target pin scales the cut-off as 78/target. The sweep runs the model at
targets 60 to 100 at each of the three corners after the model bench's block
runs (``make target-sweep``, run W3, outside CI), on both extractions, with
the branch switches and the trim of the modes in place.

.. figure:: plots/target_sweep.png
   :width: 800px

   Calibrated cut-off against the target at the three corners, through the
   model, with the ideal 2.00 MHz x 78 / target (dotted).

The plot above was made by measure/plot_model.py from run W3. At tt every
target from 60 to 100 lands inside the bank (codes 4 to 24). At
ss_1v70_m40c with high passives the code saturates at 0 for targets up to
65 (2.489 MHz), and at ff_1v90_105c with low passives at 31 from target 89
up (1.741 MHz), so the whole range of targets holds only near typical.

9. Logic implementation
=======================

The calibration logic goes through the kit's stock OpenROAD flow for
sky130hd by one script (flow/config.mk with its SDC and a post-tree hook,
``make flow``). The flow repairs timing at the slow (ss, 100 C, 1.60 V) and
fast (ff, -40 C, 1.95 V) corners of the standard cells. With the held
filter code, synthesis gives 207 cells, 39 of them flip-flops. The routed
block holds 236 cells besides 67 tap cells, 2394.8 um2 of cells on a core of
4817.1 um2 (run C13). The flow's ``make lvs`` fails as installed and is not
used.

The routed database is timed with each corner's Liberty loaded alone, the
26 MHz clock, a 5 % derate and propagated clocks, as the following table
gives (run C13).

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - Slow
     - Fast
     - Limit
   * - Setup slack (ns)
     - 8.996
     - 9.422
     - at least 0
   * - Hold slack (ns)
     - 0.410
     - 0.141
     - at least 0
   * - Detailed-route violations
     - 0
     -
     - at most 0

The setup figure is set by the bound of a quarter period on timer_cross, the
asynchronous comparator input, into its synchroniser. The worst path between
registers had 25.6 ns of slack at slow before the held code (run G1). The timing uses the flow's typical
parasitic extraction at both corners.

10. Bandwidth modes
===================

The pins bw1 and bw0 select the filter's cut-off as the following table
gives. Each pin enters through its own inverter pair, and mode_select
decodes them into three enables.

.. list-table::
   :header-rows: 1
   :widths: 15 15 20 50

   * - bw1
     - bw0
     - Cut-off
     - Branches on
   * - 0
     - 0
     - 2.00 MHz
     - a
   * - 0
     - 1
     - 1.00 MHz
     - c
   * - 1
     - 0
     - 4.00 MHz
     - a and b
   * - 1
     - 1
     - 2.00 MHz
     - a, taken as 2 MHz

Every filter resistor is three branches of identical units: a and b of one
unit each and c of two in series. Each branch ends at its integrator's
virtual ground in an NMOS switch, where the node stays at vcm, so no switch
sits in a string or at an OTA output. The switches' fingers scale as 1/R and
branch c has half the fingers of a and b, so Ron over R is the same in every
branch (0.27 to 0.33 % at the three corners, at most 0.44 % at the
crossings, runs C13 and J13). The banks, the timer and the OTAs' currents
are the same in every mode, so the code of one calibration serves all three
modes and a mode change needs no calibration.

An integrator whose virtual ground carries the conductance G sees its OTA's
finite bandwidth wt as an extra capacitance G / wt. G follows the mode and
wt does not, so each branch of the loss resistors, and of both resistors into
INT2, carries a MIM capacitor to its integrator's opposite output that takes
that capacitance back in step with the mode (design note 4.7).

10.1 Response in each mode
--------------------------

.. figure:: plots/modes.png
   :width: 100%

   Response in each mode at the code of one 2 MHz calibration, at the three
   corners (run C13).

The plot above was made by measure/plot_modes.py from run C13. The cal bench
calibrates once in the 2 MHz mode and then sweeps the filter in every mode
at the code that the search found. The following table gives the figures of
each mode at the three corners, with the passband from 10 kHz to 0.75 of
the mode's nominal cut-off and the attenuation at three times it.

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14 14 14

   * - Figure
     - Limit
     - tt
     - ss_1v70_m40c
     - ff_1v90_105c
     - Run
   * - 1 MHz cut-off (MHz)
     - 0.95 to 1.05
     - 1.0060
     - 0.9938
     - 0.9929
     - C13
   * - 4 MHz cut-off (MHz)
     - 3.80 to 4.20
     - 4.0325
     - 4.0049
     - 3.9484
     - C13
   * - 1 MHz ratio to the 2 MHz mode, less one (%)
     - -0.5 to 0.5
     - -0.066
     - -0.368
     - +0.253
     - C13
   * - 4 MHz ratio to the 2 MHz mode, less one (%)
     - -0.5 to 0.5
     - +0.142
     - +0.382
     - -0.339
     - C13
   * - 1 MHz passband, 10 kHz to 0.75 MHz, highest and lowest (dB)
     - -1.0 to 1.0
     - +0.037, -0.475
     - +0.044, -0.475
     - +0.027, -0.483
     - C13
   * - 4 MHz passband, 10 kHz to 3 MHz, highest and lowest (dB)
     - -1.0 to 1.0
     - -0.095, -0.611
     - -0.076, -0.627
     - -0.117, -0.628
     - C13
   * - 1 MHz attenuation at 3 MHz (dB)
     - at least 30
     - 34.67
     - 34.89
     - 35.06
     - C13
   * - 4 MHz attenuation at 12 MHz (dB)
     - at least 30
     - 33.93
     - 33.66
     - 34.59
     - C13
   * - 1 MHz ripple, 10 kHz to 0.75 MHz (dB)
     - none
     - 0.513
     - 0.519
     - 0.511
     - C13
   * - 4 MHz ripple, 10 kHz to 3 MHz (dB)
     - none
     - 0.516
     - 0.551
     - 0.511
     - C13
   * - Model's cut-off against the transistors', worst of 32 codes, 1 MHz (%)
     - at most 1.0
     - 0.098
     - 0.100
     - 0.114
     - C13
   * - Model's cut-off against the transistors', worst of 32 codes, 4 MHz (%)
     - at most 1.0
     - 0.115
     - 0.215
     - 0.413
     - C13

The rows of the 1 and 4 MHz modes are the project's own. The ripple of
those modes is printed and has no row. At the four crossing corners (run
X9, outside CI) the cut-offs are 0.990 to 1.008 MHz and 3.867 to 4.120 MHz,
the passbands -0.74 to +0.21 dB, the attenuation at least 34.1 dB and the
ripple at most 0.72 dB, but the mode ratio reaches -0.89 to +0.82 % at 1
MHz and -1.55 to +1.72 % at 4 MHz, beyond the project's 0.5 %. The gain
compensation is a fixed capacitance and follows neither the resistors'
corner nor the OTA's bandwidth. This stands open in signoff/pending.

10.2 Stability, start-up, power and noise
-----------------------------------------

The following table gives the rows of the other modes. The 4 MHz mode halves
every resistor, so its integrators carry the heaviest load.

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14 14 14

   * - Figure
     - Limit
     - tt
     - ss_1v70_m40c
     - ff_1v90_105c
     - Run
   * - 4 MHz differential phase margin, every filter loop (deg)
     - at least 60
     - 67.42
     - 64.29
     - 65.10
     - C13
   * - 4 MHz common-mode phase margin (deg)
     - at least 45
     - 81.45
     - 81.09
     - 78.83
     - C13
   * - 1 MHz start-up, the start-up bench's cases (us)
     - at most 10
     - 2.535
     - 3.077
     - 2.024
     - C13
   * - 4 MHz start-up, the start-up bench's cases (us)
     - at most 10
     - 1.129
     - 1.142
     - 1.143
     - C13
   * - Supply power in the 1 and 4 MHz modes, tt only (mW)
     - at most 9.0
     - 5.26, 5.26
     - not run
     - not run
     - C13
   * - Output noise to 1 MHz and to 4 MHz, tt only (uVrms)
     - at most 150
     - 75.8, 98.5
     - not run
     - not run
     - C13

At the crossing corner ss, -40 C, low passives, INT3 at code 31 keeps 57.2
deg of differential margin in the 4 MHz mode and 60.0 deg in the 2 MHz mode
(run X9), where the gain compensation costs it 3 to 8 deg (run J15). The
other crossings keep at least 64.7 deg. This also stands open in
signoff/pending. The start-up cases settle within 3.34 us at every crossing
in every mode (run X9).

10.3 Mode change
----------------

A change of bw switches resistor branches and leaves the integrators'
charge where it was, so the output moves to the new mode's response as a
small transient. The following table gives the settling of
the output after bw changes at a peak of a 1.0 Vppd 200 kHz tone, against a
copy of the filter that ran in the new mode from the start, to within 1 mV
of the larger of the differential and common-mode differences (run Z2,
outside CI). Both the stepped filter and its copy are held at code 16, the
reset code, so the figures, peaks and settling times alike, are those of an
uncalibrated filter whose cut-off carries the corner's error of section 5,
and not the settling of a calibrated part.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Corner
     - 2 to 4 MHz, peak (mV)
     - 2 to 4 MHz, settled (us)
     - 2 to 1 MHz, peak (mV)
     - 2 to 1 MHz, settled (us)
   * - tt
     - 46.8
     - 0.27
     - 67.3
     - 1.31
   * - ss_1v70_m40c
     - 64.6
     - 0.34
     - 92.5
     - 2.16
   * - ff_1v90_105c
     - 36.2
     - 0.21
     - 46.2
     - 1.01

11. Held code, drift and recalibration
======================================

11.1 Held code
--------------

The timer takes every trial code of the search on code[4:0], and the filter
holds filter_code[4:0], which the logic loads from the search's result on
the clock edge on which done rises. Reset sets filter_code to 16, and a new
start leaves it unchanged until its search is done, so the filter keeps its
cut-off through a calibration and its code changes at most once, at the
end. A start during a search, a reset during a search, and an unknown or
glitching cross during a search are cases of the logic bench, which checks
every period that filter_code moves only at done or in reset (run C13).

The step at done switches units in or out of every bank with their charge,
so the integrators' state steps too. The following table gives the output's
settling after filter_code steps at a peak of a 1.0 Vppd 200 kHz tone,
against a copy of the filter that ran at the new code from the start, to
within 1 mV (run Z3, outside CI). The step from 15 to 16 toggles every unit,
15 out and 16 in (of about 43), the most of any step of one code, such as
a recalibration after a small drift makes; the steps from the reset code 16
to 0 and to 31 are the largest changes of capacitance, as the first
calibration after reset can make.

.. list-table::
   :header-rows: 1
   :widths: 22 13 13 13 13 13 13

   * - Corner
     - 15 to 16, peak (mV)
     - 15 to 16, settled (us)
     - 16 to 0, peak (mV)
     - 16 to 0, settled (us)
     - 16 to 31, peak (mV)
     - 16 to 31, settled (us)
   * - tt
     - 191.3
     - 1.43
     - 14.4
     - 0.30
     - 122.0
     - 1.82
   * - ss_1v70_m40c
     - 187.8
     - 1.75
     - 20.3
     - 0.44
     - 115.5
     - 1.94
   * - ff_1v90_105c
     - 193.3
     - 1.16
     - 10.2
     - 0.16
     - 126.8
     - 1.49

The output is within 1 mV of its new response at most 1.94 us after any of
these steps.

11.2 Drift
----------

The drift bench calibrates at its corner and then sweeps the filter at the
code found, at -40, 27 and 105 C, with the process and supply of the corner.
The following table gives the cut-off in each case. The tt row is the goal
of every CI run (run C13), the other two are runs outside CI (run D4).

.. list-table::
   :header-rows: 1
   :widths: 22 12 16 16 16 18

   * - Corner
     - Code
     - -40 C (MHz)
     - 27 C (MHz)
     - 105 C (MHz)
     - Run
   * - tt, 1.8 V
     - 13
     - 2.0686 (+3.43 %)
     - 2.0134 (+0.67 %)
     - 1.9237 (-3.81 %)
     - C13
   * - ss, 1.7 V, high passives
     - 6
     - 1.9949 (-0.26 %)
     - 1.9379 (-3.11 %)
     - 1.8532 (-7.34 %)
     - D4
   * - ff, 1.9 V, low passives
     - 24
     - 2.1303 (+6.52 %)
     - 2.0701 (+3.51 %)
     - 1.9809 (-0.96 %)
     - D4

The percentages are from 2.00 MHz. The ss corner is calibrated at -40 C and
the ff corner at 105 C, their own temperatures.

The drift is steeper when hot. A quadratic through the three temperatures
gives a slope of -0.033 to -0.037 %/C at -40 C, -0.048 to -0.050 %/C at
27 C and -0.064 to -0.069 %/C at 105 C over the three corners.

11.3 Recalibration
------------------

The budget of the cut-off after calibration (Costif Architecture, section 5)
comes to 4.6 % against the specification's 5 %, systematic terms worst-case
and random terms at 3 sigma. The drift may therefore take 0.4 % at most,
which the worst slope (-0.069 %/C, at 105 C) takes in 5.8 C. The part must
be calibrated again after every change of temperature of 5 C in the 2 MHz
mode. In the 1 and 4 MHz modes the budget adds the mode ratio's 0.5 % and
comes to 5.1 %, so it leaves no margin for drift, and the part must be
calibrated again before use at each new temperature. The simulated cut-off
after calibration lies within 1.3 % of its nominal at the three corners in
every mode (run C13), well inside these budgets. A recalibration takes five
128-period cycles, 24.6 us, while the filter keeps its code.
