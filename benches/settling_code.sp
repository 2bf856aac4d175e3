Costif code-step settling bench
* ============================================================================
* settling_code.sp  Output settling after the held code steps at done
* ============================================================================

.include ../circuits/ota.spice
.include ../circuits/bank_pair.spice
.include ../circuits/bias.spice
.include ../circuits/filter.spice
.param vdd=1.8

* ----------------------------------------------------------------------------
* Channel
* ----------------------------------------------------------------------------
* One filter with its own bias cell, since two OTA bias inputs on one mirror
* would halve its current, its own input driver and its ADC load. The tone
* node carries the differential input.
.subckt channel outp outn code0 code1 code2 code3 code4 bw0 bw1 tone vdd vss
ireference  vdd     ibias  10u
rtimer      timer   vss    100
xbias       ibias   timer  ib1  ib2  ib3  vdd  vdd  vcm  vdd  vss  bias

edriver     middle  vss    vcm     vss  1
edrivep     drivep  middle tone    vss  0.5
edriven     driven  middle tone    vss  -0.5
rsourcep    drivep  inp    100
rsourcen    driven  inn    100

xfilter     inp  inn  outp  outn  vcm  ib1  ib2  ib3  code0  code1  code2  code3  code4  bw0  bw1  vdd  vss  filter
cloadp      outp    vss    2p
cloadn      outn    vss    2p
rload       outp    outn   20k
.ends channel

* ----------------------------------------------------------------------------
* Supply, tone and pins
* ----------------------------------------------------------------------------
* 1.0 Vppd at 200 kHz. The held code steps from 15 to 16 at the tone's second
* peak, 6.25 us, with 0.5 ns edges through 100 ohm as from the logic.
vsupply     vdd     0      {vdd}
vground     vss     0      0
vtone       tone    0      sin(0 0.5 200k)

rhigh       high    vdd    100
rlow        low     vss    100

vstepbit0   stepbit0_source  0  pwl(0 {vdd}  6.25u {vdd}  6.2505u 0)
vstepbit4   stepbit4_source  0  pwl(0 0      6.25u 0      6.2505u {vdd})
rstepcode0  stepbit0_source  stepcode0  100
rstepcode1  stepbit0_source  stepcode1  100
rstepcode2  stepbit0_source  stepcode2  100
rstepcode3  stepbit0_source  stepcode3  100
rstepcode4  stepbit4_source  stepcode4  100

* ----------------------------------------------------------------------------
* Channels, 2 MHz mode
* ----------------------------------------------------------------------------
* The stepped channel against one that holds code 16 from the start
xstep       stepp    stepn    stepcode0  stepcode1  stepcode2  stepcode3  stepcode4  low  low  tone  vdd  vss  channel
xsteady     steadyp  steadyn  low        low        low        low        high       low  low  tone  vdd  vss  channel

.control
set num_threads=1
save v(stepp) v(stepn) v(steadyp) v(steadyn) v(stepcode4)
tran 5n 12.5u 0 10n

* ----------------------------------------------------------------------------
* Error against the steady channel
* ----------------------------------------------------------------------------
* The larger of the differential and common-mode differences, timed from the
* code pin's own edge
let half = @vsupply[dc]/2
meas tran step_time when v(stepcode4)=half rise=1
let error   = abs((v(stepp) - v(stepn)) - (v(steadyp) - v(steadyn)))
let cmerror = abs((v(stepp) + v(stepn))/2 - (v(steadyp) + v(steadyn))/2)
let error   = error + (cmerror - error)*(cmerror gt error)
meas tran code_step_peak max error from=$&step_time to=12.5u
let code_step_peak_mv = code_step_peak*1e3
print code_step_peak_mv

* ----------------------------------------------------------------------------
* Time from which every sample stays within 1 mV
* ----------------------------------------------------------------------------
* 1 mV is 0.1 % of the tone's 1.0 Vppd. A figure is printed only when the
* error ends inside the band and has stayed there for 2 us at least.
let band = 1e-3
let last = length(error) - 1
let settled = -1
if error[last] lt band
  let k = last
  while k gt 0
    if time[k] lt step_time
      let settled = step_time
      break
    end
    if error[k] gt band
      let settled = time[k + 1]
      break
    end
    let k = k - 1
  end
end
if settled gt 0
  if time[last] - settled gt 2e-6
    let code_step_settle_us = (settled - step_time)*1e6
    print code_step_settle_us
  end
end
.endc

.end
