Loop gain of every OTA in its filter and timer loops
* ============================================================================
* stability.sp  Loop gain of every OTA in its filter and timer loops
* ============================================================================

.include ../circuits/ota.spice
.include ../circuits/bank_pair.spice
.include ../circuits/bias.spice
.include ../circuits/comparator.spice
.include ../circuits/timer_control.spice
.include ../circuits/timer_core.spice
.include ../circuits/mode_select.spice
.include ../circuits/mode_resistor.spice
.include ../circuits/mode_resistor2.spice
.param vdd=1.8

* ----------------------------------------------------------------------------
* Integrators
* ----------------------------------------------------------------------------
* Each holds one OTA, its bank pair, the resistors into its virtual grounds and
* the resistors it drives, with the filter's mode resistors, sizes and wire
* loads. Resistors that come from or go to another integrator end on middle,
* which stands for that integrator's output or virtual ground, and so does the
* cross port of a resistor that feeds another integrator. The amplifier inputs
* are ports of their own, so the loop can be broken between them and the
* virtual grounds. Values are those of the 2 MHz mode.

.subckt integrator1 groundp groundn inp inn outp outn ref ib code0 code1 code2 code3 code4 middle
+                   en1 en2 en4 vdd vss
xamplifier  inp      inn      outp     outn   ref  ib  vdd  vdd  vss  ota
xbanks      groundp  groundn  outn     outp   code0  code1  code2  code3  code4  vdd  vss  bank_pair

* Input, 9.9 kohm and the 100 ohm source
rsourcep    middle   sourcep  100
rsourcen    middle   sourcen  100
xinputp     sourcep  groundp           en1  en2  en4  vss  mode_resistor   l=29.26  wf=11.27
xinputn     sourcen  groundn           en1  en2  en4  vss  mode_resistor   l=29.26  wf=11.27

* From INT2, 11.2 kohm
xbackp      middle   groundp           en1  en2  en4  vss  mode_resistor   l=33.26  wf=9.97
xbackn      middle   groundn           en1  en2  en4  vss  mode_resistor   l=33.26  wf=9.97

* Loss, 20.0 kohm
xlossp      outn     groundp  outp     en1  en2  en4  vss  mode_resistor2  l=29.57  wf=5.58  cs=11.00  cc=9.96
xlossn      outp     groundn  outn     en1  en2  en4  vss  mode_resistor2  l=29.57  wf=5.58  cs=11.00  cc=9.96

* Into INT2, 24.5 kohm
xforep      outp     middle   middle   en1  en2  en4  vss  mode_resistor2  l=36.49  wf=4.56  cs=4.35   cc=3.94
xforen      outn     middle   middle   en1  en2  en4  vss  mode_resistor2  l=36.49  wf=4.56  cs=4.35   cc=3.94

cwiregroundp groundp vss  15f
cwiregroundn groundn vss  15f
cwireoutp   outp     vss  30f
cwireoutn   outn     vss  30f
.ends integrator1

.subckt integrator2 groundp groundn inp inn outp outn ref ib code0 code1 code2 code3 code4 middle
+                   en1 en2 en4 vdd vss
xamplifier  inp      inn      outp     outn   ref  ib  vdd  vdd  vss  ota
xbanks      groundp  groundn  outn     outp   code0  code1  code2  code3  code4  vdd  vss  bank_pair

* From INT1 and from INT3, 24.5 kohm each
xfirstp     middle   groundp  outp     en1  en2  en4  vss  mode_resistor2  l=36.49  wf=4.56  cs=4.35   cc=3.94
xfirstn     middle   groundn  outn     en1  en2  en4  vss  mode_resistor2  l=36.49  wf=4.56  cs=4.35   cc=3.94
xthirdp     middle   groundp  outp     en1  en2  en4  vss  mode_resistor2  l=36.49  wf=4.56  cs=4.35   cc=3.94
xthirdn     middle   groundn  outn     en1  en2  en4  vss  mode_resistor2  l=36.49  wf=4.56  cs=4.35   cc=3.94

