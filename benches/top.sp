Costif whole-IP bench
* ============================================================================
* top.sp  Whole IP: calibration, then a 2.00 MHz tone
* ============================================================================

.param vdd       = 1.8
.param period    = 38.4615n
.param tone      = 2.00meg
.param amplitude = 0.1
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
* Two microseconds settle the tone; the gain is read over the four periods
* after that.
.control
shell cp $ROOT/build/costif_cal_cosim.vvp costif_cal_cosim.vvp
save outp outn done filter_code0 filter_code1 filter_code2 filter_code3 filter_code4
+    signal_p signal_n
tran 5n 30u
let out    = v(outp) - v(outn)
let signal = v(signal_p) - v(signal_n)
meas tran done_time when v(done)=0.9 rise=1
meas tran out_pp    pp out    from=28u to=30u
meas tran in_pp     pp signal from=28u to=30u
let supply = @vdd[dc]
* The final code is the one that the filter holds
let final_code = floor((v(filter_code0)[length(v(filter_code0))-1]
+                + 2 * v(filter_code1)[length(v(filter_code1))-1]
+                + 4 * v(filter_code2)[length(v(filter_code2))-1]
+                + 8 * v(filter_code3)[length(v(filter_code3))-1]
+                + 16 * v(filter_code4)[length(v(filter_code4))-1]) / supply + 0.5)
if done_time lt 26u
  let gain_fc_db = db(out_pp / in_pp)
  print final_code
  print gain_fc_db
end
.endc

.end
