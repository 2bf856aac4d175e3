Comparator bench on the timer ramp
* ============================================================================
* comparator.sp  Comparator delay, offset and supply current
* ============================================================================

.include ../circuits/comparator.spice

.param vdd   = 1.8
.param vcm   = {vdd/3}
.param swing = {vdd/3}

* ----------------------------------------------------------------------------
* Supply, bias and enable
* ----------------------------------------------------------------------------
* The bias cell stops its 10 uA sink with the enable, so the source does too
vsupply     vdd       0         {vdd}
ireference  ib        0         pwl(0 10u 7.65u 10u 7.651u 0)
venable     enable    0         pwl(0 0 50n 0 51n {vdd} 7.65u {vdd} 7.651u 0)
renable     enable    en        100

* ----------------------------------------------------------------------------
* Differential input
* ----------------------------------------------------------------------------
* Slow triangle of +-10 mV for the offset, then the timer's ramp: from
* -vdd/3 at 4.5 us through zero at exactly 7.5 us.
vplus       plus      0         pwl(0 {vcm-5m} 0.3u {vcm-5m} 2.3u {vcm+5m} 4.3u {vcm-5m}
+                                   4.4u {vcm-swing/2} 4.5u {vcm-swing/2} 8.6u {vcm+swing*1.1/6})
vminus      minus     0         pwl(0 {vcm+5m} 0.3u {vcm+5m} 2.3u {vcm-5m} 4.3u {vcm+5m}
+                                   4.4u {vcm+swing/2} 4.5u {vcm+swing/2} 8.6u {vcm-swing*1.1/6})
rplus       plus      inp       100
rminus      minus     inn       100

* ----------------------------------------------------------------------------
* Comparator and its load
* ----------------------------------------------------------------------------
xcomparator inp       inn       out       ib        en        vdd       0         comparator
cload       out       0         10f

.control
set num_threads=1
save v(out) v(vdd) i(vsupply)
tran 0.2n 8.6u 0 1n

let half = v(vdd)[0]/2

* Offset from the mean of the rising and falling trip points
let trip_rise = -1
let trip_fall = -1
meas tran trip_rise when v(out)=half rise=1 from=0.3u to=2.3u
meas tran trip_fall when v(out)=half fall=1 from=2.3u to=4.3u
if trip_rise > 0 and trip_fall > 0
  let rise_mv = -10 + (trip_rise - 0.3u)*1e7
  let fall_mv = 10 - (trip_fall - 2.3u)*1e7
  let offset_mv = (rise_mv + fall_mv)/2
  print offset_mv
end

* Delay from the ideal crossing at 7.5 us
let cross_time = -1
meas tran cross_time when v(out)=half rise=1 from=4.6u to=7.65u
if cross_time > 0
  let delay_ns = (cross_time - 7.5u)*1e9
  print delay_ns
end

* Supply while enabled, then off after the nodes have settled
meas tran supply_avg avg i(vsupply) from=0.3u to=7.6u
let supply_ma = -supply_avg*1e3
print supply_ma
meas tran off_avg avg i(vsupply) from=8.5u to=8.6u
let off_ua = -off_avg*1e6
print off_ua
meas tran off_out_v find v(out) at=8.6u
.endc

.end
