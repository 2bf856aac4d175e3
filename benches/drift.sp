Costif cut-off drift bench
* ============================================================================
* drift.sp  Cut-off over temperature at the calibrated code
* ============================================================================

.include ../circuits/filter.spice

* The code found by calibration at typical; measure/drift.py sets it
.param code = 16

* ----------------------------------------------------------------------------
* Supply, bias and common mode
* ----------------------------------------------------------------------------
vdd     vdd     0       {vdd}
ibias   vdd     ibias   10u
vtimer  timer_en  0     0

xbias   ibias timer_en ib_f1 ib_f2 ib_f3 ib_ota ib_cmp vcm vdd 0  bias

* Timer bias loads
vload_ota  ib_ota  0  0.6
vload_cmp  ib_cmp  0  0.6

* ----------------------------------------------------------------------------
* Filter at the code, 2 MHz mode, driven from vcm, ADC load
* ----------------------------------------------------------------------------
vsignal_p  signal_p  0  dc 0 ac  0.5
vsignal_n  signal_n  0  dc 0 ac -0.5
edrive_p   drive_p  signal_p  vcm 0  1
edrive_n   drive_n  signal_n  vcm 0  1
rsource_p  drive_p  inp   100
rsource_n  drive_n  inn   100

vfilter_code0  filter_code0_source  0  {vdd*(code - 2*floor(code/2))}
vfilter_code1  filter_code1_source  0  {vdd*(floor(code/2) - 2*floor(code/4))}
vfilter_code2  filter_code2_source  0  {vdd*(floor(code/4) - 2*floor(code/8))}
vfilter_code3  filter_code3_source  0  {vdd*(floor(code/8) - 2*floor(code/16))}
vfilter_code4  filter_code4_source  0  {vdd*floor(code/16)}
rfilter_code0  filter_code0_source  filter_code0  100
rfilter_code1  filter_code1_source  filter_code1  100
rfilter_code2  filter_code2_source  filter_code2  100
rfilter_code3  filter_code3_source  filter_code3  100
rfilter_code4  filter_code4_source  filter_code4  100

vbw0  bw0_source  0  0
vbw1  bw1_source  0  0
rbw0  bw0_source  bw0  100
rbw1  bw1_source  bw1  100

xfilter  inp inn outp outn vcm ib_f1 ib_f2 ib_f3
+        filter_code0 filter_code1 filter_code2 filter_code3 filter_code4 bw0 bw1 vdd 0  filter

cload_p  outp  0     2p
cload_n  outn  0     2p
rload    outp  outn  20k

* ----------------------------------------------------------------------------
* Analyses
* ----------------------------------------------------------------------------
* The corner's process and supply at three temperatures. The measurement
* script reads each cut-off from the tables.
.control
set wr_singlescale
set wr_vecnames
foreach temperature -40 27 105
  option temp = $temperature
  ac dec 40 10k 20meg
  let gain_db = db(v(outp) - v(outn))
  wrdata ac_temp{$temperature} gain_db
end
.endc

.end
