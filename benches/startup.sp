Costif filter start-up bench
* ============================================================================
* startup.sp  Filter start-up in each mode, ramp and split rails
* ============================================================================

.include ../circuits/ota.spice
.include ../circuits/bank_pair.spice
.include ../circuits/bias.spice
.include ../circuits/filter.spice
.param vdd=1.8

* ----------------------------------------------------------------------------
* Mode select
* ----------------------------------------------------------------------------
* The bandwidth pins follow each copy's own supply, so they never sit above it
* during the ramp. The select sources are set in the control block.
vselectone  selectone   0  0
vselectfour selectfour  0  0

* ============================================================================
* Supply ramp, inputs held at the supply
* ============================================================================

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
* Code 12 and mode pins
* ----------------------------------------------------------------------------
rhigh       high    vdd    100
rlow        low     vss    100
bbw0        bw0     vss    v = v(vdd)*v(selectone)
bbw1        bw1     vss    v = v(vdd)*v(selectfour)

* ----------------------------------------------------------------------------
* Filter and ADC load
* ----------------------------------------------------------------------------
xfilter     inp  inn  outp  outn  vcm  ib1  ib2  ib3  low  low  high  high  low  bw0  bw1  vdd  vss  filter
cloadp      outp    vss    2p
cloadn      outn    vss    2p
rload       outp    outn   20k

* ============================================================================
* Supply on, outputs at opposite rails
* ============================================================================
* The .ic nodes are held through the operating point and released at time
* zero. Each copy has its own bias cell, since an OTA's bias input is a
* diode and two on one mirror would halve its current.

* ----------------------------------------------------------------------------
* Supply, code 12 and mode pins
* ----------------------------------------------------------------------------
vsupplyon           vddon            0               {vdd}
rhighon             highon           vddon           100
rlowon              lowon            vss             100
bbw0on              bw0on            vss             v = v(vddon)*v(selectone)
bbw1on              bw1on            vss             v = v(vddon)*v(selectfour)

* ----------------------------------------------------------------------------
* Every p side high
* ----------------------------------------------------------------------------
ireferencesplit     vddon            ibiassplit      10u
rtimersplit         timersplit       vss             100
xbiassplit          ibiassplit  timersplit  ib1split  ib2split  ib3split  vddon  vddon  vcmsplit  vddon  vss  bias

* The driver reads vcm at high impedance
edriversplit        middlesplit      0               vcmsplit  0  1
rsourcesplitp       middlesplit      splitinp        100
rsourcesplitn       middlesplit      splitinn        100

xsplit              splitinp  splitinn  splitp  splitn  vcmsplit  ib1split  ib2split  ib3split
+                   lowon  lowon  highon  highon  lowon  bw0on  bw1on  vddon  vss  filter
cloadsplitp         splitp           vss             2p
cloadsplitn         splitn           vss             2p
rloadsplit          splitp           splitn          20k

* ----------------------------------------------------------------------------
* Sides alternating between integrators
* ----------------------------------------------------------------------------
ireferencealternate vddon            ibiasalternate  10u
rtimeralternate     timeralternate   vss             100
xbiasalternate      ibiasalternate  timeralternate  ib1alternate  ib2alternate  ib3alternate
+                   vddon  vddon  vcmalternate  vddon  vss  bias

edriveralternate    middlealternate  0               vcmalternate  0  1
rsourcealternatep   middlealternate  alternateinp    100
rsourcealternaten   middlealternate  alternateinn    100

xalternate          alternateinp  alternateinn  alternatep  alternaten  vcmalternate
+                   ib1alternate  ib2alternate  ib3alternate
+                   lowon  lowon  highon  highon  lowon  bw0on  bw1on  vddon  vss  filter
cloadalternatep     alternatep       vss             2p
cloadalternaten     alternaten       vss             2p
rloadalternate      alternatep       alternaten      20k

.ic v(xsplit.out1p)={vdd}      v(xsplit.out1n)=0
.ic v(xsplit.out2p)={vdd}      v(xsplit.out2n)=0
.ic v(splitp)={vdd}            v(splitn)=0
.ic v(xalternate.out1p)={vdd}  v(xalternate.out1n)=0
.ic v(xalternate.out2p)=0      v(xalternate.out2n)={vdd}
.ic v(alternatep)={vdd}        v(alternaten)=0

.control
set num_threads=1
save v(vdd) v(outp) v(outn) v(xfilter.out1p) v(xfilter.out1n) v(xfilter.out2p) v(xfilter.out2n)
save v(splitp) v(splitn) v(xsplit.out1p) v(xsplit.out1n) v(xsplit.out2p) v(xsplit.out2n)
save v(alternatep) v(alternaten) v(xalternate.out1p) v(xalternate.out1n) v(xalternate.out2p) v(xalternate.out2n)

