Costif calibration bench, timer and logic
* ============================================================================
* cal_timer.sp  Timer calibration with the logic co-simulated
* ============================================================================

.param period = 38.4615n

.include ../circuits/timer.spice
.include calibration_logic.spice

* ----------------------------------------------------------------------------
* Supply, bias and common mode
* ----------------------------------------------------------------------------
vdd     vdd     0       {vdd}
ibias   vdd     ibias   10u

xbias   ibias timer_en ib_f1 ib_f2 ib_f3 ib_ota ib_cmp vcm vdd 0  bias

* Filter OTA bias loads
vload_f1  ib_f1  0  0.6
vload_f2  ib_f2  0  0.6
vload_f3  ib_f3  0  0.6

* ----------------------------------------------------------------------------
* Timer core, driven by the logic
* ----------------------------------------------------------------------------
xtimer  vcm ib_ota ib_cmp timer_en discharge precharge integrate
+       code0 code1 code2 code3 code4 cross vdd 0  timer

* ----------------------------------------------------------------------------
* Calibration logic in Icarus
* ----------------------------------------------------------------------------
* Clock, reset and start come from the test system through 100 ohm with
* real edges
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
* Five cycles from the start pulse, and a few periods for the last decision
.control
shell cp $ROOT/build/costif_cal_cosim.vvp costif_cal_cosim.vvp
set wr_singlescale
set wr_vecnames
save clk start integrate cross done code0 code1 code2 code3 code4
tran 5n 25.5u
wrdata cal_tran.txt clk start integrate cross done code0 code1 code2 code3 code4
.endc

.end
