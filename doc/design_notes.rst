============
Design notes
============

Each entry records a failure met while the first cut was built, its cause and
its fix.

1. Calibration logic
====================

1.1 Port name ``cross`` does not compile
----------------------------------------

Icarus rejected the logic's port list at the crossing input. ``cross`` is a
reserved word of SystemVerilog (coverage crosses). The logic's port is named
``timer_cross``; the analog blocks keep the net name ``cross``.

1.2 Co-simulated logic never clocked
------------------------------------

In the first co-simulation test the logic's outputs stayed low. d_cosim maps
the first node of a vector port list to the vector's most significant bit, so
the clock had landed on a target bit. The benches list every vector from its
most significant bit.

1.3 No second analysis after the co-simulated transient
-------------------------------------------------------

An AC analysis run after the calibration transient in the same ngspice run
made the Icarus shim warn that its simulation had already run and that its
port counts no longer matched, and the run was void. libvvp cannot be
restarted inside one process. The cal bench is therefore two runs at the same
corner and sample: the calibration transient, and the filter's AC response at
every code.

1.4 Cycle count read from the start pin
---------------------------------------

The cal bench first reported 5.005 cycles, from the start pin's edge to done.
The start pin is sampled on the next clock edge, so the figure carried part of
a period of input latency that is no calibration cycle. The bench now counts
the calibration cycles whose integrate phase ran between start and done.

1.5 Co-simulation image not found in a clone with capitals in its path
----------------------------------------------------------------------

The first whole CI run on a fresh clone, in a folder whose name held capital
letters, stopped in the cal bench: the four calibration transients waited
forever after their operating point. ngspice lowers the case of the whole
model line, quoted strings too, so the Icarus shim looked for the logic's
image under a path that did not exist, and it did not stop the run. The
co-simulated decks now name the image relative to their run folder, and their
control block copies it there from build/ before the transient, where case is
kept. The cal bench's runner also fails at once when the image is missing.

2. OTA
======

2.1 Pair headroom at the slow corner
------------------------------------

At ss, -40 C, 1.7 V a pfet_01v8 of 0.35 um or longer needs a source-gate
voltage of 1.15 to 1.2 V, so with its gates at vdd/3 its source would sit at
1.61 to 1.70 V, against the 1.45 V that the plan allows. The pair is 0.18 um
long and 1100 um wide, which draws on the short channel's lower threshold
(1.425 V at ss), and folds into NMOS cascodes.

2.2 OTA drew 0.12 mA
--------------------

A PMOS switch on the ib pin passed about 0.78 V with its source-gate voltage
below threshold, so the pin fell to 10 mV. It is an NMOS switch driven by the
enable.

2.3 Output common mode 32 mV off
--------------------------------

The CMFB mirror's diode and the fold sinks had different drain voltages. The
diodes are cascoded so that they copy the fold node's voltage.

2.4 Common-mode margin 43 deg at ff
-----------------------------------

The CMFB gate drove every fold sink, which put a pole near 60 MHz. Large fixed
sinks now carry most of the current and the CMFB trims a 20 uA share.

2.5 All-high latch at ss
------------------------

At ss the operating point settled with every output high. The first steering
devices (1/200 of the pair) pushed the tail into triode. The steering pair is
1/25 of the input pair and the CMFB share is larger.

2.6 Input noise 15 to 18 nV/rtHz
--------------------------------

The fold sinks and loads dominated. The tail is 150 uA instead of 100 uA and
the sinks are 8 um by 4 um.

2.7 Differential margin 61 deg at ss, low passives
--------------------------------------------------

The nulling resistor and the output gate's capacitance formed a third pole.
The output NMOS is 40 um by 0.2 um, which gives 71.6 deg.

2.8 Loop gain read at 0 dB up to 250 MHz
----------------------------------------

Current through the bank fed forward to the output, so a gain read in the
closed loop hid the OTA. The stability bench breaks each loop between the
virtual ground and the OTA input.

2.9 Differential margin 46 deg at ss
------------------------------------

With the stability bench's current test corrected (note 6.4), the filter's
loops had 54.7, 46.0 and 50.0 deg at tt, ss_1v70_m40c and ff_1v90_105c. Above
1/(Rz Cc) the Miller branch is resistive, so the loop gain falls only as
gm1 Rz gm6/(w CL): with the 1.36 kohm nulling resistor the crossover sat near
320 MHz at ss for any Cc, and a larger Rz made it worse (run P1, a scratch
copy of the bench with Cc and Rz swept at ss). The nulling resistor is now
0.7 kohm (l = 1 um) and Cc 1.8 pF (30 um square). The filter's loops then keep
73.9, 79.2 and 67.1 deg (62.7 deg at ss, -40 C, low passives, run X5), the cut-off at tt moved from 2.0019 to 2.0002 MHz
and the OTA's GBW at ff is 67 MHz (run P2).

2.10 Margin lost to the phase lead
----------------------------------

