Costif filter start-up bench
* ============================================================================
* startup.sp  Filter start-up with the inputs held at the supply
* ============================================================================

.include ../circuits/ota.spice
.include ../circuits/bank.spice
.include ../circuits/bias.spice
.include ../circuits/filter.spice
.param vdd=1.8

* ----------------------------------------------------------------------------
* Supply and bias ramps
* ----------------------------------------------------------------------------
vsupply     vdd     0      pwl(0 0  1u {vdd})
vground     vss     0      0
ireference  vdd     ibias  pwl(0 0  1u 10u)
rtimer      timer   vss    100
xbias       ibias   timer  ib1  ib2  ib3  vdd  vdd  vcm  vdd  vss  bias

* ----------------------------------------------------------------------------
* Input driver
* ----------------------------------------------------------------------------
* Both inputs sit at the supply until 2 us, the case in which the input
* pairs cut off, then move to vcm over 0.1 us.
vrelease    release 0      pwl(0 0  2u 0  2.1u 1)
bdriver     drive   0      v = v(vdd)*(1 - v(release)) + v(vcm)*v(release)
rsourcep    drive   inp    100
rsourcen    drive   inn    100

* ----------------------------------------------------------------------------
* Code 12
* ----------------------------------------------------------------------------
rhigh       high    vdd    100
rlow        low     vss    100

* ----------------------------------------------------------------------------
* Filter and ADC load
* ----------------------------------------------------------------------------
xfilter     inp  inn  outp  outn  vcm  ib1  ib2  ib3  low  low  high  high  low  vdd  vss  filter
cloadp      outp    vss    2p
cloadn      outn    vss    2p
rload       outp    outn   20k

.control
set num_threads=1
save v(outp) v(outn) v(xfilter.out1p) v(xfilter.out1n) v(xfilter.out2p) v(xfilter.out2n) v(vdd)
tran 5n 14u 0 10n

* Errors against the nominal vdd/3, never against the final value, since a
* latched filter has a final value too.
let target = vdd[length(vdd) - 1]/3
let error1 = abs((v(xfilter.out1p) + v(xfilter.out1n))/2 - target)
let error2 = abs((v(xfilter.out2p) + v(xfilter.out2n))/2 - target)
let error3 = abs((v(outp) + v(outn))/2 - target)
let last   = length(error1) - 1

let settle1 = 0
let settle2 = 0
let settle3 = 0
meas tran settle1 when error1=0.02 fall=last
meas tran settle2 when error2=0.02 fall=last
meas tran settle3 when error3=0.02 fall=last

let settled = settle1 gt 0 and settle2 gt 0 and settle3 gt 0
let final   = error1[last] lt 0.02 and error2[last] lt 0.02 and error3[last] lt 0.02
if settled and final
  let slowest = settle1
  if settle2 gt slowest
    let slowest = settle2
  end
  if settle3 gt slowest
    let slowest = settle3
  end
  let settle_us = (slowest - 1e-6)*1e6
  if settle_us lt 0
    let settle_us = 0
  end
  print settle_us
end
.endc

.end
