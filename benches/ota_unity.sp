OTA in unity gain, powered up with its outputs near vdd
* ============================================================================
* ota_unity.sp  Recovery of the OTA from an all-high state in unity gain
* ============================================================================
* The timer core holds its OTA in unity gain through discharge and precharge.
* With both outputs, and so both inputs, near vdd the input pair is off. This
* bench starts the OTA powered down with its outputs at vdd - 0.1 V, enables it
* at 0.5 us, and measures how long the outputs take to settle within 20 mV of
* vcm. A stable all-high state would leave the measure unmet and print nothing.

.include ../circuits/ota.spice
.include ../circuits/bias.spice
.param vdd=1.8

* ----------------------------------------------------------------------------
* Supply, bias and enable
* ----------------------------------------------------------------------------
vsupply     vdd       0         {vdd}
vground     vss       0         0
venable     enable    0         pwl(0 0 0.5u 0 0.501u {vdd})
ireference  vdd       ibias     10u
xbias       ibias     vdd       ib1  ib2  vdd  vdd  vdd  vcm  vdd  vss  bias

* ----------------------------------------------------------------------------
* OTA in unity gain, loaded like the timer's plates
* ----------------------------------------------------------------------------
xamplifier  outn      outp      outp  outn  vcm  ib1  enable  vdd  vss  ota
cloadp      outp      vss       2p
cloadn      outn      vss       2p
.ic v(outp)={vdd-0.1} v(outn)={vdd-0.1}

.control
set num_threads=1
save v(outp) v(outn) v(vcm)
tran 5n 4u uic

let common  = (v(outp)+v(outn))/2 - v(vcm)
let last    = length(common) - 1
let final   = common[last]
let settled = -1
let enabled = 0.5u

* Last time that the output common mode was more than 20 mV from vcm
let k = last
while k gt 0
  if abs(common[k]) gt 0.02
    let settled = time[k]
    break
  end
  let k = k - 1
end

if abs(final) lt 0.02
  if settled gt enabled
    let unity_settle_us = (settled - enabled)*1e6
    let unity_common_mv = final*1e3
    print unity_settle_us unity_common_mv
  end
end
.endc
.end