* Into INT1 and into INT3, 11.2 kohm each
xtofirstp   outp     middle            en1  en2  en4  vss  mode_resistor   l=33.26  wf=9.97
xtofirstn   outn     middle            en1  en2  en4  vss  mode_resistor   l=33.26  wf=9.97
xtothirdp   outp     middle            en1  en2  en4  vss  mode_resistor   l=33.26  wf=9.97
xtothirdn   outn     middle            en1  en2  en4  vss  mode_resistor   l=33.26  wf=9.97

cwiregroundp groundp vss  15f
cwiregroundn groundn vss  15f
cwireoutp   outp     vss  30f
cwireoutn   outn     vss  30f
.ends integrator2

.subckt integrator3 groundp groundn inp inn outp outn ref ib code0 code1 code2 code3 code4 middle
+                   en1 en2 en4 vdd vss
xamplifier  inp      inn      outp     outn   ref  ib  vdd  vdd  vss  ota
xbanks      groundp  groundn  outn     outp   code0  code1  code2  code3  code4  vdd  vss  bank_pair

* From INT2, 11.2 kohm
xsecondp    middle   groundp           en1  en2  en4  vss  mode_resistor   l=33.26  wf=9.97
xsecondn    middle   groundn           en1  en2  en4  vss  mode_resistor   l=33.26  wf=9.97

* Loss, 20.0 kohm
xlossp      outn     groundp  outp     en1  en2  en4  vss  mode_resistor2  l=29.57  wf=5.58  cs=8.31   cc=7.53
xlossn      outp     groundn  outn     en1  en2  en4  vss  mode_resistor2  l=29.57  wf=5.58  cs=8.31   cc=7.53

* Into INT2, 24.5 kohm
xbackp      outn     middle   middle   en1  en2  en4  vss  mode_resistor2  l=36.49  wf=4.56  cs=4.35   cc=3.94
xbackn      outp     middle   middle   en1  en2  en4  vss  mode_resistor2  l=36.49  wf=4.56  cs=4.35   cc=3.94

* ADC sampler and its driver
cadcp       outp     vss      2p
cadcn       outn     vss      2p
radc        outp     outn     20k

cwiregroundp groundp vss  15f
cwiregroundn groundn vss  15f
cwireoutp   outp     vss  40f
cwireoutn   outn     vss  40f
.ends integrator3

* ----------------------------------------------------------------------------
* Timer
* ----------------------------------------------------------------------------
* The cells and wire loads of circuits/timer.spice, with the core's virtual
* grounds and the OTA inputs on ports of their own for the loop break. Keep
* the two in step.

.subckt timerloop groundp groundn inp inn outp outn ref ib_ota ib_cmp en discharge precharge
+                 integrate code0 code1 code2 code3 code4 vcm vdd vss
xcontrol    en  discharge  precharge  integrate  decision  ib_ota
+           on  off  short  charge  charge_bar  connect  connect_bar  unity  rest
+           cross  damping  vdd  vss  timer_control
xcore       vcm  off  short  charge  charge_bar  connect  connect_bar  unity  rest  damping
+           code0  code1  code2  code3  code4  groundp  groundn  outp  outn  platep  platen
+           taphigh  taplow
+           vdd  vss  timer_core
xamplifier  inp  inn  outp  outn  ref  ib_ota  on  vdd  vss  ota
xcomparator platen  platep  decision  ib_cmp  on  vdd  vss  comparator

cwirevgp    groundp      vss  15f
cwirevgn    groundn      vss  15f
cwireoutp   outp         vss  15f
cwireoutn   outn         vss  15f
cwireplatep platep       vss  10f
cwireplaten platen       vss  10f
cwireon     on           vss  5f
cwireoff    off          vss  5f
cwiredecide decision     vss  5f

* Counter input
ccross      cross        vss  10f
.ends timerloop

