Costif mode-step settling bench
* ============================================================================
* settling_mode.sp  Output settling after a bandwidth pin change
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
* 1.0 Vppd at 200 kHz, 0.5 V peak differential. One bandwidth pin rises at
* the tone's second peak, 6.25 us, with a 0.5 ns edge through 100 ohm.
vsupply     vdd     0      {vdd}
vground     vss     0      0
vtone       tone    0      sin(0 0.5 200k)

rhigh       high    vdd    100
rlow        low     vss    100

vstepbw     stepbw_source  0  pwl(0 0  6.25u 0  6.2505u {vdd})
rstepfour   stepbw_source  stepfour  100
rstepone    stepbw_source  stepone   100

* ----------------------------------------------------------------------------
* Channels at code 16
* ----------------------------------------------------------------------------
* 2 MHz to 4 MHz (bw1 rises) and 2 MHz to 1 MHz (bw0 rises), each against a
* channel that runs in the new mode from the start
xfour       fourp        fourn        low  low  low  low  high  low      stepfour  tone  vdd  vss  channel
xsteadyfour steadyfourp  steadyfourn  low  low  low  low  high  low      high      tone  vdd  vss  channel
xone        onep         onen         low  low  low  low  high  stepone  low       tone  vdd  vss  channel
xsteadyone  steadyonep   steadyonen   low  low  low  low  high  high     low       tone  vdd  vss  channel

.control
set num_threads=1
save v(fourp) v(fourn) v(steadyfourp) v(steadyfourn) v(onep) v(onen) v(steadyonep) v(steadyonen) v(stepfour)
tran 5n 12.5u 0 10n

* ----------------------------------------------------------------------------
* Errors against the steady channels
* ----------------------------------------------------------------------------
* The larger of the differential and common-mode differences, timed from the
* bandwidth pin's own edge
let half = @vsupply[dc]/2
meas tran step_time when v(stepfour)=half rise=1

let error4  = abs((v(fourp) - v(fourn)) - (v(steadyfourp) - v(steadyfourn)))
let cmerror = abs((v(fourp) + v(fourn))/2 - (v(steadyfourp) + v(steadyfourn))/2)
let error4  = error4 + (cmerror - error4)*(cmerror gt error4)

let error1  = abs((v(onep) - v(onen)) - (v(steadyonep) - v(steadyonen)))
let cmerror = abs((v(onep) + v(onen))/2 - (v(steadyonep) + v(steadyonen))/2)
let error1  = error1 + (cmerror - error1)*(cmerror gt error1)

meas tran mode4_step_peak max error4 from=$&step_time to=12.5u
meas tran mode1_step_peak max error1 from=$&step_time to=12.5u
let mode4_step_peak_mv = mode4_step_peak*1e3
let mode1_step_peak_mv = mode1_step_peak*1e3
print mode4_step_peak_mv mode1_step_peak_mv

* ----------------------------------------------------------------------------
* Time from which every sample stays within 1 mV
* ----------------------------------------------------------------------------
* 1 mV is 0.1 % of the tone's 1.0 Vppd. A figure is printed only when the
* error ends inside the band and has stayed there for 2 us at least.
let band = 1e-3
let last = length(time) - 1

foreach mode 4 1
  let error = error{$mode}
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
      let mode{$mode}_step_settle_us = (settled - step_time)*1e6
      print mode{$mode}_step_settle_us
    end
  end
end
.endc

.end