* ----------------------------------------------------------------------------
* Modes
* ----------------------------------------------------------------------------
* The three cases run once in each mode: 2 MHz (bw 00), 1 MHz (01) and
* 4 MHz (10). Every figure is computed afresh in the transient's own plot.
foreach mode 2 1 4
  if $mode eq 1
    alter vselectone dc = 1
  end
  if $mode eq 4
    alter vselectone dc = 0
    alter vselectfour dc = 1
  end
  tran 5n 14u 0 10n

* ----------------------------------------------------------------------------
* Errors against fixed targets
* ----------------------------------------------------------------------------
* Common mode against the nominal vdd/3 and differential against zero, never
* against the final value, since a latched filter has a final value too.
  let target = vdd[length(vdd) - 1]/3

* Supply ramp, common mode
  let error1 = abs((v(xfilter.out1p) + v(xfilter.out1n))/2 - target)
  let error2 = abs((v(xfilter.out2p) + v(xfilter.out2n))/2 - target)
  let error3 = abs((v(outp) + v(outn))/2 - target)
  let ramp   = error1
  let ramp   = ramp + (error2 - ramp)*(error2 gt ramp)
  let ramp   = ramp + (error3 - ramp)*(error3 gt ramp)

* Split rails, common mode and differential
  let split  = abs((v(xsplit.out1p) + v(xsplit.out1n))/2 - target)
  let error  = abs((v(xsplit.out2p) + v(xsplit.out2n))/2 - target)
  let split  = split + (error - split)*(error gt split)
  let error  = abs((v(splitp) + v(splitn))/2 - target)
  let split  = split + (error - split)*(error gt split)
  let error  = abs(v(xsplit.out1p) - v(xsplit.out1n))
  let split  = split + (error - split)*(error gt split)
  let error  = abs(v(xsplit.out2p) - v(xsplit.out2n))
  let split  = split + (error - split)*(error gt split)
  let error  = abs(v(splitp) - v(splitn))
  let split  = split + (error - split)*(error gt split)

* Alternating rails, common mode and differential
  let alternate = abs((v(xalternate.out1p) + v(xalternate.out1n))/2 - target)
  let error     = abs((v(xalternate.out2p) + v(xalternate.out2n))/2 - target)
  let alternate = alternate + (error - alternate)*(error gt alternate)
  let error     = abs((v(alternatep) + v(alternaten))/2 - target)
  let alternate = alternate + (error - alternate)*(error gt alternate)
  let error     = abs(v(xalternate.out1p) - v(xalternate.out1n))
  let alternate = alternate + (error - alternate)*(error gt alternate)
  let error     = abs(v(xalternate.out2p) - v(xalternate.out2n))
  let alternate = alternate + (error - alternate)*(error gt alternate)
  let error     = abs(v(alternatep) - v(alternaten))
  let alternate = alternate + (error - alternate)*(error gt alternate)

* ----------------------------------------------------------------------------
* Time from which every sample stays within 20 mV
* ----------------------------------------------------------------------------
  let last = length(ramp) - 1

  let rampsettled = -1
  let k = last
  while k gt 0
    if ramp[k] gt 0.02
      let rampsettled = time[k + 1]
      break
    end
    let k = k - 1
  end

  let splitsettled = -1
  let k = last
  while k gt 0
    if split[k] gt 0.02
      let splitsettled = time[k + 1]
      break
    end
    let k = k - 1
  end

  let alternatesettled = -1
  let k = last
  while k gt 0
    if alternate[k] gt 0.02
      let alternatesettled = time[k + 1]
      break
    end
    let k = k - 1
  end

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------
* A case counts only when it left the band and ends inside it. The ramp case
* is timed from the end of the ramp, the rail cases from their release. The
* 2 MHz mode keeps the plain names, the others carry their mode. ngspice
* expands no {$tag} in an if, so the tests use the plain vectors.
  if $mode eq 2
    set tag = ""
  else
    set tag = mode{$mode}_
  end
  let found = 0

  if ramp[last] lt 0.02
    if rampsettled gt 0
      let found = found + 1
      let rampus = (rampsettled - 1e-6)*1e6
      if rampus lt 0
        let rampus = 0
      end
      let {$tag}ramp_settle_us = rampus
      print {$tag}ramp_settle_us
    end
  end

  if split[last] lt 0.02
    if splitsettled gt 0
      let found = found + 1
      let splitus = splitsettled*1e6
      let {$tag}split_settle_us = splitus
      print {$tag}split_settle_us
    end
  end

  if alternate[last] lt 0.02
    if alternatesettled gt 0
      let found = found + 1
      let alternateus = alternatesettled*1e6
      let {$tag}alternate_settle_us = alternateus
      print {$tag}alternate_settle_us
    end
  end

* Worst of the three, all found in this mode's run
  if found eq 3
    let worst = rampus
    if splitus gt worst
      let worst = splitus
    end
    if alternateus gt worst
      let worst = alternateus
    end
    let {$tag}settle_us = worst
    print {$tag}settle_us
  end
end
.endc

.end