* ----------------------------------------------------------------------------
* Supply, bias and codes
* ----------------------------------------------------------------------------
vsupply     vdd      0        {vdd}
vground     vss      0        0
ireference  vdd      ibias    10u
xbias       ibias    vdd      ib1  ib2  ib3  ib4  ib5  vcm  vdd  vss  bias

* A second bias cell feeds the sixth amplifier
isecond     vdd      ibias2   10u
xsecond     ibias2   vdd      ib6  vdd  vdd  vdd  vdd  vcm2  vdd  vss  bias
rhigh       high     vdd      100
rlow        low      vss      100

* Bandwidth pins, 2 MHz mode, and one decoder for every integrator
vbw0        bw0      vss      0
vbw1        bw1      vss      0
xmode       bw0      bw1      en1  en2  en4  vdd  vss  mode_select

* One bias cell for each timer, through its switched timer outputs
itimer1     vdd      timerbias1  10u
itimer2     vdd      timerbias2  10u
itimer3     vdd      timerbias3  10u
itimer4     vdd      timerbias4  10u
xtimerbias1 timerbias1  vdd  vdd  vdd  vdd  ibota1  ibcomparator1  vcmtimer1  vdd  vss  bias
xtimerbias2 timerbias2  vdd  vdd  vdd  vdd  ibota2  ibcomparator2  vcmtimer2  vdd  vss  bias
xtimerbias3 timerbias3  vdd  vdd  vdd  vdd  ibota3  ibcomparator3  vcmtimer3  vdd  vss  bias
xtimerbias4 timerbias4  vdd  vdd  vdd  vdd  ibota4  ibcomparator4  vcmtimer4  vdd  vss  bias
itimer5     vdd      timerbias5  10u
itimer6     vdd      timerbias6  10u
xtimerbias5 timerbias5  vdd  vdd  vdd  vdd  ibota5  ibcomparator5  vcmtimer5  vdd  vss  bias
xtimerbias6 timerbias6  vdd  vdd  vdd  vdd  ibota6  ibcomparator6  vcmtimer6  vdd  vss  bias

* The far ends read vcm through a low-pass, so they are AC ground while a test
* signal sits on one amplifier's reference input. The timer cores' vcm pins
* are on the same quiet copy.
rquiet      vcm      quiet    1meg
cquiet      quiet    vss      1u
edriver     middle   0        quiet  0  1

* ----------------------------------------------------------------------------
* Cases, each with its loop break
* ----------------------------------------------------------------------------
* A 0 V source between each virtual ground and its amplifier input carries the
* test voltage; a current source into the amplifier input carries the test
* current. The reference source feeds the common-mode test.

xint1_c0    int1_c0_gp  int1_c0_gn  int1_c0_ip  int1_c0_in  int1_c0_op  int1_c0_on  int1_c0_ref  ib1  low   low   low   low   low   middle  en1  en2  en4  vdd  vss  integrator1
xint1_c31   int1_c31_gp int1_c31_gn int1_c31_ip int1_c31_in int1_c31_op int1_c31_on int1_c31_ref ib2  high  high  high  high  high  middle  en1  en2  en4  vdd  vss  integrator1
xint2_c0    int2_c0_gp  int2_c0_gn  int2_c0_ip  int2_c0_in  int2_c0_op  int2_c0_on  int2_c0_ref  ib3  low   low   low   low   low   middle  en1  en2  en4  vdd  vss  integrator2
xint2_c31   int2_c31_gp int2_c31_gn int2_c31_ip int2_c31_in int2_c31_op int2_c31_on int2_c31_ref ib4  high  high  high  high  high  middle  en1  en2  en4  vdd  vss  integrator2
xint3_c0    int3_c0_gp  int3_c0_gn  int3_c0_ip  int3_c0_in  int3_c0_op  int3_c0_on  int3_c0_ref  ib5  low   low   low   low   low   middle  en1  en2  en4  vdd  vss  integrator3
xint3_c31   int3_c31_gp int3_c31_gn int3_c31_ip int3_c31_in int3_c31_op int3_c31_on int3_c31_ref ib6  high  high  high  high  high  middle  en1  en2  en4  vdd  vss  integrator3

