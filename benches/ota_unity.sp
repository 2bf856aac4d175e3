OTA in unity gain, recovery from all-high and from power-down
* ============================================================================
* ota_unity.sp  Unity-gain OTA recovery from all-high and power-down
* ============================================================================

.include ../circuits/ota.spice
.include ../circuits/bias.spice
.param vdd=1.8

* ----------------------------------------------------------------------------
* Supply
* ----------------------------------------------------------------------------
vsupply         vdd        0          {vdd}
vground         vss        0          0

* ----------------------------------------------------------------------------
* Enabled, held high
* ----------------------------------------------------------------------------
* Outputs, and so inputs, high with the first stage low and the CMFB off hold
* themselves high. The PMOS bias gate starts off and the fold-sink gate
* overcharged, as an overlong start-up boost leaves them, so the bias arrives
* while the input pair is still cut off.
ireferencehigh  vdd        ibiashigh  10u
xbiashigh       ibiashigh  vdd        ibhigh  vdd  vdd  vdd  vdd  vcmhigh  vdd  vss  bias
xhigh           highn      highp      highp   highn  vcmhigh  ibhigh  vdd  vdd  vss  ota
cloadhighp      highp      vss        2p
cloadhighn      highn      vss        2p

.ic v(highp)={vdd-0.1} v(highn)={vdd-0.1}
.ic v(xhigh.firstp)=0 v(xhigh.firstn)=0 v(xhigh.sense)={vdd-0.1} v(xhigh.control)=0
.ic v(xhigh.pgate)={vdd} v(xhigh.sinkgate)={vdd}

* ----------------------------------------------------------------------------
* Enabled from power-down
* ----------------------------------------------------------------------------
venable         enable     0          pwl(0 0 0.5u 0 0.501u {vdd})
ireferencewake  vdd        ibiaswake  10u
xbiaswake       ibiaswake  vdd        ibwake  vdd  vdd  vdd  vdd  vcmwake  vdd  vss  bias
xwake           waken      wakep      wakep   waken  vcmwake  ibwake  enable  vdd  vss  ota
cloadwakep      wakep      vss        2p
cloadwaken      waken      vss        2p

.ic v(wakep)={vdd-0.1} v(waken)={vdd-0.1}

.control
set num_threads=1
save v(highp) v(highn) v(vcmhigh) v(wakep) v(waken) v(vcmwake)

* No uic. The .ic nodes are held through the operating point and released at
* time zero. With uic the supply steps up from zero through the device
* capacitances and lifts the bias gate above vdd.
tran 5n 4u

* Errors against each bias cell's own vcm, never against a final value,
* since a latched OTA has a final value too
let errorhigh = (v(highp) + v(highn))/2 - v(vcmhigh)
let errorwake = (v(wakep) + v(waken))/2 - v(vcmwake)
let last      = length(errorhigh) - 1
let enabled   = 0.5u

* Time from which every sample stays within 20 mV of vcm
let settledhigh = -1
let k = last
while k gt 0
  if abs(errorhigh[k]) gt 0.02
    let settledhigh = time[k + 1]
    break
  end
  let k = k - 1
end

let settledwake = -1
let k = last
while k gt 0
  if abs(errorwake[k]) gt 0.02
    let settledwake = time[k + 1]
    break
  end
  let k = k - 1
end

* Each case counts only when it left the band after its start and ends in it
let foundhigh = 0
if abs(errorhigh[last]) lt 0.02
  if settledhigh gt 0
    let foundhigh = 1
    let unity_high_settle_us = settledhigh*1e6
    let unity_high_common_mv = errorhigh[last]*1e3
    print unity_high_settle_us unity_high_common_mv
  end
end

let foundwake = 0
if abs(errorwake[last]) lt 0.02
  if settledwake gt enabled
    let foundwake = 1
    let unity_wake_settle_us = (settledwake - enabled)*1e6
    let unity_wake_common_mv = errorwake[last]*1e3
    print unity_wake_settle_us unity_wake_common_mv
  end
end

* Worse of the two
if foundhigh and foundwake
  let unity_settle_us = unity_high_settle_us
  if unity_wake_settle_us gt unity_settle_us
    let unity_settle_us = unity_wake_settle_us
  end
  print unity_settle_us
end
.endc

.end