With the phase-lead resistor of note 4.3 in the integrators, the filter's
loops lost 5 to 8 deg, and the timer's OTA in integrate, which the stability
bench first measured then (note 6.6), was the worst loop: 66.1, 68.6 and
59.9 deg at tt, ss_1v70_m40c and ff_1v90_105c (run K2), and 52.3 deg at ss,
-40 C, low passives (run P3). Rc and the input pair's capacitance form a pole
in the feedback path near 300 MHz. The nulling resistor was also 42 % head
resistance (299.5 of 705 ohm), which has its own process spread and no
temperature coefficient in the kit's model.

In a sweep of the nulling resistor from 0.55 to 1.5 kohm on a reduced copy of
the bench (run P3), the margins at ff and at the low-passive crossing rose all
the way, because the zero moves down (from about 180 MHz at 0.7 kohm to 90 MHz
at 1.2 kohm). At ss_1v70_m40c the crossover climbs with the resistor, and
INT3's margin there peaked at 76.3 deg near 1.0 kohm and fell to 66.3 and 52.1
deg at 1.3 and 1.5 kohm. The nulling resistor is now four strips 13.6 um long
in parallel, 1.2 kohm with 6 % head. The worst loop keeps 78.6, 71.7 and 71.3
deg at the three corners and 64.4 deg at the low-passive crossing, and the
common-mode loop at least 74.4 deg (run K3). In ten mismatch samples at the
low-passive crossing (seeds 1 to 10) the worst loop, the timer's OTA in
integrate at code 31, keeps 63.7 to 64.9 deg, and the common-mode loop 73.1 to
74.9 deg (run K4).

3. Comparator and timer core
============================

3.1 Comparator delay 71 ns
--------------------------

A five-transistor stage with a common-source stage sat at a rail before the
crossing and recovered only on the ramp's current. The first stage is a
low-gain linear stage (diode loads, half their size cross-coupled) that feeds
the gain stages. The delay is 10.8 to 12.7 ns over the corners.

3.2 Comparator offset 3.9 mV
----------------------------

The slicer's threshold sat off the balance point, and a 0.5 um PMOS mirror
was forced near weak inversion by headroom. A 15 kohm poly-loaded second
stage and an NMOS-pair third stage replace them.

3.3 Drive switch at the tap end
-------------------------------

A 20 um transmission gate at vdd/2, 1.7 V, -40 C was 2.4 kohm, because the
PMOS is off and the NMOS barely on. The resistor stays on its tap and is
switched at its virtual-ground end (to vcm outside integrate), which also
keeps its own capacitance out of the ramp. The tap precharge switch is an
80 um NMOS.

3.4 MIM delay capacitors read as C elements
-------------------------------------------

Delay capacitors named with a leading c were read by plain ngspice as C
elements; signoff prefixes the kit's subcircuits with x, so its runs hid the
slip. They are named with a leading x.

3.5 First calibration cycle wrong
---------------------------------

In the cal bench the first trial crossed at about 50 periods instead of 84.5
(code 16, tt), while later cycles were right. The OTA's bias gate (about
18 pF) and fold-sink gate (about 7 pF) start from off and charge from 10 uA
alone, so the OTA stayed collapsed into integrate. The timer bench had run
with the timer enabled from time zero and missed it. A one-shot sink on
ib_ota (12 kohm through an NMOS, about 140 ns at tt and 180 ns at ss) now
brings the OTA up by period 6.5 (tt), 8.5 (ss) and 5.5 (ff), and a 1.4 kohm
resistor in the vdd/6 tap makes both taps 3 kohm, so the remaining
common-mode drift moves both plates alike. The timer bench enables the timer
with its first discharge. The first cycle now matches the settled one within
0.032 period.

3.6 Timer OTA held high in unity gain at ss
-------------------------------------------

While the start-up boost of 3.5 was sized, a longer and stronger boost left
the timer's OTA at ss, -40 C with both outputs near vdd through discharge and
precharge. The boost overcharged the fold sinks' gate, the outputs rose until
the input pair ran out of headroom, and in unity gain the inputs followed the
outputs, so the pair stayed off. The boost stops after about 140 ns at tt, short
of full bias. The OTA itself recovers from that state once its bias is right:
the ota_unity bench enables it with both outputs at vdd - 0.1 V in unity gain,
and the outputs settle within 20 mV of vcm 1.08 us later at tt, 1.17 us at
ss_1v70_m40c and 1.01 us at ff_1v90_105c (run U1). With the boost as drawn,
the timer bench's first crossing lies within 0.032 period of the settled one
at the three corners (3.5), which it could not with the OTA held high.

3.7 Timer OTA at 57 deg in unity gain
-------------------------------------

Through discharge and precharge the timer's OTA runs in unity gain with a
feedback factor of 1 and no resistive load. With the compensation of note 2.9
it has 56.6 deg at ff_1v90_105c (run P1). A series RC across the virtual
grounds (460 ohm and 20 pF behind two 10 um switches) lowers the feedback
above 10 MHz and gives at least 69.2 deg in every timer case (run P2). With
the OTA's 1.2 kohm nulling resistor (note 2.10) the unity-gain cases keep
78.7 to 98.7 deg at the three corners (run C11) and at least 80.3 deg at the
crossings (run X7). It is open through integrate, and its own driver opens it as integrate rises: driven
from the unity node, the RC moved the crossing by 0.07 period at ff.

