* ============================================================================
* calibration_logic.spice  Calibration logic in Icarus, with its bridges
* ============================================================================
* The deck defines the model `calibration`, a d_cosim of the logic's image.

.subckt calibration_logic clk rst_n start cross done integrate precharge discharge
+                         timer_en code0 code1 code2 code3 code4
+                         filter_code0 filter_code1 filter_code2 filter_code3 filter_code4
+                         vdd vss

.model to_logic  adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=50p fall_delay=50p)
.model to_analog dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2}
+                           input_load=1f t_rise=0.3n t_fall=0.3n)

* ----------------------------------------------------------------------------
* Inputs, target 78
* ----------------------------------------------------------------------------
atarget [vss vdd vss vss vdd vdd vdd vss]
+       [d_target7 d_target6 d_target5 d_target4 d_target3 d_target2 d_target1 d_target0] to_logic
ainputs [cross start rst_n clk] [d_cross d_start d_rst_n d_clk] to_logic

* ----------------------------------------------------------------------------
* Logic
* ----------------------------------------------------------------------------
* Vector bits are listed from the most significant
alogic  [d_target7 d_target6 d_target5 d_target4 d_target3 d_target2 d_target1 d_target0
+        d_cross d_start d_rst_n d_clk]
+       [d_filter_code4 d_filter_code3 d_filter_code2 d_filter_code1 d_filter_code0
+        d_done d_integrate d_precharge d_discharge d_timer_en
+        d_code4 d_code3 d_code2 d_code1 d_code0] calibration

* ----------------------------------------------------------------------------
* Output drivers, about 1 kohm like a small standard cell
* ----------------------------------------------------------------------------
aoutputs [d_filter_code4 d_filter_code3 d_filter_code2 d_filter_code1 d_filter_code0
+         d_done d_integrate d_precharge d_discharge d_timer_en
+         d_code4 d_code3 d_code2 d_code1 d_code0]
+        [filter_code4_drive filter_code3_drive filter_code2_drive filter_code1_drive
+         filter_code0_drive
+         done_drive integrate_drive precharge_drive discharge_drive timer_en_drive
+         code4_drive code3_drive code2_drive code1_drive code0_drive] to_analog
rdone      done_drive       done       1k
rintegrate integrate_drive  integrate  1k
rprecharge precharge_drive  precharge  1k
rdischarge discharge_drive  discharge  1k
rtimer_en  timer_en_drive   timer_en   1k
rcode4     code4_drive      code4      1k
rcode3     code3_drive      code3      1k
rcode2     code2_drive      code2      1k
rcode1     code1_drive      code1      1k
rcode0     code0_drive      code0      1k
rfilter_code4  filter_code4_drive  filter_code4  1k
rfilter_code3  filter_code3_drive  filter_code3  1k
rfilter_code2  filter_code2_drive  filter_code2  1k
rfilter_code1  filter_code1_drive  filter_code1  1k
rfilter_code0  filter_code0_drive  filter_code0  1k

* Wire-load estimates
cdone      done       vss  5f
cintegrate integrate  vss  20f
cprecharge precharge  vss  20f
cdischarge discharge  vss  20f
ctimer_en  timer_en   vss  20f
ccode4     code4      vss  50f
ccode3     code3      vss  50f
ccode2     code2      vss  50f
ccode1     code1      vss  50f
ccode0     code0      vss  50f
* The filter code runs to the three banks as far as the timer code runs to
* the arrays, hence the same estimate
cfilter_code4  filter_code4  vss  50f
cfilter_code3  filter_code3  vss  50f
cfilter_code2  filter_code2  vss  50f
cfilter_code1  filter_code1  vss  50f
cfilter_code0  filter_code0  vss  50f

.ends calibration_logic
