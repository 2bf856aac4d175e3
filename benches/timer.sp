Timer core bench, first calibration cycle from enable at code 12
* ============================================================================
* timer.sp  Timer start-up, crossing, precharge and supply at code 12
* ============================================================================

.include ../circuits/ota.spice
.include ../circuits/comparator.spice
.include ../circuits/bias.spice
.include ../circuits/timer_control.spice
.include ../circuits/timer_core.spice
.include ../circuits/timer.spice

.param vdd    = 1.8
.param period = 38.4615n
.param lead   = {4*period}
.param cycle  = {128*period}

* ----------------------------------------------------------------------------
* Supplies and bias
* ----------------------------------------------------------------------------
* The timer has its own supply source, so supply_ma excludes the bias cell
vsupply     vdd              0                {vdd}
vbiassupply biasvdd          0                {vdd}
ireference  biasvdd          ibias            10u
xbias       ibias  en  loadf1  loadf2  loadf3  ib_ota  ib_cmp  vcm  biasvdd  0  bias

* Filter OTA bias outputs, parked on the bias supply
rloadf1     biasvdd          loadf1           10k
rloadf2     biasvdd          loadf2           10k
rloadf3     biasvdd          loadf3           10k

* ----------------------------------------------------------------------------
* Enable and phases of two 128-period cycles
* ----------------------------------------------------------------------------
* The timer starts powered down. Enable rises with the first discharge, as
* the calibration logic drives it, so the first cycle carries the start-up.
* Discharge periods 0 to 7, precharge 8 to 15, integrate 16 to 125
venable     enablesource     0                pwl(0 0 {lead} 0 {lead+1n} {vdd})
vdischarge  dischargesource  0                pulse(0 {vdd} {lead}            1n 1n {8*period-1n}   {cycle})
vprecharge  prechargesource  0                pulse(0 {vdd} {lead+8*period}   1n 1n {8*period-1n}   {cycle})
vintegrate  integratesource  0                pulse(0 {vdd} {lead+16*period}  1n 1n {110*period-1n} {cycle})
renable     enablesource     en               100
rdischarge  dischargesource  discharge        100
rprecharge  prechargesource  precharge        100
rintegrate  integratesource  integrate        100

* ----------------------------------------------------------------------------
* Code 12
* ----------------------------------------------------------------------------
vhigh       highsource       0                {vdd}
rhigh       highsource       high             100
rlow        low              0                100

* ----------------------------------------------------------------------------
* Timer core and its load
* ----------------------------------------------------------------------------
xtimer      vcm  ib_ota  ib_cmp  en  discharge  precharge  integrate
+           low  low  high  high  low  cross  vdd  0  timer
ccross      cross            0                10f

.control
set num_threads=1
save v(vdd) v(integrate) v(cross) i(vsupply) v(xtimer.platen) v(xtimer.platep) v(xtimer.taphigh) v(xtimer.taplow)
+    v(vcm) v(xtimer.vgp) v(xtimer.vgn) v(xtimer.outp) v(xtimer.outn)
tran 0.5n 9.77u 0 1n

let half       = v(vdd)[0]/2
let period     = 38.4615n
let lead       = 4*period
let precharged = lead + 15.9*period

* Integrate starts at the pin, first and second cycle
let start = -1
let start_settled = -1
meas tran start when v(integrate)=half rise=1
meas tran start_settled when v(integrate)=half rise=2

* First cycle: crossing, and how long cross stays low after integrate rises
let crossing = -1
let high_at_start = -1
if start > 0
  let arm = start + period
  meas tran crossing when v(cross)=half rise=1 from=$&arm
  meas tran high_at_start max v(cross) from=$&start to=$&arm
end
if start > 0 and crossing > start
  let cross_periods = (crossing - start)/period
  print cross_periods
  if high_at_start < half
    let cmp_low_ns = (crossing - start)*1e9
  else
    let cmp_low_ns = 0
  end
  print cmp_low_ns
end

* Second cycle, for the settled crossing
let crossing_settled = -1
if start_settled > 0
  let arm_settled = start_settled + period
  meas tran crossing_settled when v(cross)=half rise=1 from=$&arm_settled
end
if start_settled > 0 and crossing_settled > start_settled
  let settled_periods = (crossing_settled - start_settled)/period
  print settled_periods
end

* Cross while integrate is low, before the first cycle's integrate
if start > 0
  meas tran idle_cross_v max v(cross) from=0 to=$&start
  print idle_cross_v
end

* First precharge: output plates at period 15.9 against -Vr from the taps
let plates = v(xtimer.platen) - v(xtimer.platep)
let taps   = v(xtimer.taphigh) - v(xtimer.taplow)
let plate_difference = 0
let reference = 0
meas tran plate_difference find plates at=$&precharged
meas tran reference find taps at=$&precharged
if reference > 0
  let precharge_error_pct = 100*(plate_difference + reference)/reference
  print precharge_error_pct
end

* Unity gain at period 15, and the virtual grounds' kick after integrate rises
let unity_at   = lead + 15*period
let unity_diff = v(xtimer.outp) - v(xtimer.outn)
let unity_out  = 0
meas tran unity_out find unity_diff at=$&unity_at
let unity_out_mv = unity_out*1e3
print unity_out_mv
if start > 0
  let kick_end = start + 3*period
  let kick_plus  = abs(v(xtimer.vgp) - v(vcm))
  let kick_minus = abs(v(xtimer.vgn) - v(vcm))
  meas tran kick_plus_max  max kick_plus  from=$&start to=$&kick_end
  meas tran kick_minus_max max kick_minus from=$&start to=$&kick_end
  let kick_mv = 1e3*max(kick_plus_max, kick_minus_max)
  print kick_mv
end

* Timer supply during the first integrate
if start > 0
  let stop = start + 100*period
  meas tran supply_avg avg i(vsupply) from=$&start to=$&stop
  let supply_ma = -supply_avg*1e3
  print supply_ma
end
.endc

.end