4. Bank and filter
==================

4.1 Floating plates of off units
--------------------------------

An off unit's top plate floats and the output swing could drive it below vss.
A small transmission gate holds an off unit's plate at the output side.

4.2 Comparisons read as redirection
-----------------------------------

In an ngspice control block, < and > inside let and if are read as file
redirection, which voided a measure. The benches use lt and gt.

4.3 Passband ripple of 1 dB
---------------------------

The OTAs' finite bandwidth raises the Q of the leapfrog. On bank_pair without
a lead, the ripple from 10 kHz to 1.5 MHz at the code nearest 2.00 MHz was
0.74 to 1.06 dB over the three corners and the four crossings (run Q1). Each
side of each bank pair now has Rc between its virtual ground and its array,
eight parallel strips 1.0 um wide, so that every unit sees the same series
resistance. Rc follows the poly and so tracks R C after calibration, while the
OTA's bandwidth moves by about 25 % over the corners, so no fixed value suits
them all: the ripple at ss, -40 C, low passives rises with Rc and the ripple
at ff, 105 C, high passives falls. Between the lengths run (2.5 to 12 um), the
least worst case lies near 7.0 um, 332 ohm (runs Q1 and Q2). After calibration
the ripple is 0.557, 0.574 and 0.544 dB at tt, ss_1v70_m40c and ff_1v90_105c,
and 0.589 dB at worst over the crossings, at ff, 1.7 V, 105 C, high passives
(run B1). Rc lowers the cut-off at a fixed code by 3.55, 3.63 and 3.48 % at
the three corners and by 3.32 to 3.77 % over the crossings (run Q3).

4.4 Filter arrays smaller than the timer's
------------------------------------------

bank_pair is a drawn leaf, so its schematic carries no wire load, and until
its extraction is simulated the filter's arrays lack the plate terms that the
timer's extraction holds (note 5.4), about 4.6 % of the array. With the timer's
trim unchanged this happens to cancel most of Rc's shift: at tt the search
ends on code 12, the ideal code, at 2.0114 MHz (run B1). Both the extraction
and Rc move the filter and not the timer, so the trim is derived again once
the bank pair's extraction is simulated (note 4.5).

4.5 Timer trim derived again for the phase lead
-----------------------------------------------

With bank_pair's extraction in the filter and Rc in place, the timer's first
trim (40 segments of 10.0 kohm and a trim of 8.187 um per side, 20.15 Ra,
chosen on the schematic arrays without Rc) ended the search at tt on code 12,
1.8936 MHz, against an ideal code of 10: calibration_code was +2 LSB (run
T5). Rc lowers the filter's cut-off by about 3.5 % and does not enter the
timer, and the extracted arrays now match within 0.46 to 0.48 unit (note
5.10), so the trim alone had to take up Rc's shift. It was not used to take
up any term between the plates: both extractions are simulated and their
difference is held by the array_match row.

The second trim follows from one cal run. At tt the filter reaches 2.00 MHz
at code 10.01 (1/f3db interpolated between the AC runs of codes 10 and 11),
where the filter's array holds 7.114 pF on the plus side, the timer's array
at code 10.48. The timer crossed at 77.93 periods at code 12 (7.42 pF), so
its count's threshold of 78 fell at 7.43 pF, 4.4 % above the filter's
2.00 MHz point. The timer's R rose by that ratio: a first step to 41
segments and a 26.58 um trim (r_kohm 420.63, run T6) put code 10 at 76 counts
and code 11 at 78, the threshold 0.4 % above the 2.00 MHz point; the landed
trim has 42 segments and a 1.25 um trim (0.8 kohm) per side, 21.04 Ra, with
r_kohm 422.38 and code 12 at 81.34 periods (run T7). The search then counts
77 at code 10 and 78 at code 11, and ends on code 10, the ideal code, at
2.0003 MHz; the ripple is 0.559 dB (run T7). Two fixed units then left
every side of both arrays (note 5.15), which moves the code that gives
2.00 MHz up by two and leaves the trim's point unchanged: the search ends on
code 12, the ideal code, at 1.9915 MHz (run T8).

4.6 Distortion from the resistors' voltage coefficient
------------------------------------------------------

THD at ss_1v70_m40c is -95.0 dB in simulation (run C11), but ngspice's
res_high_po is linear: the kit's model file keeps the body's voltage
coefficient as a commented r2 model, marked "Voltage coefficient models to be
verified in the future". For w > 0.6 um it gives

    p2 = 130.8e3 (1 - exp(-1.818e-3 leff/weff)) - 867.4/weff + 2236 weff/leff
    q2 = 6.11 (1 - exp(-852.8e-6 leff/weff)) + 1.375e-3 weff