* Timer held in each phase by its phase pins (en, discharge, precharge,
* integrate), at codes 0 and 31
xdischarge_c0  discharge_c0_gp  discharge_c0_gn  discharge_c0_ip  discharge_c0_in  discharge_c0_op  discharge_c0_on
+              discharge_c0_ref  ibota1  ibcomparator1  high  high  low   low   low   low   low   low   low   middle  vdd  vss  timerloop
xdischarge_c31 discharge_c31_gp discharge_c31_gn discharge_c31_ip discharge_c31_in discharge_c31_op discharge_c31_on
+              discharge_c31_ref ibota2 ibcomparator2  high  high  low   low   high  high  high  high  high  middle  vdd  vss  timerloop
xprecharge_c0  precharge_c0_gp  precharge_c0_gn  precharge_c0_ip  precharge_c0_in  precharge_c0_op  precharge_c0_on
+              precharge_c0_ref  ibota3  ibcomparator3  high  low   high  low   low   low   low   low   low   middle  vdd  vss  timerloop
xprecharge_c31 precharge_c31_gp precharge_c31_gn precharge_c31_ip precharge_c31_in precharge_c31_op precharge_c31_on
+              precharge_c31_ref ibota4 ibcomparator4  high  low   high  low   high  high  high  high  high  middle  vdd  vss  timerloop
xintegrate_c0  integrate_c0_gp  integrate_c0_gn  integrate_c0_ip  integrate_c0_in  integrate_c0_op  integrate_c0_on
+              integrate_c0_ref  ibota5  ibcomparator5  high  low   low   high  low   low   low   low   low   middle  vdd  vss  timerloop
xintegrate_c31 integrate_c31_gp integrate_c31_gn integrate_c31_ip integrate_c31_in integrate_c31_op integrate_c31_on
+              integrate_c31_ref ibota6 ibcomparator6  high  low   low   high  high  high  high  high  high  middle  vdd  vss  timerloop

* In integrate the arrays leave the OTA with no DC feedback, so the operating
* point needs a path that the loop does not see. A 1 MH inductor from each
* output to its own side's virtual ground, as the unity switch joins them,
* holds the outputs at the crossing's balance point. With the code-0 array it
* resonates near 70 Hz, so from the sweep's 1 kHz on it is open.
lhold_integrate_c0_p    integrate_c0_on   integrate_c0_gp   1meg
lhold_integrate_c0_n    integrate_c0_op   integrate_c0_gn   1meg
lhold_integrate_c31_p   integrate_c31_on  integrate_c31_gp  1meg
lhold_integrate_c31_n   integrate_c31_op  integrate_c31_gn  1meg

vbreak_int1_c0_p        int1_c0_gp        int1_c0_ip        dc 0  ac 0
vbreak_int1_c0_n        int1_c0_gn        int1_c0_in        dc 0  ac 0
iinject_int1_c0_p       0                 int1_c0_ip        dc 0  ac 0
iinject_int1_c0_n       0                 int1_c0_in        dc 0  ac 0
vref_int1_c0            vcm               int1_c0_ref       dc 0  ac 0

vbreak_int1_c31_p       int1_c31_gp       int1_c31_ip       dc 0  ac 0
vbreak_int1_c31_n       int1_c31_gn       int1_c31_in       dc 0  ac 0
iinject_int1_c31_p      0                 int1_c31_ip       dc 0  ac 0
iinject_int1_c31_n      0                 int1_c31_in       dc 0  ac 0
vref_int1_c31           vcm               int1_c31_ref      dc 0  ac 0

vbreak_int2_c0_p        int2_c0_gp        int2_c0_ip        dc 0  ac 0
vbreak_int2_c0_n        int2_c0_gn        int2_c0_in        dc 0  ac 0
iinject_int2_c0_p       0                 int2_c0_ip        dc 0  ac 0
iinject_int2_c0_n       0                 int2_c0_in        dc 0  ac 0
vref_int2_c0            vcm               int2_c0_ref       dc 0  ac 0

