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
the crossing and sets the capacitor code, shared by the timer and the filter,
by a 5-bit successive-approximation search with one bit per 128-period cycle.
The technique follows the fully differential RC calibrator of I. Nam et al.,
"A Fully Differential RC Calibrator for Accurate Cut-off Frequency of a
Programmable Channel Selection Filter", Section II.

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
     - From the vcm pin in every bench; range from run N1

The input resistor of INT1 is 9.9 kohm per side, so that with the driving
source's 100 ohm per side it gives the 10.0 kohm of the design. A source of
another resistance Rs changes the DC gain by about (100 ohm - Rs)/10.0 kohm,
1 % (0.09 dB) for every 100 ohm, and leaves the response's shape, which the
integrators' own resistors and arrays set.

The input common mode enters the virtual grounds through the input and
feedback resistors and moves the first OTA's input pair. The filter bench was
run with the input common mode from 0.3 V below to 0.3 V above vcm at code 12
at the three corners and at ss, -40 C, low passives (run N1). The following
table gives the change against an input common mode at vcm.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Corner
     - Cut-off, -0.3 V (%)
     - Cut-off, +0.2 V (%)
     - Cut-off, +0.3 V (%)
     - Pair tail's headroom at +0.3 V (V)
   * - tt
     - +0.07
     - -0.10
     - -0.20
     - 0.440
   * - ss_1v70_m40c
     - +0.11
     - -0.23
     - -0.53
     - 0.164
   * - ff_1v90_105c
     - +0.06
     - -0.08
     - -0.14
     - 0.744
   * - ss, 1.7 V, -40 C, low passives
     - +0.14
     - -0.29
     - -0.65
     - 0.168

From -0.3 V to +0.2 V the cut-off moves by at most 0.29 % and the DC gain by
at most 0.007 dB. Above +0.2 V the first pair's tail runs out of headroom at
ss, -40 C (0.164 V at +0.3 V, against 0.274 V at vcm), and the cut-off falls
faster, so the datasheet's range ends at +0.2 V. The second and third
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
passives), unless the row names one corner. Every figure is from run C11, the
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
     - 1.9915
     - 2.0211 (ss)
     - extracted timer and bank_pair
     - C11
   * - Cut-off, 10 mismatch seeds at tt (MHz)
     - 1.90 to 2.10
     - 1.9885 to 2.0002
     - 1.9885
     - extracted timer and bank_pair
     - C11
   * - Passband gain, highest, 10 kHz to 1.5 MHz (dB)
     - at most 1.0
     - -0.0069
     - 0.0030 (ss)
     - extracted bank_pair
     - C11
   * - Passband gain, lowest, 10 kHz to 1.5 MHz (dB)
     - at least -1.0
     - -0.5666
     - -0.5749 (ss)
     - extracted bank_pair
     - C11
   * - Passband ripple, peak to peak, 10 kHz to 1.5 MHz (dB), project row
     - at most 0.6
     - 0.560
     - 0.578 (ss)
     - extracted bank_pair
     - C11
   * - Attenuation at 6 MHz (dB)
     - at least 30
     - 34.94
     - 34.38 (ss)
     - extracted bank_pair
     - C11
   * - THD, 1.0 Vppd at 200 kHz, ss_1v70_m40c only (dB)
     - at most -50
     - not run
     - -95.0
     - extracted timer and bank_pair
     - C11
   * - Calibration cycles
     - at most 5
     - 5
     - 5
     - extracted timer
     - C11
   * - Final code less ideal code (LSB)
     - -1 to 1
     - 0
     - 0
     - extracted timer and bank_pair
     - C11
   * - Output noise, 10 kHz to 2 MHz, tt only (uVrms)
     - at most 150
     - 84.1
     - 84.1
     - schematic bank_pair, by .noise
     - C11
   * - Supply power, timer off, tt only (mW)
     - at most 9.0
     - 5.26
     - 5.26
     - extracted timer (off), schematic filter
     - C11
   * - Whole IP, gain at 2.00 MHz after calibration, tt (dB)
     - -4.3 to -2.0
     - -3.098
     - -3.098
     - extracted timer and bank_pair
     - C11
   * - Whole IP, gain at 2.00 MHz after calibration (dB)
     - -4.3 to -2.0
     - -3.098
     - -2.748 (ss)
     - extracted timer and bank_pair
     - C11
   * - Differential phase margin, filter and timer loops (deg)
     - at least 60
     - 76.90
     - 71.16 (ss)
     - extracted timer and bank_pair
     - C11
   * - Common-mode phase margin (deg)
     - at least 45
     - 81.28
     - 78.96 (ff)
     - extracted timer and bank_pair
     - C11
   * - Start-up, output common mode within 20 mV (us)
     - at most 10
     - 1.297
     - 1.566 (ss)
     - schematic
     - C11
   * - Timer crossing over its own R C
     - 0.99 to 1.01
     - 0.9927
     - 0.9927 to 0.9930 over the three corners
     - extracted timer
     - C11
   * - Bank pair step between adjacent codes (unit), project row
     - 0.5 to 1.5
     - 0.778 to 1.331
     - 0.747 to 1.378
     - extracted bank_pair
     - C11
   * - Filter side over timer side, every code (unit), project row
     - 0.4 to 0.6
     - 0.459 to 0.482
     - 0.458 to 0.485
     - both extractions
     - C11
   * - Model's final code less the transistors' (LSB)
     - -1 to 1
     - 0
     - 0
     - model, from block runs on both extractions
     - C11
   * - Model draws within 3 % of 2.00 MHz, stretch, tt only (%)
     - at least 99
     - 100
     - 100
     - model
     - C11
   * - Logic bench, failed checks
     - at most 0
     - 0
     - 0
     - Icarus, around the timer model
     - C11
   * - Logic reset, unknown outputs
     - at most 0
     - 0
     - 0
     - Icarus
     - C11
   * - Setup slack, worse of slow and fast (ns)
     - at least 0
     - 9.008
     - 9.008 (slow)
     - routed logic, OpenROAD
     - C11
   * - Hold slack, worse of slow and fast (ns)
     - at least 0
     - 0.138
     - 0.138 (fast)
     - routed logic, OpenROAD
     - C11
   * - Detailed-route violations
     - at most 0
     - 0
     - 0
     - routed logic, OpenROAD
     - C11