with leff = l + 0.247 um. Read in the form that the kit's own xhigh_po model
uses for its body, dR/R = p2 (sqrt(1 + (q2 E)^2) - 1) with E = V/leff in
V/um, a small swing gives dR/R = alpha V^2 with alpha = p2 q2^2 / (2 leff^2):
0.082 /V^2 for the input resistor's 29.26 um segment, 0.083 for 29.57 um,
0.093 for 33.26 um and 0.102 for 36.49 um. A resistor R0 (1 + alpha V^2)
driven with a swing A gives a third harmonic of alpha A^2 / 4 in its current.

The swing across each resistor at 200 kHz for a 1.0 Vppd input (peak, per
side, at tt, run N2) is 0.247 V across the input resistor, 0.141 V across the
11.2 kohm resistors, and 0.122 to 0.124 V across each segment of the 20.0 and
24.5 kohm resistors. Each resistor alone then gives -58.1 dB (input), -66.6
dB (11.2 kohm) and -68.1 to -70.2 dB (the others). At 200 kHz the filter is
near DC, where its gain is a ratio of resistors; the DC gain's sensitivity is
-1 to the input resistor and +/-0.5 to each of the six others, so their terms
partly cancel, and the sum is -60.7 dB. Added in magnitude with a
sensitivity of 1 each, an upper estimate, they come to -48.9 dB, just above
the specification's -50 dB. The phase-lead strips carry the integrators'
current at a few millivolts and add nothing of note.

This reading is an estimate and likely a pessimistic one: it gives 0.5 % of
resistance change at 0.25 V across a 29 um strip, where the same kit's
xhigh_po body model, which is active, gives -7.5e-6 (-114.5 dB of HD3), about
700 times less. The coefficient that the lines imply also grows about in
proportion to leff at a fixed voltage, which a field-based coefficient should
not do, and the CMC r2_cmc model bounds p2 between 0 and 1 - p3, while here
it is 1148 to 7572. Which reading holds for silicon was not measured here.

A scratch THD run put the terms into every resistor of the filter and every
phase-lead strip (run H1): each res_high_po became a copy of the kit's
subcircuit with a 0 V sense source in series with its body and a B source
across the body that takes the fraction x/(1 + x) of the body's current, with
x = p2 (sqrt(1 + u^2) - 1), u = q2 V/leff, V the body's own voltage, the
kit's weff at the corner, and V smoothly limited to 2 V so that the current
stays monotone for every Newton iterate. The bias, comparator, timer and
OTA resistors stayed linear, and the bank pair was its schematic. At
ss_1v70_m40c THD is -99.92 dB without the terms and -61.71 dB with them,
almost all of it the third harmonic (-100.2 to -61.7 dBc), as the hand
estimate above gave (-60.7 dB). So even at face value the kit's terms leave
11.7 dB to the specification's -50 dB, and the datasheet's -95.0 dB holds
only for ngspice's linear model.

A first attempt with the limit written as nested functions ran ten times
slower per matrix load, and signoff stopped both runs after 30 minutes with
no figure. The B source was then split into three small sources with internal
nodes for the limited voltage and for x.


4.7 Mode ratio lost to the OTA's bandwidth
------------------------------------------

With the resistors split into switched branches and nothing else changed,
the filter bench at code 12 put the 1 MHz mode 2.0 to 2.4 % above half the
2 MHz cut-off and the 4 MHz mode 3.4 to 4.2 % below twice it, over the three
corners (run J1), against a budget of 0.5 %. The phase lead does not help
here. An integrator whose virtual ground carries the conductance G sees its
OTA's finite loop gain as an extra capacitance G / wt across its bank, and
only the phase part of that error is taken up by Rc. G scales with the mode
and wt does not, so the integrator's capacitance grows by about 3.7 % more in
the 4 MHz mode and 1.8 % less in the 1 MHz mode than in the 2 MHz mode.

Every branch of the loss resistors (and of both resistors into INT2, which
has no loss resistor) now carries a MIM capacitor from its switched end to
the integrator's opposite output. It is a negative capacitance of G / wt that
is switched with its branch, so it follows the mode: two units on each
one-unit branch and one on the two-unit branch. A first size from wt = 2 pi
120 MHz took back about two thirds of the error (run J2). Scaling it by 1.62
over-corrected the slow corner (+0.68 % at 4 MHz, run J3). The capacitor
takes back G / wt only in proportion to the bank, and the code after
calibration runs from 6 at ss_1v70_m40c to 24 at ff_1v90_105c, so the landed
size (1.64 times the first, with the two-unit branch's capacitor at 0.82 of a
unit to centre the 1 MHz mode) centres the three corners after calibration.
The ratios are then -0.35 to +0.27 % for 1 MHz and -0.38 to +0.36 % for 4
MHz (run J7). What remains is the spread of wt and of the code, which a
fixed capacitor cannot follow.

4.8 Timer trim derived again for the modes
------------------------------------------

