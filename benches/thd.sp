Costif distortion bench
* ============================================================================
* thd.sp  Calibration, then a 1.0 Vppd 200 kHz tone
* ============================================================================

.param vdd       = 1.8
.param period    = 38.4615n
.param tone      = 200k
.param amplitude = 0.25
.param tone_on   = 26u

.include ../circuits/costif.spice
.include calibration_logic.spice

* ----------------------------------------------------------------------------
* Supply and bias
* ----------------------------------------------------------------------------
vdd     vdd     0       {vdd}
ibias   vdd     ibias   10u

* ----------------------------------------------------------------------------
* Driving stage: differential tone about vcm, 100 ohm per side
* ----------------------------------------------------------------------------
vsignal_p  signal_p  0  sin(0  {amplitude} {tone} {tone_on})
vsignal_n  signal_n  0  sin(0 {-amplitude} {tone} {tone_on})
edrive_p   drive_p  signal_p  vcm 0  1
edrive_n   drive_n  signal_n  vcm 0  1
rsource_p  drive_p  inp   100
rsource_n  drive_n  inn   100

* ----------------------------------------------------------------------------
* Costif and its ADC load
* ----------------------------------------------------------------------------
* 2 MHz mode
vbw0     bw0   0  0
vbw1     bw1   0  0

xcostif  inp inn outp outn vcm ibias
+        filter_code0 filter_code1 filter_code2 filter_code3 filter_code4
+        code0 code1 code2 code3 code4 bw0 bw1
+        timer_en discharge precharge integrate cross vdd 0  costif

cload_p  outp  0     2p
cload_n  outn  0     2p
rload    outp  outn  20k

* ----------------------------------------------------------------------------
* Test system: clock, reset, start and the logic
* ----------------------------------------------------------------------------
vclock  clock_source   0  pulse(0 {vdd} 10n 0.5n 0.5n {period/2-0.5n} {period})
vreset  reset_source   0  pwl(0 0 40n 0 40.5n {vdd})
vstart  start_source   0  pwl(0 0 100n 0 100.5n {vdd} 180n {vdd} 180.5n 0)
rclock  clock_source   clk    100
rreset  reset_source   rst_n  100
rstart  start_source   start  100
cclock  clk    0  10f
creset  rst_n  0  10f
cstart  start  0  10f

* ngspice lowers the case of the whole model line, so the image is named
* relative to the run folder, where the control block copies it
.model calibration d_cosim simulation="ivlng" sim_args=["costif_cal_cosim.vvp"]

xlogic  clk rst_n start cross done integrate precharge discharge timer_en
+       code0 code1 code2 code3 code4
+       filter_code0 filter_code1 filter_code2 filter_code3 filter_code4 vdd 0  calibration_logic

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------
* One tone period settles the filter after calibration. Only the four
* periods from 31 us are kept, at 10 ns or finer, for the coherent FFT.
.control
shell cp $ROOT/build/costif_cal_cosim.vvp costif_cal_cosim.vvp
set wr_singlescale
set wr_vecnames
save outp outn done
tran 10n 51.2u 31u 10n
let out = v(outp) - v(outn)
wrdata thd_tran.txt out done
.endc

.end