The ripple row was a stretch row until the ripple was met at the three corners
and the four crossings (0.542 to 0.589 dB, runs C11 and X7), and now binds.
The passband ripple as measured is 0.55 to 0.58 dB peak to peak after
calibration, against the 0.5 dB of the ideal response: the response's trough
lies up to 0.08 dB deeper than the ideal one (0.09 dB at ss, -40 C, low
passives), where the fixed phase lead overcorrects the OTAs' finite bandwidth
at the slower corners (section 7.2).

The THD figure is -95.0 dB at ss_1v70_m40c in simulation. The same tone
chain with a linear resistor ladder in place of the filter reads -110.1 dB
(run F1). ngspice's res_high_po has no voltage coefficient, so the figure is
not a prediction for silicon. The kit's model file keeps voltage-coefficient
terms for the body of res_high_po as comments, "to be verified"; read at face
value they would bring THD at ss_1v70_m40c to about -62 dB (-61.71 dB in a
scratch run with the terms added to the filter's resistors, run H1, against
-99.92 dB without them), still within the specification's -50 dB. This is an
estimate, likely pessimistic (design note 4.6).

The noise figure is a .noise estimate of the filter and its bias at code 12
on the schematic bank pair, with the timer off. ngspice has no periodic noise
analysis, so the clocked timer's noise is not in it. The timer is off in
normal operation.

All ten mismatch seeds end on code 12, the ideal code. Twelve seeds that CI
does not use (seed 2027, run M2) also all end on code 12, at 1.9856 to
1.9952 MHz.

5. Cut-off before and after calibration
=======================================

The following table gives the cut-off at the reset code 16 and after
calibration, at the three corners of the specification (run C11) and at the
four crossing corners between them (run X7), where the RC spread is widest.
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
     - 1.8103
     - -9.48
     - 12
     - 12
     - 1.9915
     - -0.42
     - C11
   * - ss, 1.7 V, -40 C, high passives
     - 1.4579
     - -27.11
     - 4
     - 4
     - 2.0211
     - +1.06
     - C11
   * - ff, 1.9 V, 105 C, low passives
     - 2.2892
     - +14.46
     - 22
     - 22
     - 2.0135
     - +0.68
     - C11
   * - ff, 1.7 V, 105 C, high passives
     - 1.3317
     - -33.41
     - 2
     - 2
     - 1.9894
     - -0.53
     - X7
   * - ss, 1.7 V, -40 C, low passives
     - 2.5050
     - +25.25
     - 27
     - 27
     - 1.9886
     - -0.57
     - X7
   * - ss, 1.7 V, 105 C
     - 1.7442
     - -12.79
     - 11
     - 11
     - 1.9819
     - -0.91
     - X7
   * - ff, 1.7 V, 105 C
     - 1.7122
     - -14.39
     - 10
     - 10
     - 1.9956
     - -0.22
     - X7