The branch switches (Ron 0.38 % of every branch at ss_1v70_m40c, 0.45 % at
ff_1v90_105c, run J8) and the gain compensation moved the filter's cut-off
at a fixed code and not the timer's. With the trim of note 4.5 the search at
tt ended on code 12 at 2.0561 MHz, against an ideal code of 13 (run J5). The
filter reaches 2.00 MHz at code 13.14, and the timer's count of 78 fell at
code 12.5 (77 at code 12, 79 at 13), so the threshold had to move up by 1.14
codes, 2.9 % of the array at that point. The timer's R fell by that ratio,
from 422.4 to 410.4 kohm: 40 segments and a 25.79 um trim per side, 20.44 Ra.
The search then ends on the ideal code at the three corners, 13, 6 and 24,
at 2.0110, 1.9921 and 1.9780 MHz (run J7).

4.9 Branch switches worst when hot
----------------------------------

The branch switches were first sized for Ron over R of 0.4 % at
ss_1v70_m40c, where the budget puts the switch's worst case, and met it at
0.38 % (run J8). The crossing runs put the worst case elsewhere: 0.61 % at
ss, 1.7 V, 105 C and 0.51 % at ss, -40 C with low passives (run X8). At a
gate drive of about 1.1 V the low-Vt switch loses more to the mobility's fall
when hot than it gains from its threshold's. Every finger grew by 1.36, which
gives 0.27 % at ss_1v70_m40c and 0.44 % at the worst crossing (run J13).

5. Layout
=========

5.1 Generator cell placed on an identical copy
----------------------------------------------

Magic refused to move a new MIM cell whose path crossed an identical cell
already placed ("cell would end up on top of an identical copy"). Each new
generator cell is first parked far below the drawing and then moved to its
slot in x and y.

5.2 Via enclosure and small metal
---------------------------------

The first DRC run failed via.5a, m2.5 and via2.5: the kit's KLayout deck wants
0.085 um of metal on two adjacent sides of via1 and via2. The script draws
explicit pads, which lean outward on single-finger devices so that source and
drain pads stay 0.18 um apart. It also failed met1.6, because the generator's
unused top gate pad of a single-finger device is 0.067 um2 against
0.083 um2. The script widens it to 0.5 um by 0.23 um.

5.3 Unequal coupling from the track order
-----------------------------------------

The first track order in the array's channels put the unitplus3 track beside
the vgn track, which extracted 24.7 fF against 1.2 fF for the mirror pair.
Each side's nets are now grouped in the channels, which brings it to 3.6 fF.
Smaller asymmetries are left (unitminus1 to platep 15.6 fF against 8.3 fF for
the mirror pair, unitplus0 to platen 7.9 fF against 1.8 fF), below 0.2 % of
the array.

5.4 Code moved by the extraction
--------------------------------

The extraction adds 9.1 to 9.2 fF per fixed unit between the plates besides
the MIM device, and 8.8 to 13.9 fF per unit of the code bits with their
tracks (``signoff extract signoff/timer_core.toml timer_core``). The timer
crossing at code 12 moved from 77.07 to 81.70 periods at tt and its
capacitance from 7.33 to 7.82 pF (runs L1 and E1). The bank carries the same
terms per unit between the same nets, and the filter the cross-side terms, so
the calibration follows: at tt the final code moved from 12 to 10, which is
again the ideal code, and the cut-off from 1.9992 to 2.0019 MHz (+0.14 %,
run E1 against C1). The timer's trim was not derived again. The timer's array
carries a little more than the bank at code 10 to 12 (6.6 % against 5.3 %),
because the tracks of its off bits and its plate wiring couple to vgp too, so
at ff_1v90_105c the search ends one code below the ideal one (code 20
against 21, 2.0218 MHz, run C3). Every code moved down by about two, and at
high passives, ff, 105 C the search now ends at code 0 (run X2).

5.5 No range left at high passives
----------------------------------

With the codes moved down by two (note 5.4), the search ended at code 0 at
ff, 1.7 V, 105 C with high passives, the bank's last code (run X2). Two fixed
units left every bank side (30 to 28) and both timer sides (29.5 to 27.5).
The four freed slots of the timer's array are dummies placed so that each
side stays point-symmetric, and the bank's fixed plate term follows the
extraction of the new array (9.2 fF per unit, 258 fF). At tt the final code
moved from 10 to 12 and the cut-off is 1.9996 MHz (run C6); the crossing
corners at the passive extremes now end at codes 1 and 27, each the ideal one
(run X5).

With the timer core as its schematic instead (run E2), the search ends at
code 14 against the ideal 12, 1.9018 MHz, 4.9 % below the extraction's
1.9996 MHz. The schematic core carries none of the plate-to-plate terms that
the banks now carry, so its array is about 4.6 % smaller and the search adds
two codes. The shift is the extraction's term itself, so the schematic core
is not a stand-in for the drawn one; every row judges the extraction.

5.6 Damping network on the virtual grounds
------------------------------------------

The timer loop's damping RC (note 3.7) was first put in timer_control, a
schematic leaf, but its two switches sit on vgp and vgn, nets of the drawn
arrays. The switches, the resistor and the sixteen 25 um MIM units are now in
timer_core and drawn: the switches in the row's NMOS groups, the resistor in
the resistor band between dummies, the capacitors as a 4 by 4 block beside
the array. timer_control keeps only the driver, with the output damping. The
core grew from 219.6 by 239.2 um to 333.5 by 242.4 um. The extraction adds
0.94 pF through the sixteen units (4.7 %, as note 5.4 describes for the array)
and 0.18 pF from damping_minus to the substrate.