vbreak_int2_c31_p       int2_c31_gp       int2_c31_ip       dc 0  ac 0
vbreak_int2_c31_n       int2_c31_gn       int2_c31_in       dc 0  ac 0
iinject_int2_c31_p      0                 int2_c31_ip       dc 0  ac 0
iinject_int2_c31_n      0                 int2_c31_in       dc 0  ac 0
vref_int2_c31           vcm               int2_c31_ref      dc 0  ac 0

vbreak_int3_c0_p        int3_c0_gp        int3_c0_ip        dc 0  ac 0
vbreak_int3_c0_n        int3_c0_gn        int3_c0_in        dc 0  ac 0
iinject_int3_c0_p       0                 int3_c0_ip        dc 0  ac 0
iinject_int3_c0_n       0                 int3_c0_in        dc 0  ac 0
vref_int3_c0            vcm               int3_c0_ref       dc 0  ac 0

vbreak_int3_c31_p       int3_c31_gp       int3_c31_ip       dc 0  ac 0
vbreak_int3_c31_n       int3_c31_gn       int3_c31_in       dc 0  ac 0
iinject_int3_c31_p      0                 int3_c31_ip       dc 0  ac 0
iinject_int3_c31_n      0                 int3_c31_in       dc 0  ac 0
vref_int3_c31           vcm               int3_c31_ref      dc 0  ac 0

vbreak_discharge_c0_p   discharge_c0_gp   discharge_c0_ip   dc 0  ac 0
vbreak_discharge_c0_n   discharge_c0_gn   discharge_c0_in   dc 0  ac 0
iinject_discharge_c0_p  0                 discharge_c0_ip   dc 0  ac 0
iinject_discharge_c0_n  0                 discharge_c0_in   dc 0  ac 0
vref_discharge_c0       vcm               discharge_c0_ref  dc 0  ac 0

vbreak_discharge_c31_p  discharge_c31_gp  discharge_c31_ip  dc 0  ac 0
vbreak_discharge_c31_n  discharge_c31_gn  discharge_c31_in  dc 0  ac 0
iinject_discharge_c31_p 0                 discharge_c31_ip  dc 0  ac 0
iinject_discharge_c31_n 0                 discharge_c31_in  dc 0  ac 0
vref_discharge_c31      vcm               discharge_c31_ref dc 0  ac 0

vbreak_precharge_c0_p   precharge_c0_gp   precharge_c0_ip   dc 0  ac 0
vbreak_precharge_c0_n   precharge_c0_gn   precharge_c0_in   dc 0  ac 0
iinject_precharge_c0_p  0                 precharge_c0_ip   dc 0  ac 0
iinject_precharge_c0_n  0                 precharge_c0_in   dc 0  ac 0
vref_precharge_c0       vcm               precharge_c0_ref  dc 0  ac 0

vbreak_precharge_c31_p  precharge_c31_gp  precharge_c31_ip  dc 0  ac 0
vbreak_precharge_c31_n  precharge_c31_gn  precharge_c31_in  dc 0  ac 0
iinject_precharge_c31_p 0                 precharge_c31_ip  dc 0  ac 0
iinject_precharge_c31_n 0                 precharge_c31_in  dc 0  ac 0
vref_precharge_c31      vcm               precharge_c31_ref dc 0  ac 0

vbreak_integrate_c0_p   integrate_c0_gp   integrate_c0_ip   dc 0  ac 0
vbreak_integrate_c0_n   integrate_c0_gn   integrate_c0_in   dc 0  ac 0
iinject_integrate_c0_p  0                 integrate_c0_ip   dc 0  ac 0
iinject_integrate_c0_n  0                 integrate_c0_in   dc 0  ac 0
vref_integrate_c0       vcm               integrate_c0_ref  dc 0  ac 0