The calibration brings an error of up to 33 % at the reset code within 1.1 %
of 2.00 MHz, and the search ends on the ideal code at every corner and
crossing. At ff, 1.7 V, 105 C with high passives the first trial does not
cross before integrate ends and counts as slow; the bank's first code lies
two codes below the result there and gives 2.1478 MHz. At ss, -40 C with low
passives its last code, 31, lies four codes above the result and gives
1.8626 MHz.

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
     - Code held, done high, timer_en low
   * - Start during a search
     - The search restarts from code 16

.. figure:: plots/calibration.png
   :width: 800px

   Code after each cycle (left, ideal code dotted) and each cycle's count
   against the target 78 (right) at the three corners.

The plot above was made by measure/plot_calibration.py (``make plots``) from
run C11, on both extractions. At tt the counts are 85, 68, 77, 80 and 79 and
the code steps from 16 through 8, 12, 14 and 13 to 12, the ideal code.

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
cal bench's AC responses of run C11 at the final code, on both extractions.
The ideal curve is computed from the prototype's poles by measure/chebyshev.py
and scaled so that it falls 3.0 dB at 2.00 MHz, as the cal bench measures the
cut-off. The calibrated -3 dB points lie within 1.1 % of the ideal one.

7.2 Against the ideal Chebyshev
-------------------------------

.. figure:: plots/chebyshev.png
   :width: 640px

   Calibrated response less the ideal third-order 0.5 dB Chebyshev, each
   scaled to the corner's own cut-off and referred to the gain at 10 kHz, from
   100 kHz to the cut-off, at the three corners and the four crossings.

The plot above was made by measure/plot_chebyshev.py (``make plots``) from
the cal bench's AC responses of runs C11 (the three corners) and X7 (the four
crossings) at the final code. Each response is compared with the ideal one
at the corner's own cut-off, so that the calibration's residual error does not
enter: d(f) = (G(f) - G(10 kHz)) - Gi(f; fc). The following table gives the
deviation at three frequencies, the largest deviation up to 1.5 MHz, and the
ripple that the cal bench prints (peak to peak from 10 kHz to 1.5 MHz; the
ideal response has 0.5 dB).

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
     - 12
     - 1.9915
     - -0.023
     - -0.075
     - -0.120
     - 0.120
     - 0.560
   * - ss, 1.7 V, -40 C, high passives
     - 4
     - 2.0211
     - -0.024
     - -0.101
     - -0.212
     - 0.212
     - 0.578
   * - ff, 1.9 V, 105 C, low passives
     - 22
     - 2.0135
     - -0.021
     - -0.054
     - -0.052
     - 0.062
     - 0.546
   * - ff, 1.7 V, 105 C, high passives
     - 2
     - 1.9894
     - -0.023
     - -0.032
     - +0.049
     - 0.048
     - 0.581
   * - ss, 1.7 V, -40 C, low passives
     - 27
     - 1.9886
     - -0.024
     - -0.122
     - -0.286
     - 0.286
     - 0.589
   * - ss, 1.7 V, 105 C
     - 11
     - 1.9819
     - -0.025
     - -0.073
     - -0.095
     - 0.099
     - 0.559
   * - ff, 1.7 V, 105 C
     - 10
     - 1.9956
     - -0.022
     - -0.046
     - -0.013
     - 0.046
     - 0.542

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
resistor band (84 interdigitated strips, 42 per side, with a dummy at each
end, the trims, the divider and its match unit, and the damping resistor). The
unit pitch is 17.2 um by 11.0 um. The array, its switch row and the bus field
are drawn by layout/unit_array.tcl, which the bank pair uses too. The core
passes DRC in the kit's KLayout deck and in Magic's full rules and matches in
LVS (run C11).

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
DRC and LVS (run C11). The steps between adjacent codes lie from 0.747 to
1.378 units over the three corners (run C11), and each filter side exceeds
the same timer side by 0.458 to 0.485 unit at every code (run C11; 0.458 to
0.485 at the crossings, run X7).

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
1/f = k C_bank(code) + t_ota, where k follows the filter's resistors and
t_ota is the OTAs' finite bandwidth, with the phase lead's share.