5.7 Resistor strip of 0.5 um fails poly.1a
------------------------------------------

The kit's generator draws a 0.01 um sliver of xhrpoly at one head of a
res_high_po strip exactly 0.5 um long, which Magic's rules report as a
resistor under 0.35 um wide. Strips of 0.505 to 1.0 um are clean, so the
damping resistor is 0.51 um long, 465 ohm instead of 462 ohm.

5.8 Tracks that followed the fixed slots
----------------------------------------

The timer core and the bank pair take their unit array from one file
(layout/unit_array.tcl). Their fixed units differ in four slots: the filter
puts a dummy in the timer's centre slot of half units, a plus unit in place
of a minus unit at row 6, column 5, and minus units in two of the timer's
dummy slots. Derived from the drawn slots, as the timer's tracks were, the
filter's channels would have lost the minus fixed track left of column 5,
gained a vss track there for the centre dummy, and run the minus fixed track
left of column 7 one row lower. Each bit's tracks would then have had other
neighbours in the two blocks. The shared file lists what each of the four
open slots may hold and draws the tracks and their extents for every one of
them in both blocks, so a track that a block does not use stays in place,
tied only at its bus.

5.9 Array drops of different length in the two blocks
-----------------------------------------------------

The timer has 20 buses of its own and the bank pair none, so with the field
sized to its buses the array's switch row would sit 16 um higher in the
timer, and each bit's metal2 drops would run that much further beside its
series switch's source drop. The field has 55 slots in both blocks, the
array's row starts at the same x, and the buses shared with a block (bottom
plates, fixed tops, switch sources, vss and vdd) span the same field in both.
The bank pair's phase-lead strips sit in its free slots. Between the two
extractions, no bit's coupling to a plate, a virtual ground or another bit
differs by more than 0.5 fF (runs A1 and A2).

5.10 Filter side 0.46 to 0.48 unit above the timer side
-------------------------------------------------------

The array-match row gives 0.457 to 0.462 unit on the plus side and 0.472 to
0.484 unit on the minus side over the three corners (run A3), below the
0.5 unit that the unit counts give, and within 0.011 unit from code to code.
The timer's half units are half of a unit's MIM device (88.36 fF against
176.72 fF at tt, run A7), but the unit of the row is the mean switched step with its
extracted terms (183.9 fF), so the half unit is 0.48 unit. The extracted
terms of the fixed units come to nearly the same in both blocks (237.4 fF
from the plates to vgp against 236.6 fF to the filter's fixed, common and
top nets on the plus side), because the half units' tracks and plate wiring
carry about as much as a whole unit's. The timer's plus side also sees about
2 fF more through its join switch, which is on in integrate, from outn and
platep to the resistor's feed wiring; in a copy of the bench's netlist
without the join and damping switches its code-0 excess rose from 0.461 to
0.472 unit (run A7). The search therefore rounds to the nearest code with 0.06 unit
to spare at every code. The timer's trim was derived again afterwards, with
both extractions simulated (note 4.5).

5.11 Steps of 0.75 to 1.38 units
--------------------------------

The bank pair's steps between adjacent codes lie from 0.747 to 1.378 units
over the three corners (run A2), largest from code 3 to 4 and smallest from
21 to 22. A bit's unit net couples to another bit's tracks and bus (for
example 30.9 fF between bit 1 and bit 2 on the plus side, 28.7 fF between
bits 2 and 4, whose tracks share the ring-side channels), and such a term
counts only while one of the two bits is in. The timer's array has the same
steps, so the two still match at every code (note 5.10). A trial layout with
a vss bus between every two unit buses gave 0.82 to 1.27 units at tt (run
A6), which is not drawn. Note that a step of 1.33 units at code 3 to 4 gives a rounding
error of up to 2.1 %, against the 1.8 % of the quantization budget.

5.12 Asymmetry of the timer core's extraction
---------------------------------------------

The redrawn core's extraction (run A1) gives the following totals of
parasitic capacitance per net where plus and minus differ by more than 1 %.
The simulated array capacitances of the two sides still agree within 0.2 %
(mean steps of 183.90 and 183.58 fF at tt, run A3).

============  ==========  ==========  ========
Nets          Plus (fF)   Minus (fF)  Excess
============  ==========  ==========  ========
platep        949.6       900.6       +5.5 %
vgp           474.0       469.3       +1.0 %
unit 0        55.4        52.2        +6.3 %
unit 1        103.9       98.5        +5.4 %
unit 2        135.1       130.3       +3.7 %
unit 3        162.9       129.5       +25.8 %
============  ==========  ==========  ========

