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
* 1.0 Vppd at 200 kHz. The held code steps at the tone's second peak, 6.25 us,
* with 0.5 ns edges through 100 ohm as from the logic: from 15 to 16, and from
* the reset code 16 to each end of the bank, 0 and 31.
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

rdowncode4  stepbit0_source  downcode4  100
rupcode0    stepbit4_source  upcode0    100
rupcode1    stepbit4_source  upcode1    100
rupcode2    stepbit4_source  upcode2    100
rupcode3    stepbit4_source  upcode3    100

* ----------------------------------------------------------------------------
* Channels, 2 MHz mode
* ----------------------------------------------------------------------------
* Each stepped channel against one that holds its new code from the start.
* 15 to 16 toggles every unit, 15 out and 16 in, the most of any step of one
* code; 16 to 0 and 16 to 31 are the largest changes of capacitance that the
* first calibration after reset can make.
xcode_step          code_step_p   code_step_n   stepcode0  stepcode1  stepcode2  stepcode3  stepcode4  low  low  tone  vdd  vss  channel
xcode_step_steady   code_step_sp  code_step_sn  low        low        low        low        high       low  low  tone  vdd  vss  channel
xreset_down         reset_down_p  reset_down_n  low        low        low        low        downcode4  low  low  tone  vdd  vss  channel
xreset_down_steady  reset_down_sp reset_down_sn low        low        low        low        low        low  low  tone  vdd  vss  channel
xreset_up           reset_up_p    reset_up_n    upcode0    upcode1    upcode2    upcode3    high       low  low  tone  vdd  vss  channel
xreset_up_steady    reset_up_sp   reset_up_sn   high       high       high       high       high       low  low  tone  vdd  vss  channel

.control
set num_threads=1
set cases = ( code_step reset_down reset_up )
save v(stepcode4)
foreach case $cases
  save v({$case}_p) v({$case}_n) v({$case}_sp) v({$case}_sn)
end
tran 5n 12.5u 0 10n

* Every step is timed from the 15 to 16 step's bit 4 pin. The three steps'
* sources switch at the same instant through the same 100 ohm.
let half = @vsupply[dc]/2
meas tran step_time when v(stepcode4)=half rise=1
let band = 1e-3
let last = length(time) - 1

foreach case $cases

* ----------------------------------------------------------------------------
* Error against the steady channel
* ----------------------------------------------------------------------------
* The larger of the differential and common-mode differences
  let error   = abs((v({$case}_p) - v({$case}_n)) - (v({$case}_sp) - v({$case}_sn)))
  let cmerror = abs((v({$case}_p) + v({$case}_n))/2 - (v({$case}_sp) + v({$case}_sn))/2)
  let error   = error + (cmerror - error)*(cmerror gt error)
  meas tran {$case}_peak max error from=$&step_time to=12.5u
  let {$case}_peak_mv = {$case}_peak*1e3
  print {$case}_peak_mv

* ----------------------------------------------------------------------------
* Time from which every sample stays within 1 mV
* ----------------------------------------------------------------------------
* 1 mV is 0.1 % of the tone's 1.0 Vppd. A figure is printed only when the
* error ends inside the band and has stayed there for 2 us at least.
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
      let {$case}_settle_us = (settled - step_time)*1e6
      print {$case}_settle_us
    end
  end
end
.endc

.end