Every parameter comes from block runs at the corner through the sign-off
header and netlist, so the timer core and the bank pair are their
extractions. The model bench (measure/model.py) runs the timer core alone in
its integrate levels (R, Vr and the arrays at code 0, each bit and each pair,
at 100 kHz), the comparator bench (offset and delay on the timer's ramp), one
bank pair at code 0, each bit and each pair, and the filter's AC response at
all 32 codes. k and t_ota are fitted through the filter bench's cut-offs at
codes 0 and 31 alone, so the model's filter line passes through the
transistors' cut-offs at those two codes by construction; the codes between
them are the check of the line (at most 0.11 % apart at every corner). It
then runs the model and the transistors' own calibration. The parameters at
tt are given in the following table (run C11).

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Parameter
     - tt
     - Block run
   * - Timer resistor, each side (kohm)
     - 420.30, 420.29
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
   * - k (s/F) and t_ota (ns)
     - 70415, -0.08
     - filter, codes 0 and 31

The model's cut-off lies within 0.11 % of the transistors' at every one of
the 32 codes of each corner. The following table compares the model with the
transistors at the three corners (run C11). The crossing difference is the
largest over the five trials, in clock periods.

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
     - 12
     - 12
     - 1.9905
     - 1.9915
     - 1.8107, 1.8103
     - 0.024
   * - ss_1v70_m40c
     - 4
     - 4
     - 2.0216
     - 2.0211
     - 1.4584, 1.4579
     - 0.073
   * - ff_1v90_105c
     - 22
     - 22
     - 2.0125
     - 2.0135
     - 2.2894, 2.2892
     - 0.054

8.2 Yield
---------

The yield bench (measure/model_yield.py) draws 500 cases about the block
runs at tt with a fixed seed and calibrates each in the model. Every
distribution is read from the kit's library that the sign-off header loads,
as the following table gives it (run C11).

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
     - body and head Pelgrom terms over its 42 segments and trim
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

All 500 draws end within 3 % of 2.00 MHz (within_3pct_pct = 100). The
calibrated error has a mean of +0.01 % and a sigma of 0.85 %, from -1.77 to
+2.21 %, against -25.1 to +6.5 % at the reset code, and the codes run from 5
to 19 with none at 0 or 31. Before the phase lead and the second trim (design
note 4.5) the mean was +0.66 % (run Y1); why it moved was not analysed
further. With the library's corners taken as 3 sigma (13.8 % and 11.5 %), all 500
draws still end within 3 %.

.. figure:: plots/yield.png
   :width: 800px

   Cut-off error at the reset code 16 (left) and after calibration (right),
   500 model draws at tt.

The plot above was made by measure/plot_model.py (``make model-plots``) from
the yield bench of run C11.

8.3 Target sweep
----------------

The target pin scales the cut-off as 78/target. The sweep runs the model at
targets 60 to 100 at each of the three corners after the model bench's block
runs (``make target-sweep``, run W2, outside CI), on both extractions.

.. figure:: plots/target_sweep.png
   :width: 800px

   Calibrated cut-off against the target at the three corners, through the
   model, with the ideal 2.00 MHz x 78 / target (dotted).

The plot above was made by measure/plot_model.py from run W2. At tt every
target from 60 to 100 lands inside the bank (codes 3 to 23). At
ss_1v70_m40c with high passives the code saturates at 0 for targets up to
67 (2.353 MHz), and at ff_1v90_105c with low passives at 31 from target 91
up (1.702 MHz), so the whole range of targets holds only near typical.

9. Logic implementation
=======================

The calibration logic goes through the kit's stock OpenROAD flow for
sky130hd by one script (flow/config.mk with its SDC and a post-tree hook,
``make flow``). The flow repairs timing at the slow (ss, 100 C, 1.60 V) and
fast (ff, -40 C, 1.95 V) corners of the standard cells. Synthesis gives 174
cells. The routed block holds 200 cells besides 52 tap cells (34 flip-flops,
a clock tree of 7 buffers and 1 inverter, and 25 repair buffers), 2054.5 um2
of cells on a core of 4324 um2. The flow's ``make lvs`` fails as installed
and is not used.

The routed database is timed with each corner's Liberty loaded alone, the
26 MHz clock, a 5 % derate and propagated clocks, as the following table
gives (run G1).

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - Slow
     - Fast
     - Limit
   * - Setup slack (ns)
     - 9.008
     - 9.425
     - at least 0
   * - Hold slack (ns)
     - 0.396
     - 0.138
     - at least 0
   * - Detailed-route violations
     - 0
     -
     - at most 0

The setup figure is set by the bound of a quarter period on timer_cross, the
asynchronous comparator input, into its synchroniser. The worst path between
registers has 25.6 ns of slack at slow. The timing uses the flow's typical
parasitic extraction at both corners.