Most of platep's excess is the precharge switches' (80 um NMOS and 20 um
PMOS on the plus side against one 20 um NMOS), which add 14.0 fF to taphigh
and 13.4 fF to vss and vdd through their straps, drops and the PMOS group's
rail. Bit 3's plus units sit in columns 4 and 6 and its minus units in
column 5 alone, so the plus net has two channel tracks as long as the minus
net's one; that gives bit 3's plate its excess (15.5 fF more to vgp, 8.4 fF
to platep, 7.3 fF to bit 0 beside it in column 4) and platep 8.4 fF. The
switch-source bus of vgn lies beside bit 4's long minus bus (19.7 fF) and that
of vgp beside bit 0's short plus bus, which about cancels bit 3's share of
vgp. Bits 0 to 2 differ by the order of their tracks in the channels and of
their buses, which gives each plus net other neighbours than its minus
mirror (bit 0 plus beside bit 3 in column 4, bit 0 minus beside vgn in
column 6). outp and outn, feedplus and feedminus, and taphigh and taplow
differ by their own switches and are not mirror nets.

5.13 Asymmetry of the bank pair's extraction
--------------------------------------------

The bank pair's extraction (run A2) gives the following totals of parasitic
capacitance per net. The fixed tops and bit 4 differ by less than 1 %.

===============  ==========  ==========  ========
Nets             Plus (fF)   Minus (fF)  Excess
===============  ==========  ==========  ========
topp, topn       8.78        8.93        -1.7 %
botp, botn       899.3       877.6       +2.5 %
fixed            417.5       414.9       +0.6 %
common           106.8       105.7       +1.0 %
unit 0           53.6        50.2        +6.9 %
unit 1           101.8       96.6        +5.4 %
unit 2           133.0       128.2       +3.7 %
unit 3           161.0       127.3       +26.5 %
unit 4           232.3       232.9       -0.3 %
===============  ==========  ==========  ========

The unit nets differ as the timer's do (note 5.12), since they are the same
metal. botp carries bit 3's plus tracks (8.6 fF) and the channel order's
share (bit 1 minus 6.9 fF more, bit 0 minus 6.1 fF less). commonminus lies
beside bit 4's long minus bus (19.5 fF against 5.5 fF), which vss and bit 1
(4.2 and 6.9 fF) nearly offset. The phase-lead bank is point-symmetric with
the sides exchanged, and topn's line, at the bottom of the strips, lies
nearer the field's top vss bus, 0.15 fF in all.

5.14 Trims with an odd number of segments
-----------------------------------------

The timer's resistor band is drawn from its segment count and trim length.
With 39 segments per side the serpentines end at the bottom, and the plus
side's last strip lies left of the minus side's, so loops drawn as for 40
segments would have crossed. The trims then sit level with the bottom heads,
and the side whose last strip is the rightmost takes the left trim and the
nearer loop. A scratch copy with 39 segments per side and trims of 20 um and
of 2 um passed DRC and LVS (run A5).

5.15 No range left at high passives after the phase lead
---------------------------------------------------------

With the timer's second trim (note 4.5) the search ended on code 10 at tt,
and at the crossing of ff, 1.7 V, 105 C, high passives on code 0, the bank's
last code, at 1.9980 MHz: the code was ideal, but no code was left below it
(run X6). Rc lowers the cut-off at every code by about 3.5 %, so the code
that gives 2.00 MHz moved down by about two, as the extraction's terms had
moved it before note 5.5. Two more fixed units left every side of both
arrays: the bank pair has 26 per side and the timer 25.5. The four slots
that they held (F+ at row 10, column 2 and row 0, column 8; F- at row 10,
column 7 and row 0, column 3) are dummies in the shared slot map, so each side stays
point-symmetric and both blocks change alike. The always-on switch of the
fixed units went from 14 to 13 fingers of 1.5 um, so that its Ron times C
stays bit 4's. The trim is kept, because it sets the timer's crossing
against the filter's capacitance at 2.00 MHz, which the fixed units do not
change. At tt the search now ends on code 12, the ideal code, at 1.9915 MHz
(run T8); the array-match row gives 0.459 to 0.485 unit (run A8), and both
drawn blocks pass DRC and LVS (run T8).

6. Bench repairs
================

6.1 OTA all-high start set by uic
---------------------------------

With ``uic`` the supply steps from 0 V through the device capacitances, and
the OTA's bias gate started at 2.67 V with a 1.7 V supply. The ota_unity and
start-up benches hold their ``.ic`` nodes through the operating point and
release them at t = 0.

6.2 THD floor read too low
--------------------------

The first floor deck, a linear RC ladder in place of the filter, read
-151.9 dB at ss_1v70_m40c. Without the 26 MHz clock its time points fell on
an exact 10 ns grid, and the interpolation error landed near the 11th and
13th harmonics, outside the 2nd to 9th that the measure sums. The deck keeps
the thd bench's clock, whose edges set the time points as they do there.

6.3 One case's margin printed for another
-----------------------------------------

The stability bench measured every case's crossover and phase under shared
names inside one loop. A failed ``meas`` keeps the value of the last case
that succeeded, so a missing crossover could print another case's margin, and
a failed phase lookup a margin of 180 deg. Each case now has its own names. A
scratch copy with the sweep cut at 145 MHz, so that one case's crossover is
missing, made ngspice report an invalid vector, and signoff voided the run.