vbreak_integrate_c31_p  integrate_c31_gp  integrate_c31_ip  dc 0  ac 0
vbreak_integrate_c31_n  integrate_c31_gn  integrate_c31_in  dc 0  ac 0
iinject_integrate_c31_p 0                 integrate_c31_ip  dc 0  ac 0
iinject_integrate_c31_n 0                 integrate_c31_in  dc 0  ac 0
vref_integrate_c31      vcm               integrate_c31_ref dc 0  ac 0

.control
set num_threads=1
set filtercases = ( int1_c0 int1_c31 int2_c0 int2_c31 int3_c0 int3_c31 )
set timercases = ( discharge_c0 discharge_c31 precharge_c0 precharge_c31 integrate_c0 integrate_c31 )
set cases = ( $filtercases $timercases )
op
let supply = v(vdd)
set high_level = $&supply
set start = 1k

* ----------------------------------------------------------------------------
* Modes
* ----------------------------------------------------------------------------
* Every case in the 2 MHz mode, then the filter's cases again in the 4 MHz
* mode, where the resistors are halved. The timer does not see the mode.
* Every filter loop is still far above 0 dB at 100 kHz, so the second
* sweeps start there.
foreach mode 2 4
  if $mode eq 4
    foreach c $cases
      alter vref_{$c} acmag=0
    end
    alter vbw1 dc = $high_level
    set cases = ( $filtercases )
    set start = 100k
  end

* ----------------------------------------------------------------------------
* Differential loop, Tian's method
* ----------------------------------------------------------------------------
* Voltage test: Tv = -(return)/(forward) voltage, differential
  foreach c $cases
    alter vbreak_{$c}_p acmag=0.5
    alter vbreak_{$c}_n acmag=-0.5
  end
  ac dec 40 $start 2g
  foreach c $cases
    let tv_{$c} = -(v({$c}_gp) - v({$c}_gn))/(v({$c}_ip) - v({$c}_in))
  end
  set voltagerun = $curplot
  foreach c $cases
    alter vbreak_{$c}_p acmag=0
    alter vbreak_{$c}_n acmag=0
    alter iinject_{$c}_p acmag=0.5
    alter iinject_{$c}_n acmag=-0.5
  end

* Current test: Ti = returned over forward current, differential. A break
* source's current flows from the return side into the amplifier input, so
* the current returned to the core or bank side is its negative.
  ac dec 40 $start 2g
  set currentrun = $curplot
  foreach c $cases
    let returned = i(vbreak_{$c}_n) - i(vbreak_{$c}_p)
    let ti_{$c} = returned/(1 - returned)
    let tv_{$c} = {$voltagerun}.tv_{$c}
    let t_{$c} = (tv_{$c}*ti_{$c} - 1)/(tv_{$c} + ti_{$c} + 2)
    let dmdb_{$c} = db(t_{$c})
    let dmdeg_{$c} = 180/pi*cph(t_{$c})
  end

* ----------------------------------------------------------------------------
* Common-mode loop
* ----------------------------------------------------------------------------
* The common-mode loop closes inside the cell, so no source can be placed in
* series with it. Its return ratio is read at the error amplifier instead, whose
* two inputs are symmetric: with the test signal on the reference input alone,
* T = sense/(reference - sense).
  foreach c $cases
    alter iinject_{$c}_p acmag=0
    alter iinject_{$c}_n acmag=0
    alter vref_{$c} acmag=1
  end
  ac dec 40 $start 2g
  foreach c $cases
    let tc_{$c} = v(x{$c}.xamplifier.sense)/(v({$c}_ref) - v(x{$c}.xamplifier.sense))
    let cmdb_{$c} = db(tc_{$c})
    let cmdeg_{$c} = 180/pi*cph(tc_{$c})
    let dmdb_{$c} = {$currentrun}.dmdb_{$c}
    let dmdeg_{$c} = {$currentrun}.dmdeg_{$c}
  end

