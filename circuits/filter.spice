* ============================================================================
* filter.spice  Third-order Chebyshev active-RC leapfrog low-pass
* ============================================================================

.subckt filter inp inn outp outn vcm ib1 ib2 ib3 code0 code1 code2 code3 code4 bw0 bw1 vdd vss

* ----------------------------------------------------------------------------
* Integrators
* ----------------------------------------------------------------------------
* Each side's array runs from a virtual ground to the opposite output, so
* resistors from node a into inp and from node b into inn add +(a - b) to
* that integrator's differential output.

* INT1, lossy, V1 = out1p - out1n
xota1       inp1    inn1    out1p   out1n   vcm    ib1    vdd    vdd    vss  ota
xbanks1     inp1    inn1    out1n   out1p   code0  code1  code2  code3  code4  vdd  vss  bank_pair

* INT2, lossless, V2 = 0.56 of the ladder's inductor current times Ra
xota2       inp2    inn2    out2p   out2n   vcm    ib2    vdd    vdd    vss  ota
xbanks2     inp2    inn2    out2n   out2p   code0  code1  code2  code3  code4  vdd  vss  bank_pair

* INT3, lossy, V3 = outp - outn
xota3       inp3    inn3    outp    outn    vcm    ib3    vdd    vdd    vss  ota
xbanks3     inp3    inn3    outn    outp    code0  code1  code2  code3  code4  vdd  vss  bank_pair

* ----------------------------------------------------------------------------
* Bandwidth select
* ----------------------------------------------------------------------------
xmode       bw0  bw1  en1  en2  en4  vdd  vss  mode_select

* ----------------------------------------------------------------------------
* Resistors
* ----------------------------------------------------------------------------
* Values are those of the 2 MHz mode. One res_high_po segment is 299.5 ohm of
* head plus 325.3 ohm/um of body over l + 0.247 um at tt, and the 10.0 kohm
* segment is the timer's unit too. Switch fingers scale as 1/R. The loss
* resistors and both resistors into INT2 carry each integrator's gain
* compensation to its opposite output, sized for G / wt and centred over the
* corners after calibration (design notes, mode ratio).

* input, +Vin
xinputp     inp    inp1          en1  en2  en4  vss  mode_resistor   l=29.26  wf=11.27                      $ 9.9 kohm, 10.0 with the source
xinputn     inn    inn1          en1  en2  en4  vss  mode_resistor   l=29.26  wf=11.27

* INT1 loss, -V1
xloss1p     out1n  inp1   out1p  en1  en2  en4  vss  mode_resistor2  l=29.57  wf=5.58   cs=11.00  cc=9.96   $ Ra = 20.0 kohm, g1/wp with 7.42 pF
xloss1n     out1p  inn1   out1n  en1  en2  en4  vss  mode_resistor2  l=29.57  wf=5.58   cs=11.00  cc=9.96

* INT2 into INT1, -V2
xback1p     out2n  inp1          en1  en2  en4  vss  mode_resistor   l=33.26  wf=9.97                       $ 11.2 kohm, 0.56 Ra
xback1n     out2p  inn1          en1  en2  en4  vss  mode_resistor   l=33.26  wf=9.97

* INT1 into INT2, +V1
xfore2p     out1p  inp2   out2p  en1  en2  en4  vss  mode_resistor2  l=36.49  wf=4.56   cs=4.35   cc=3.94   $ 24.5 kohm, g2/g1 Ra/0.56
xfore2n     out1n  inn2   out2n  en1  en2  en4  vss  mode_resistor2  l=36.49  wf=4.56   cs=4.35   cc=3.94

* INT3 into INT2, -V3
xback2p     outn   inp2   out2p  en1  en2  en4  vss  mode_resistor2  l=36.49  wf=4.56   cs=4.35   cc=3.94   $ 24.5 kohm
xback2n     outp   inn2   out2n  en1  en2  en4  vss  mode_resistor2  l=36.49  wf=4.56   cs=4.35   cc=3.94

* INT2 into INT3, +V2
xfore3p     out2p  inp3          en1  en2  en4  vss  mode_resistor   l=33.26  wf=9.97                       $ 11.2 kohm
xfore3n     out2n  inn3          en1  en2  en4  vss  mode_resistor   l=33.26  wf=9.97

* INT3 loss, -V3
xloss3p     outn   inp3   outp   en1  en2  en4  vss  mode_resistor2  l=29.57  wf=5.58   cs=8.31   cc=7.53   $ Ra = 20.0 kohm
xloss3n     outp   inn3   outn   en1  en2  en4  vss  mode_resistor2  l=29.57  wf=5.58   cs=8.31   cc=7.53

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------
* Estimates of the routes outside the bank pairs, whose own wiring comes from
* their layout: each virtual ground from its pair's pin to the OTA input and
* the resistor ends, each output to the next pair, the resistors and the
* next OTA's resistors.
cwireinp1   inp1    vss    15f
cwireinn1   inn1    vss    15f
cwireinp2   inp2    vss    15f
cwireinn2   inn2    vss    15f
cwireinp3   inp3    vss    15f
cwireinn3   inn3    vss    15f
cwireout1p  out1p   vss    30f
cwireout1n  out1n   vss    30f
cwireout2p  out2p   vss    30f
cwireout2n  out2n   vss    30f
cwireoutp   outp    vss    40f
cwireoutn   outn    vss    40f

.ends filter
