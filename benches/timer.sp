Timer bench, first calibration cycle from enable, then its own R and C, code 12
* ============================================================================
* timer.sp  Timer crossing against its own R C at code 12
* ============================================================================

.include ../circuits/ota.spice
.include ../circuits/comparator.spice
.include ../circuits/bias.spice
.include ../circuits/timer_control.spice
.include ../circuits/timer_core.spice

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
venablehold enablehold       enablesource     0
renable     enablehold       en               100
rdischarge  dischargesource  discharge        100
rprecharge  prechargesource  precharge        100
vintegratehold integratehold integratesource  0
rintegrate  integratehold     integrate        100

* ----------------------------------------------------------------------------
* Code 12
* ----------------------------------------------------------------------------
vhigh       highsource       0                {vdd}
rhigh       highsource       high             100
rlow        low              0                100

* ----------------------------------------------------------------------------
* Timer, built as in timer.spice, with its loop opened for the R C step
* ----------------------------------------------------------------------------
* Through the transient the links are 1 mohm and the probes 1 Tohm. After it the
* control block swaps them: the OTA's inputs go to vcm, its outputs leave the
* core, vgp and vgn are forced and outp and outn are held, all on the same
* sample, so R and C are those that made this crossing.
xcontrol    en  discharge  precharge  integrate  decision  ib_ota
+           on  off  short  charge  charge_bar  connect  connect_bar  unity  rest
+           cross  damping  vdd  0  timer_control
xcore       vcm  off  short  charge  charge_bar  connect  connect_bar  unity  rest  damping
+           low  low  high  high  low  vgp  vgn  outp  outn  platep  platen
+           taphigh  taplow  vdd  0  timer_core
xota        amplifierp  amplifiern  driverp  drivern  vcm  ib_ota  on  vdd  0  ota
xcomparator platen  platep  decision  ib_cmp  on  vdd  0  comparator

* Links
rlinkinp    vgp         amplifierp   1m
rlinkinn    vgn         amplifiern   1m
rlinkoutp   driverp     outp         1m
rlinkoutn   drivern     outn         1m
rparkp      amplifierp  vcm          1e12
rparkn      amplifiern  vcm          1e12

* Probes
vforcep     forcep      0            0.6
vforcen     forcen      0            0.6
vholdp      holdp       0            0.6
vholdn      holdn       0            0.6
rforcep     forcep      vgp          1e12
rforcen     forcen      vgn          1e12
rholdp      holdp       outp         1e12
rholdn      holdn       outn         1e12

* Wire loads as in timer.spice
cwirevgp    vgp         0            15f
cwirevgn    vgn         0            15f
cwireoutp   outp        0            15f
cwireoutn   outn        0            15f
cwireplatep platep      0            10f
cwireplaten platen      0            10f
cwireon     on          0            5f
cwireoff    off         0            5f
cwiredecide decision    0            5f
ccross      cross       0            10f

.control
set num_threads=1
save v(vdd) v(integrate) v(cross) i(vsupply) v(platen) v(platep) v(taphigh) v(taplow) v(decision)
+    v(vcm) v(vgp) v(vgn) v(outp) v(outn)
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
let plates = v(platen) - v(platep)
let taps   = v(taphigh) - v(taplow)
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
let unity_diff = v(outp) - v(outn)
let unity_out  = 0
meas tran unity_out find unity_diff at=$&unity_at
let unity_out_mv = unity_out*1e3
print unity_out_mv
if start > 0
  let kick_end = start + 3*period
  let kick_plus  = abs(v(vgp) - v(vcm))
  let kick_minus = abs(v(vgn) - v(vcm))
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
* Comparator input when its decision rises in the first cycle, its offset
* plus the ramp's travel through the comparator's delay
if start > 0 and crossing > start
  let decided = -1
  let arm = start + period
  meas tran decided when v(decision)=half rise=1 from=$&arm
  if decided > start
    let inputs = v(platen) - v(platep)
    let cmp_input = 0
    meas tran cmp_input find inputs at=$&decided
    let cmp_input_mv = cmp_input*1e3
    print cmp_input_mv
  end
end

* ----------------------------------------------------------------------------
* The same sample's R and C
* ----------------------------------------------------------------------------
* Held in integrate with the OTA out of the loop. R is the resistance seen from
* each virtual ground into its string, tap and join switch included; C is the
* array's charge into the output pin per volt at the virtual ground, at 100 kHz.
* Results cross plots as shell variables
let travel = -1
if start > 0 and crossing > start
  let travel = crossing - start
end
let ground = half*2/3
let high   = ground + 0.01
let low    = ground - 0.01
let supply = half*2
set travel = $&travel
set ground = $&ground
set high   = $&high
set low    = $&low
set supply = $&supply

alter rlinkinp  = 1e12
alter rlinkinn  = 1e12
alter rlinkoutp = 1e12
alter rlinkoutn = 1e12
alter rparkp    = 1m
alter rparkn    = 1m
alter rforcep   = 1m
alter rforcen   = 1m
alter rholdp    = 1m
alter rholdn    = 1m
alter venablehold    dc = $supply
alter vintegratehold dc = $supply
alter vholdp  dc = $ground
alter vholdn  dc = $ground

save vforcep#branch vforcen#branch vholdp#branch vholdn#branch
alter vforcep dc = $high
alter vforcen dc = $low
op
let current = vforcep#branch
set plus_high = $&current
let current = vforcen#branch
set minus_low = $&current
alter vforcep dc = $low
alter vforcen dc = $high
op
let r_plus  = 0.02/abs(vforcep#branch - $plus_high)
let r_minus = 0.02/abs(vforcen#branch - $minus_low)
set r_plus  = $&r_plus
set r_minus = $&r_minus

alter vforcep dc = $ground
alter vforcen dc = $ground
alter vforcep ac = 1
ac lin 1 100k 100k
let c_plus = abs(imag(vholdn#branch))/(2*pi*100k)
set c_plus = $&c_plus
alter vforcep ac = 0
alter vforcen ac = 1
ac lin 1 100k 100k
let c_minus = abs(imag(vholdp#branch))/(2*pi*100k)

let r_kohm = ($r_plus + $r_minus)/2e3
let c_pf   = ($c_plus + c_minus)/2e-12
print r_kohm c_pf
if $travel > 0
  let cross_over_rc = $travel/(($r_plus*$c_plus + $r_minus*c_minus)/2)
  print cross_over_rc
end
.endc

.end