* ----------------------------------------------------------------------------
* Phase margins
* ----------------------------------------------------------------------------
* Each case's measures carry its own names, with the mode in them, and are
* never set beforehand. A crossing or phase that is not found leaves its name
* undefined, and the next let stops with an ngspice error instead of reusing
* another case's or mode's value. A case counts as measured only when both
* its margins exist, and the worst is printed only when every case counts.
* The phase runs on from the sweep's first point, so it can read a whole turn
* away at the crossover (about 260 deg for the common-mode loop in integrate,
* where the other cases read -100 deg). Each margin is therefore taken into
* -180 to 180 deg.
  if $mode eq 2
    let dm_worst = 1000
    let cm_worst = 1000
    let expected = 0
    let measured = 0
    foreach c $cases
      let expected = expected + 1
      meas ac dm_hz_{$c} when dmdb_{$c}=0 fall=1
      meas ac dm_deg_{$c} find dmdeg_{$c} at=dm_hz_{$c}
      meas ac cm_hz_{$c} when cmdb_{$c}=0 fall=1
      meas ac cm_deg_{$c} find cmdeg_{$c} at=cm_hz_{$c}
      let dm_pm_{$c} = 180 + dm_deg_{$c} - 360*floor((360 + dm_deg_{$c})/360)
      let cm_pm_{$c} = 180 + cm_deg_{$c} - 360*floor((360 + cm_deg_{$c})/360)
      let dm_fc_mhz_{$c} = dm_hz_{$c}/1e6
      let cm_fc_mhz_{$c} = cm_hz_{$c}/1e6
      print dm_pm_{$c} dm_fc_mhz_{$c} cm_pm_{$c} cm_fc_mhz_{$c}
      if dm_pm_$c lt dm_worst
        let dm_worst = dm_pm_{$c}
      end
      if cm_pm_$c lt cm_worst
        let cm_worst = cm_pm_{$c}
      end
      let measured = measured + 1 + 0*dm_pm_{$c} + 0*cm_pm_{$c}
    end
    if measured eq expected
      let dm_pm_deg = dm_worst
      let cm_pm_deg = cm_worst
      print dm_pm_deg cm_pm_deg
    end
  else
    let mode4_dm_worst = 1000
    let mode4_cm_worst = 1000
    let mode4_expected = 0
    let mode4_measured = 0
    foreach c $cases
      let mode4_expected = mode4_expected + 1
      meas ac mode4_dm_hz_{$c} when dmdb_{$c}=0 fall=1
      meas ac mode4_dm_deg_{$c} find dmdeg_{$c} at=mode4_dm_hz_{$c}
      meas ac mode4_cm_hz_{$c} when cmdb_{$c}=0 fall=1
      meas ac mode4_cm_deg_{$c} find cmdeg_{$c} at=mode4_cm_hz_{$c}
      let mode4_dm_pm_{$c} = 180 + mode4_dm_deg_{$c} - 360*floor((360 + mode4_dm_deg_{$c})/360)
      let mode4_cm_pm_{$c} = 180 + mode4_cm_deg_{$c} - 360*floor((360 + mode4_cm_deg_{$c})/360)
      let mode4_dm_fc_mhz_{$c} = mode4_dm_hz_{$c}/1e6
      let mode4_cm_fc_mhz_{$c} = mode4_cm_hz_{$c}/1e6
      print mode4_dm_pm_{$c} mode4_dm_fc_mhz_{$c} mode4_cm_pm_{$c} mode4_cm_fc_mhz_{$c}
      if mode4_dm_pm_$c lt mode4_dm_worst
        let mode4_dm_worst = mode4_dm_pm_{$c}
      end
      if mode4_cm_pm_$c lt mode4_cm_worst
        let mode4_cm_worst = mode4_cm_pm_{$c}
      end
      let mode4_measured = mode4_measured + 1 + 0*mode4_dm_pm_{$c} + 0*mode4_cm_pm_{$c}
    end
    if mode4_measured eq mode4_expected
      let mode4_dm_pm_deg = mode4_dm_worst
      let mode4_cm_pm_deg = mode4_cm_worst
      print mode4_dm_pm_deg mode4_cm_pm_deg
    end
  end
end
.endc

.end
