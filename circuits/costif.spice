* ============================================================================
* costif.spice  Costif analog top: filter, timer core and bias
* ============================================================================

.include filter.spice
.include timer.spice

.subckt costif inp inn outp outn vcm ibias fcode0 fcode1 fcode2 fcode3 fcode4
+              code0 code1 code2 code3 code4 bw0 bw1
+              timer_en discharge precharge integrate cross vdd vss

* ----------------------------------------------------------------------------
* Bias and common mode
* ----------------------------------------------------------------------------
xbias   ibias timer_en ib_f1 ib_f2 ib_f3 ib_ota ib_cmp vcm vdd vss  bias

* ----------------------------------------------------------------------------
* Signal path
* ----------------------------------------------------------------------------
* The filter holds the code found at done, the timer takes every trial code
xfilter inp inn outp outn vcm ib_f1 ib_f2 ib_f3
+       fcode0 fcode1 fcode2 fcode3 fcode4 bw0 bw1 vdd vss  filter

* ----------------------------------------------------------------------------
* Calibration timer
* ----------------------------------------------------------------------------
xtimer  vcm ib_ota ib_cmp timer_en discharge precharge integrate
+       code0 code1 code2 code3 code4 cross vdd vss  timer

* Bias wiring between the blocks, wire-load estimates
cwire_f1   ib_f1   vss  30f
cwire_f2   ib_f2   vss  30f
cwire_f3   ib_f3   vss  30f
cwire_ota  ib_ota  vss  50f
cwire_cmp  ib_cmp  vss  50f

.ends costif