6.4 Current test of the wrong sign
----------------------------------

The differential current test of the stability bench took the returned
current with the wrong sign, so the double injection combined two wrong
ratios and printed 73.9 deg where the loop had 54.7 deg. A loop of known
gain, put through the same formulas, shows the corrected form
(``returned = i(vbreak_n) - i(vbreak_p)``, ``ti = returned/(1 - returned)``)
equal to its gain; the old form was off by up to 76 dB. The figures of runs
C1 to C5 and X2 for stability_differential came from the old form.

6.5 Common-mode margin read a turn high
---------------------------------------

The first stability run with the timer's integrate phase printed 439.9 deg of
common-mode margin for it at tt (run K1). In integrate the virtual grounds'
common mode is held by the timer's resistors at low frequency, so the loop
starts half a turn away from the other cases, and the continuous phase had
turned 360 deg more by the crossover (259.8 deg where the precharge case
reads -101.4 deg, run V1). Every margin is now taken into -180 to 180 deg,
which gives 79.9 deg for that case.

6.6 Integrate phase without a margin figure
-------------------------------------------

The stability bench held integrate low, so the timer's integrate phase
(damping RC open, plates on the OTA outputs, comparator on the plates) had no
margin figure. In integrate the arrays leave the OTA without DC feedback. A
1 MH inductor from each output to its own side's virtual ground, in the bench
only, sets the operating point at the crossing's balance, and with the
code-0 array it resonates near 70 Hz, below the sweep's 1 kHz start. The
integrate cases at codes 0 and 31 are now in the bench's worst case.

6.7 Fault patches stale after a resize
--------------------------------------

Run C13, the whole CI on a fresh clone, ended in SIGNOFF FAIL for costif with
every spec row met: the patches of the faults filter_segment_length and
branch_mode_bit no longer applied. They had been made against the filter's
instance lines before the branch switches grew (design note 4.9), which
changed the finger width on those lines. Both patches were made again from
the landed filter.spice, and a faults-only run caught both, the mode ratio
at -8.1 to -8.5 % and the cut-off at 1.73 to 1.76 MHz (run F5).


7. Model
========

7.1 Bits of the timer's array do not add
----------------------------------------

The first model took each bit of the timer's array as its own code less
code 0 and added them. At tt its crossings were up to 0.19 period late, and
at ff_1v90_105c up to 1.2 periods late at codes 22 and 23, so at tt it ended
one code below the transistors (code 11 against 12). Driving code 6 alone
gives 60 fF less than bits 1 and 2 measured apart. Each bit's unit node sits
on the virtual ground when the bit is in and on the output plate when it is
out, so the coupling between two bits' unit wiring (30 fF at most in the
extraction) counts only while one of the two is in. The timer bench now also
measures each pair of bits, the model subtracts twice each pair's coupling
when both bits are in, and its crossings lie within 0.1 period of the
transistors' at every trial of the three corners (model bench, runs M1).

7.2 Block decks run at 1.8 V at every corner
--------------------------------------------

The model bench composes block decks with the corner's header, and the
comparator and array decks kept their own ``.param vdd = 1.8``, which came
after the header's and replaced it. At ss_1v70_m40c the divider's Vr read
0.576 V instead of 0.543 V. The composer now drops a deck's own supply
parameter, as signoff does for its decks. The final codes were the same
before and after, because the crossing does not depend on Vr.

7.3 Comparator slips too small to plant
---------------------------------------

The planted fault that moves a figure of the model was first sought in the
comparator, whose delay and offset the model reads. On scratch copies at tt
(comparator bench), cross-coupled loads as large as the diodes raised the
delay by 4 ns, a third-stage tail 10 um long by 12 ns, the pair's well on vdd
changed nothing, and one poly load of 54 um against 45 um gave an offset of
-8.2 mV. Each moves the crossing by less than one code, so no transistor row
would see it. A diode load of 21 um against 12 um pushed the offset beyond
the bench's 10 mV sweep, which voids the model's block run. The fault
is a bank slip instead (four fixed units deleted where two were meant), which
moves the model's cut-off from 1.9998 to 2.2097 MHz at tt while the model's
code and the transistors' stay at 12 (code difference 0), and which the
calibration_code row catches at -4 LSB.

7.4 Bank slip gone with the bank
--------------------------------

The planted fault of note 7.3 deleted units from circuits/bank.spice, which
went away when the filter's banks became bank_pair, and a slip in bank_pair's
schematic will be invisible once its extraction is simulated. The fault is now
a slip in filter.spice, a schematic that the model measures through the
filter's response at codes 0 and 31: the four 11.2 kohm resistors between INT2
and the outer integrators typed with 43.26 um segments instead of 33.26 um
(14.4 kohm). At the final codes the cut-off falls to 1.76, 1.76 and 1.79 MHz
at tt, ss_1v70_m40c and ff_1v90_105c, which the cutoff row catches at every
corner, and the model's cut-off moves with it (2.0099 to 1.7615 MHz at tt)
while the model's code and the transistors' stay equal (run F4).
