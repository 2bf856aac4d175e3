* ============================================================================
* timer_core.spice  Timer arrays, resistor strings, divider and switches
* ============================================================================
* The drawn leaf. Its extraction replaces every wire load, so none is here.

.subckt timer_core vcm off short charge charge_bar connect connect_bar unity rest damping
+                  code0 code1 code2 code3 code4 vgp vgn outp outn platep platen taphigh taplow
+                  vdd vss

* ----------------------------------------------------------------------------
* Code inverters
* ----------------------------------------------------------------------------
xcodep0         deselect0      code0          vdd            vdd    sky130_fd_pr__pfet_01v8  w=0.84  l=0.15 nf=1  ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xcoden0         deselect0      code0          vss            vss    sky130_fd_pr__nfet_01v8  w=0.42  l=0.15 nf=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xselectp0       select0        deselect0      vdd            vdd    sky130_fd_pr__pfet_01v8  w=0.84  l=0.15 nf=1  ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xselectn0       select0        deselect0      vss            vss    sky130_fd_pr__nfet_01v8  w=0.42  l=0.15 nf=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xcodep1         deselect1      code1          vdd            vdd    sky130_fd_pr__pfet_01v8  w=0.84  l=0.15 nf=1  ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xcoden1         deselect1      code1          vss            vss    sky130_fd_pr__nfet_01v8  w=0.42  l=0.15 nf=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xselectp1       select1        deselect1      vdd            vdd    sky130_fd_pr__pfet_01v8  w=0.84  l=0.15 nf=1  ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xselectn1       select1        deselect1      vss            vss    sky130_fd_pr__nfet_01v8  w=0.42  l=0.15 nf=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xcodep2         deselect2      code2          vdd            vdd    sky130_fd_pr__pfet_01v8  w=0.84  l=0.15 nf=1  ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xcoden2         deselect2      code2          vss            vss    sky130_fd_pr__nfet_01v8  w=0.42  l=0.15 nf=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xselectp2       select2        deselect2      vdd            vdd    sky130_fd_pr__pfet_01v8  w=0.84  l=0.15 nf=1  ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xselectn2       select2        deselect2      vss            vss    sky130_fd_pr__nfet_01v8  w=0.42  l=0.15 nf=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xcodep3         deselect3      code3          vdd            vdd    sky130_fd_pr__pfet_01v8  w=0.84  l=0.15 nf=1  ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xcoden3         deselect3      code3          vss            vss    sky130_fd_pr__nfet_01v8  w=0.42  l=0.15 nf=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xselectp3       select3        deselect3      vdd            vdd    sky130_fd_pr__pfet_01v8  w=0.84  l=0.15 nf=1  ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xselectn3       select3        deselect3      vss            vss    sky130_fd_pr__nfet_01v8  w=0.42  l=0.15 nf=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xcodep4         deselect4      code4          vdd            vdd    sky130_fd_pr__pfet_01v8  w=0.84  l=0.15 nf=1  ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xcoden4         deselect4      code4          vss            vss    sky130_fd_pr__nfet_01v8  w=0.42  l=0.15 nf=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xselectp4       select4        deselect4      vdd            vdd    sky130_fd_pr__pfet_01v8  w=0.84  l=0.15 nf=1  ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xselectn4       select4        deselect4      vss            vss    sky130_fd_pr__nfet_01v8  w=0.42  l=0.15 nf=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42


* ----------------------------------------------------------------------------
* Reference divider
* ----------------------------------------------------------------------------
* Taps at vdd/2 and vdd/6 from six 2 kohm units. At most 3 kohm of source
* resistance, so even the code-31 array settles well inside precharge.
* The match resistor gives the low tap the high tap's 3 kohm. After start-up
* the OTA's bias still drifts through the first precharge and moves both
* virtual grounds; with equal source resistance both plates follow alike and
* the stored difference stays at Vr.
xheadp          divider        off            vdd            vdd    sky130_fd_pr__pfet_01v8  w=8     l=0.15 nf=2  ad=1.16   as=2.32   pd=8.58   ps=17.16
xdivider1       divider        divider1       vss            sky130_fd_pr__res_high_po  w=1.0  l=4.98
xdivider2       divider1       divider2       vss            sky130_fd_pr__res_high_po  w=1.0  l=4.98
xdivider3       divider2       taphigh        vss            sky130_fd_pr__res_high_po  w=1.0  l=4.98
xdivider4       taphigh        divider4       vss            sky130_fd_pr__res_high_po  w=1.0  l=4.98
xdivider5       divider4       divider5       vss            sky130_fd_pr__res_high_po  w=1.0  l=4.98
xdivider6       divider5       vss            vss            sky130_fd_pr__res_high_po  w=1.0  l=4.98
xtapmatch       divider5       taplow         vss            sky130_fd_pr__res_high_po  w=1.0  l=3.3

* ----------------------------------------------------------------------------
* Timer resistors
* ----------------------------------------------------------------------------
* 40 filter segments of 10.0 kohm plus a trim of 25.79 um (8.7 kohm) per
* side, 20.44 Ra in all. The phase lead, the branch switches and the gain
* compensation move the filter's cut-off and not the timer's, so the trim
* puts the crossing at 78 periods half a unit above the filter's 2.00 MHz
* capacitance: at tt the search ends on the code nearest 2.00 MHz (design
* notes, timer trims). The tap end never switches, so the
* resistor's own capacitance stays charged and adds no delay. The
* virtual-ground end rests on vcm outside integrate, where the two sides'
* currents cancel.
xtimerplus01    taphigh        plus01         vss            sky130_fd_pr__res_high_po  w=1.0  l=29.57
xtimerplus02    plus01         plus02         vss            sky130_fd_pr__res_high_po  w=1.0  l=29.57
xtimerplus03    plus02         plus03         vss            sky130_fd_pr__res_high_po  w=1.0  l=29.57
xtimerplus04    plus03         plus04         vss            sky130_fd_pr__res_high_po  w=1.0  l=29.57
xtimerplus05    plus04         plus05         vss            sky130_fd_pr__res_high_po  w=1.0  l=29.57
xtimerplus06    plus05         plus06         vss            sky130_fd_pr__res_high_po  w=1.0  l=29.57
xtimerplus07    plus06         plus07         vss            sky130_fd_pr__res_high_po  w=1.0  l=29.57
xtimerplus08    plus07         plus08         vss            sky130_fd_pr__res_high_po  w=1.0  l=29.57
xtimerplus09    plus08         plus09         vss            sky130_fd_pr__res_high_po  w=1.0  l=29.57
xtimerplus10    plus09         plus10         vss            sky130_fd_pr__res_high_po  w=1.0  l=29.57
xtimerplus11    plus10         plus11         vss            sky130_fd_pr__res_high_po  w=1.0  l=29.57
xtimerplus12    plus11         plus12         vss            sky130_fd_pr__res_high_po  w=1.0  l=29.57
xtimerplus13    plus12         plus13         vss            sky130_fd_pr__res_high_po  w=1.0  l=29.57
xtimerplus14    plus13         plus14         vss            sky130_fd_pr__res_high_po  w=1.0  l=29.57
xtimerplus15    plus14         plus15         vss            sky130_fd_pr__res_high_po  w=1.0  l=29.57
xtimerplus16    plus15         plus16         vss            sky130_fd_pr__res_high_po  w=1.0  l=29.57
xtimerplus17    plus16         plus17         vss            sky130_fd_pr__res_high_po  w=1.0  l=29.57
xtimerplus18    plus17         plus18         vss            sky130_fd_pr__res_high_po  w=1.0  l=29.57
xtimerplus19    plus18         plus19         vss            sky130_fd_pr__res_high_po  w=1.0  l=29.57
xtimerplus20    plus19         plus20         vss            sky130_fd_pr__res_high_po  w=1.0  l=29.57
xtimerplus21    plus20         plus21         vss            sky130_fd_pr__res_high_po  w=1.0  l=29.57
xtimerplus22    plus21         plus22         vss            sky130_fd_pr__res_high_po  w=1.0  l=29.57
xtimerplus23    plus22         plus23         vss            sky130_fd_pr__res_high_po  w=1.0  l=29.57
xtimerplus24    plus23         plus24         vss            sky130_fd_pr__res_high_po  w=1.0  l=29.57
xtimerplus25    plus24         plus25         vss            sky130_fd_pr__res_high_po  w=1.0  l=29.57
xtimerplus26    plus25         plus26         vss            sky130_fd_pr__res_high_po  w=1.0  l=29.57
xtimerplus27    plus26         plus27         vss            sky130_fd_pr__res_high_po  w=1.0  l=29.57
xtimerplus28    plus27         plus28         vss            sky130_fd_pr__res_high_po  w=1.0  l=29.57
xtimerplus29    plus28         plus29         vss            sky130_fd_pr__res_high_po  w=1.0  l=29.57
xtimerplus30    plus29         plus30         vss            sky130_fd_pr__res_high_po  w=1.0  l=29.57
xtimerplus31    plus30         plus31         vss            sky130_fd_pr__res_high_po  w=1.0  l=29.57
xtimerplus32    plus31         plus32         vss            sky130_fd_pr__res_high_po  w=1.0  l=29.57
xtimerplus33    plus32         plus33         vss            sky130_fd_pr__res_high_po  w=1.0  l=29.57
xtimerplus34    plus33         plus34         vss            sky130_fd_pr__res_high_po  w=1.0  l=29.57
xtimerplus35    plus34         plus35         vss            sky130_fd_pr__res_high_po  w=1.0  l=29.57
xtimerplus36    plus35         plus36         vss            sky130_fd_pr__res_high_po  w=1.0  l=29.57
xtimerplus37    plus36         plus37         vss            sky130_fd_pr__res_high_po  w=1.0  l=29.57
xtimerplus38    plus37         plus38         vss            sky130_fd_pr__res_high_po  w=1.0  l=29.57
xtimerplus39    plus38         plus39         vss            sky130_fd_pr__res_high_po  w=1.0  l=29.57
xtimerplus40    plus39         plus40         vss            sky130_fd_pr__res_high_po  w=1.0  l=29.57
xtrimplus       plus40         feedplus       vss            sky130_fd_pr__res_high_po  w=1.0  l=25.79

xtimerminus01   taplow         minus01        vss            sky130_fd_pr__res_high_po  w=1.0  l=29.57
xtimerminus02   minus01        minus02        vss            sky130_fd_pr__res_high_po  w=1.0  l=29.57
xtimerminus03   minus02        minus03        vss            sky130_fd_pr__res_high_po  w=1.0  l=29.57
xtimerminus04   minus03        minus04        vss            sky130_fd_pr__res_high_po  w=1.0  l=29.57
xtimerminus05   minus04        minus05        vss            sky130_fd_pr__res_high_po  w=1.0  l=29.57
xtimerminus06   minus05        minus06        vss            sky130_fd_pr__res_high_po  w=1.0  l=29.57
xtimerminus07   minus06        minus07        vss            sky130_fd_pr__res_high_po  w=1.0  l=29.57
xtimerminus08   minus07        minus08        vss            sky130_fd_pr__res_high_po  w=1.0  l=29.57
xtimerminus09   minus08        minus09        vss            sky130_fd_pr__res_high_po  w=1.0  l=29.57
xtimerminus10   minus09        minus10        vss            sky130_fd_pr__res_high_po  w=1.0  l=29.57
xtimerminus11   minus10        minus11        vss            sky130_fd_pr__res_high_po  w=1.0  l=29.57
xtimerminus12   minus11        minus12        vss            sky130_fd_pr__res_high_po  w=1.0  l=29.57
xtimerminus13   minus12        minus13        vss            sky130_fd_pr__res_high_po  w=1.0  l=29.57
xtimerminus14   minus13        minus14        vss            sky130_fd_pr__res_high_po  w=1.0  l=29.57
xtimerminus15   minus14        minus15        vss            sky130_fd_pr__res_high_po  w=1.0  l=29.57
xtimerminus16   minus15        minus16        vss            sky130_fd_pr__res_high_po  w=1.0  l=29.57
xtimerminus17   minus16        minus17        vss            sky130_fd_pr__res_high_po  w=1.0  l=29.57
xtimerminus18   minus17        minus18        vss            sky130_fd_pr__res_high_po  w=1.0  l=29.57
xtimerminus19   minus18        minus19        vss            sky130_fd_pr__res_high_po  w=1.0  l=29.57
xtimerminus20   minus19        minus20        vss            sky130_fd_pr__res_high_po  w=1.0  l=29.57
xtimerminus21   minus20        minus21        vss            sky130_fd_pr__res_high_po  w=1.0  l=29.57
xtimerminus22   minus21        minus22        vss            sky130_fd_pr__res_high_po  w=1.0  l=29.57
xtimerminus23   minus22        minus23        vss            sky130_fd_pr__res_high_po  w=1.0  l=29.57
xtimerminus24   minus23        minus24        vss            sky130_fd_pr__res_high_po  w=1.0  l=29.57
xtimerminus25   minus24        minus25        vss            sky130_fd_pr__res_high_po  w=1.0  l=29.57
xtimerminus26   minus25        minus26        vss            sky130_fd_pr__res_high_po  w=1.0  l=29.57
xtimerminus27   minus26        minus27        vss            sky130_fd_pr__res_high_po  w=1.0  l=29.57
xtimerminus28   minus27        minus28        vss            sky130_fd_pr__res_high_po  w=1.0  l=29.57
xtimerminus29   minus28        minus29        vss            sky130_fd_pr__res_high_po  w=1.0  l=29.57
xtimerminus30   minus29        minus30        vss            sky130_fd_pr__res_high_po  w=1.0  l=29.57
xtimerminus31   minus30        minus31        vss            sky130_fd_pr__res_high_po  w=1.0  l=29.57
xtimerminus32   minus31        minus32        vss            sky130_fd_pr__res_high_po  w=1.0  l=29.57
xtimerminus33   minus32        minus33        vss            sky130_fd_pr__res_high_po  w=1.0  l=29.57
xtimerminus34   minus33        minus34        vss            sky130_fd_pr__res_high_po  w=1.0  l=29.57
xtimerminus35   minus34        minus35        vss            sky130_fd_pr__res_high_po  w=1.0  l=29.57
xtimerminus36   minus35        minus36        vss            sky130_fd_pr__res_high_po  w=1.0  l=29.57
xtimerminus37   minus36        minus37        vss            sky130_fd_pr__res_high_po  w=1.0  l=29.57
xtimerminus38   minus37        minus38        vss            sky130_fd_pr__res_high_po  w=1.0  l=29.57
xtimerminus39   minus38        minus39        vss            sky130_fd_pr__res_high_po  w=1.0  l=29.57
xtimerminus40   minus39        minus40        vss            sky130_fd_pr__res_high_po  w=1.0  l=29.57
xtrimminus      minus40        feedminus      vss            sky130_fd_pr__res_high_po  w=1.0  l=25.79

* ----------------------------------------------------------------------------
* Switches
* ----------------------------------------------------------------------------
* Unity gain, each output to its own side's input, 190 ohm in the
* precharge path
xunityplus      vgp            unity          outn           vss    sky130_fd_pr__nfet_01v8  w=10    l=0.15 nf=1  ad=2.9    as=2.9    pd=20.58  ps=20.58
xunityminus     vgn            unity          outp           vss    sky130_fd_pr__nfet_01v8  w=10    l=0.15 nf=1  ad=2.9    as=2.9    pd=20.58  ps=20.58

* Array short, about 5 ns with the code-31 array
xshortplus      platep         short          vgp            vss    sky130_fd_pr__nfet_01v8  w=4     l=0.15 nf=1  ad=1.16   as=1.16   pd=8.58   ps=8.58
xshortminus     platen         short          vgn            vss    sky130_fd_pr__nfet_01v8  w=4     l=0.15 nf=1  ad=1.16   as=1.16   pd=8.58   ps=8.58

* Precharge to the taps. At vdd/2, 1.7 V, -40 C the NMOS is barely on and
* the PMOS is off, hence 80 um for 0.6 kohm.
xchargeplusn    platep         charge         taphigh        vss    sky130_fd_pr__nfet_01v8  w=80    l=0.15 nf=8  ad=11.6   as=14.5   pd=82.32  ps=102.9
xchargeplusp    platep         charge_bar     taphigh        vdd    sky130_fd_pr__pfet_01v8  w=20    l=0.15 nf=2  ad=2.9    as=5.8    pd=20.58  ps=41.16
xchargeminus    platen         charge         taplow         vss    sky130_fd_pr__nfet_01v8  w=20    l=0.15 nf=2  ad=2.9    as=5.8    pd=20.58  ps=41.16

* Output plates to the OTA, with a PMOS on the vdd/2 side
xconnectplusn   platep         connect        outn           vss    sky130_fd_pr__nfet_01v8  w=10    l=0.15 nf=1  ad=2.9    as=2.9    pd=20.58  ps=20.58
xconnectplusp   platep         connect_bar    outn           vdd    sky130_fd_pr__pfet_01v8  w=10    l=0.15 nf=1  ad=2.9    as=2.9    pd=20.58  ps=20.58
xconnectminus   platen         connect        outp           vss    sky130_fd_pr__nfet_01v8  w=10    l=0.15 nf=1  ad=2.9    as=2.9    pd=20.58  ps=20.58

* Resistor ends. 190 ohm at 1.7 V, -40 C in series with 422 kohm.
xjoinplus       feedplus       connect        vgp            vss    sky130_fd_pr__nfet_01v8  w=10    l=0.15 nf=1  ad=2.9    as=2.9    pd=20.58  ps=20.58
xjoinminus      feedminus      connect        vgn            vss    sky130_fd_pr__nfet_01v8  w=10    l=0.15 nf=1  ad=2.9    as=2.9    pd=20.58  ps=20.58
xrestplus       feedplus       rest           vcm            vss    sky130_fd_pr__nfet_01v8  w=10    l=0.15 nf=1  ad=2.9    as=2.9    pd=20.58  ps=20.58
xrestminus      feedminus      rest           vcm            vss    sky130_fd_pr__nfet_01v8  w=10    l=0.15 nf=1  ad=2.9    as=2.9    pd=20.58  ps=20.58

* ----------------------------------------------------------------------------
* Unity-gain damping
* ----------------------------------------------------------------------------
* In unity gain the OTA has a feedback factor of 1 and no resistive load, which
* left it 57 deg of differential margin at ff, 105 C with the OTA's first
* compensation. A series RC across the virtual grounds, behind the 190 ohm
* unity switches, lowers the feedback above 10 MHz; with it the unity-gain
* cases keep at least 78.7 deg at the three corners (design notes, timer OTA
* in unity gain). It must be open through integrate, where it would take
* charge from the arrays.

* Switches, 190 ohm each at 1.7 V, -40 C
xdampingplus    vgp            damping        damping_plus   vss    sky130_fd_pr__nfet_01v8  w=10    l=0.15 nf=1  ad=2.9    as=2.9    pd=20.58  ps=20.58
xdampingminus   vgn            damping        damping_minus  vss    sky130_fd_pr__nfet_01v8  w=10    l=0.15 nf=1  ad=2.9    as=2.9    pd=20.58  ps=20.58

* 460 ohm and 20 pF, about 0.7 kohm in all with the switches, chosen at ff
* where the margin is least; a smaller capacitor loses margin there. Sixteen
* 25 um units, as the kit's generator draws at most 30 um. The strip is
* 0.51 um long because the generator's 0.5 um strip fails Magic's P+ poly.1a.
xdampingres     damping_plus   damping_mid    vss            sky130_fd_pr__res_high_po  w=1.0  l=0.51
xdampingcap01   damping_mid    damping_minus  sky130_fd_pr__cap_mim_m3_1  w=25  l=25
xdampingcap02   damping_mid    damping_minus  sky130_fd_pr__cap_mim_m3_1  w=25  l=25
xdampingcap03   damping_mid    damping_minus  sky130_fd_pr__cap_mim_m3_1  w=25  l=25
xdampingcap04   damping_mid    damping_minus  sky130_fd_pr__cap_mim_m3_1  w=25  l=25
xdampingcap05   damping_mid    damping_minus  sky130_fd_pr__cap_mim_m3_1  w=25  l=25
xdampingcap06   damping_mid    damping_minus  sky130_fd_pr__cap_mim_m3_1  w=25  l=25
xdampingcap07   damping_mid    damping_minus  sky130_fd_pr__cap_mim_m3_1  w=25  l=25
xdampingcap08   damping_mid    damping_minus  sky130_fd_pr__cap_mim_m3_1  w=25  l=25
xdampingcap09   damping_mid    damping_minus  sky130_fd_pr__cap_mim_m3_1  w=25  l=25
xdampingcap10   damping_mid    damping_minus  sky130_fd_pr__cap_mim_m3_1  w=25  l=25
xdampingcap11   damping_mid    damping_minus  sky130_fd_pr__cap_mim_m3_1  w=25  l=25
xdampingcap12   damping_mid    damping_minus  sky130_fd_pr__cap_mim_m3_1  w=25  l=25
xdampingcap13   damping_mid    damping_minus  sky130_fd_pr__cap_mim_m3_1  w=25  l=25
xdampingcap14   damping_mid    damping_minus  sky130_fd_pr__cap_mim_m3_1  w=25  l=25
xdampingcap15   damping_mid    damping_minus  sky130_fd_pr__cap_mim_m3_1  w=25  l=25
xdampingcap16   damping_mid    damping_minus  sky130_fd_pr__cap_mim_m3_1  w=25  l=25

* ----------------------------------------------------------------------------
* Capacitor arrays
* ----------------------------------------------------------------------------
* 25.5 fixed units, half a unit fewer than the filter bank, so the search
* rounds to the nearest code. Top plate (c0) on the virtual ground.

* Plus side, fixed
xfixedplus01    vgp            platep         sky130_fd_pr__cap_mim_m3_1  w=9.25  l=9.25
xfixedplus02    vgp            platep         sky130_fd_pr__cap_mim_m3_1  w=9.25  l=9.25
xfixedplus03    vgp            platep         sky130_fd_pr__cap_mim_m3_1  w=9.25  l=9.25
xfixedplus04    vgp            platep         sky130_fd_pr__cap_mim_m3_1  w=9.25  l=9.25
xfixedplus05    vgp            platep         sky130_fd_pr__cap_mim_m3_1  w=9.25  l=9.25
xfixedplus06    vgp            platep         sky130_fd_pr__cap_mim_m3_1  w=9.25  l=9.25
xfixedplus07    vgp            platep         sky130_fd_pr__cap_mim_m3_1  w=9.25  l=9.25
xfixedplus08    vgp            platep         sky130_fd_pr__cap_mim_m3_1  w=9.25  l=9.25
xfixedplus09    vgp            platep         sky130_fd_pr__cap_mim_m3_1  w=9.25  l=9.25
xfixedplus10    vgp            platep         sky130_fd_pr__cap_mim_m3_1  w=9.25  l=9.25
xfixedplus11    vgp            platep         sky130_fd_pr__cap_mim_m3_1  w=9.25  l=9.25
xfixedplus12    vgp            platep         sky130_fd_pr__cap_mim_m3_1  w=9.25  l=9.25
xfixedplus13    vgp            platep         sky130_fd_pr__cap_mim_m3_1  w=9.25  l=9.25
xfixedplus14    vgp            platep         sky130_fd_pr__cap_mim_m3_1  w=9.25  l=9.25
xfixedplus15    vgp            platep         sky130_fd_pr__cap_mim_m3_1  w=9.25  l=9.25
xfixedplus16    vgp            platep         sky130_fd_pr__cap_mim_m3_1  w=9.25  l=9.25
xfixedplus17    vgp            platep         sky130_fd_pr__cap_mim_m3_1  w=9.25  l=9.25
xfixedplus18    vgp            platep         sky130_fd_pr__cap_mim_m3_1  w=9.25  l=9.25
xfixedplus19    vgp            platep         sky130_fd_pr__cap_mim_m3_1  w=9.25  l=9.25
xfixedplus20    vgp            platep         sky130_fd_pr__cap_mim_m3_1  w=9.25  l=9.25
xfixedplus21    vgp            platep         sky130_fd_pr__cap_mim_m3_1  w=9.25  l=9.25
xfixedplus22    vgp            platep         sky130_fd_pr__cap_mim_m3_1  w=9.25  l=9.25
xfixedplus23    vgp            platep         sky130_fd_pr__cap_mim_m3_1  w=9.25  l=9.25
xfixedplus24    vgp            platep         sky130_fd_pr__cap_mim_m3_1  w=9.25  l=9.25
xfixedplus25    vgp            platep         sky130_fd_pr__cap_mim_m3_1  w=9.25  l=9.25
* Half capacitance, with the 0.15 um edge counted
xhalfplus       vgp            platep         sky130_fd_pr__cap_mim_m3_1  w=9.25  l=4.55

* Plus side, switched bits, each with the same Ron times C

* bit 0, 1 unit
xseriesplus0    unitplus0      select0        vgp            vss    sky130_fd_pr__nfet_01v8  w=0.75  l=0.15 nf=1  ad=0.2175 as=0.2175 pd=2.08   ps=2.08
xshortnplus0    unitplus0      deselect0      platep         vss    sky130_fd_pr__nfet_01v8  w=0.42  l=0.15 nf=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xshortpplus0    unitplus0      select0        platep         vdd    sky130_fd_pr__pfet_01v8  w=0.42  l=0.15 nf=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xunitplus0_01   unitplus0      platep         sky130_fd_pr__cap_mim_m3_1  w=9.25  l=9.25

* bit 1, 2 units
xseriesplus1    unitplus1      select1        vgp            vss    sky130_fd_pr__nfet_01v8  w=1.5   l=0.15 nf=1  ad=0.435  as=0.435  pd=3.58   ps=3.58
xshortnplus1    unitplus1      deselect1      platep         vss    sky130_fd_pr__nfet_01v8  w=0.42  l=0.15 nf=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xshortpplus1    unitplus1      select1        platep         vdd    sky130_fd_pr__pfet_01v8  w=0.42  l=0.15 nf=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xunitplus1_01   unitplus1      platep         sky130_fd_pr__cap_mim_m3_1  w=9.25  l=9.25
xunitplus1_02   unitplus1      platep         sky130_fd_pr__cap_mim_m3_1  w=9.25  l=9.25

* bit 2, 4 units
xseriesplus2    unitplus2      select2        vgp            vss    sky130_fd_pr__nfet_01v8  w=3     l=0.15 nf=2  ad=0.435  as=0.87   pd=3.58   ps=7.16
xshortnplus2    unitplus2      deselect2      platep         vss    sky130_fd_pr__nfet_01v8  w=0.42  l=0.15 nf=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xshortpplus2    unitplus2      select2        platep         vdd    sky130_fd_pr__pfet_01v8  w=0.42  l=0.15 nf=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xunitplus2_01   unitplus2      platep         sky130_fd_pr__cap_mim_m3_1  w=9.25  l=9.25
xunitplus2_02   unitplus2      platep         sky130_fd_pr__cap_mim_m3_1  w=9.25  l=9.25
xunitplus2_03   unitplus2      platep         sky130_fd_pr__cap_mim_m3_1  w=9.25  l=9.25
xunitplus2_04   unitplus2      platep         sky130_fd_pr__cap_mim_m3_1  w=9.25  l=9.25

* bit 3, 8 units
xseriesplus3    unitplus3      select3        vgp            vss    sky130_fd_pr__nfet_01v8  w=6     l=0.15 nf=4  ad=0.87   as=1.305  pd=7.16   ps=10.74
xshortnplus3    unitplus3      deselect3      platep         vss    sky130_fd_pr__nfet_01v8  w=0.42  l=0.15 nf=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xshortpplus3    unitplus3      select3        platep         vdd    sky130_fd_pr__pfet_01v8  w=0.42  l=0.15 nf=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xunitplus3_01   unitplus3      platep         sky130_fd_pr__cap_mim_m3_1  w=9.25  l=9.25
xunitplus3_02   unitplus3      platep         sky130_fd_pr__cap_mim_m3_1  w=9.25  l=9.25
xunitplus3_03   unitplus3      platep         sky130_fd_pr__cap_mim_m3_1  w=9.25  l=9.25
xunitplus3_04   unitplus3      platep         sky130_fd_pr__cap_mim_m3_1  w=9.25  l=9.25
xunitplus3_05   unitplus3      platep         sky130_fd_pr__cap_mim_m3_1  w=9.25  l=9.25
xunitplus3_06   unitplus3      platep         sky130_fd_pr__cap_mim_m3_1  w=9.25  l=9.25
xunitplus3_07   unitplus3      platep         sky130_fd_pr__cap_mim_m3_1  w=9.25  l=9.25
xunitplus3_08   unitplus3      platep         sky130_fd_pr__cap_mim_m3_1  w=9.25  l=9.25

* bit 4, 16 units
xseriesplus4    unitplus4      select4        vgp            vss    sky130_fd_pr__nfet_01v8  w=12    l=0.15 nf=8  ad=1.74   as=2.175  pd=14.32  ps=17.9
xshortnplus4    unitplus4      deselect4      platep         vss    sky130_fd_pr__nfet_01v8  w=0.42  l=0.15 nf=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xshortpplus4    unitplus4      select4        platep         vdd    sky130_fd_pr__pfet_01v8  w=0.42  l=0.15 nf=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xunitplus4_01   unitplus4      platep         sky130_fd_pr__cap_mim_m3_1  w=9.25  l=9.25
xunitplus4_02   unitplus4      platep         sky130_fd_pr__cap_mim_m3_1  w=9.25  l=9.25
xunitplus4_03   unitplus4      platep         sky130_fd_pr__cap_mim_m3_1  w=9.25  l=9.25
xunitplus4_04   unitplus4      platep         sky130_fd_pr__cap_mim_m3_1  w=9.25  l=9.25
xunitplus4_05   unitplus4      platep         sky130_fd_pr__cap_mim_m3_1  w=9.25  l=9.25
xunitplus4_06   unitplus4      platep         sky130_fd_pr__cap_mim_m3_1  w=9.25  l=9.25
xunitplus4_07   unitplus4      platep         sky130_fd_pr__cap_mim_m3_1  w=9.25  l=9.25
xunitplus4_08   unitplus4      platep         sky130_fd_pr__cap_mim_m3_1  w=9.25  l=9.25
xunitplus4_09   unitplus4      platep         sky130_fd_pr__cap_mim_m3_1  w=9.25  l=9.25
xunitplus4_10   unitplus4      platep         sky130_fd_pr__cap_mim_m3_1  w=9.25  l=9.25
xunitplus4_11   unitplus4      platep         sky130_fd_pr__cap_mim_m3_1  w=9.25  l=9.25
xunitplus4_12   unitplus4      platep         sky130_fd_pr__cap_mim_m3_1  w=9.25  l=9.25
xunitplus4_13   unitplus4      platep         sky130_fd_pr__cap_mim_m3_1  w=9.25  l=9.25
xunitplus4_14   unitplus4      platep         sky130_fd_pr__cap_mim_m3_1  w=9.25  l=9.25
xunitplus4_15   unitplus4      platep         sky130_fd_pr__cap_mim_m3_1  w=9.25  l=9.25
xunitplus4_16   unitplus4      platep         sky130_fd_pr__cap_mim_m3_1  w=9.25  l=9.25

* Minus side, fixed
xfixedminus01   vgn            platen         sky130_fd_pr__cap_mim_m3_1  w=9.25  l=9.25
xfixedminus02   vgn            platen         sky130_fd_pr__cap_mim_m3_1  w=9.25  l=9.25
xfixedminus03   vgn            platen         sky130_fd_pr__cap_mim_m3_1  w=9.25  l=9.25
xfixedminus04   vgn            platen         sky130_fd_pr__cap_mim_m3_1  w=9.25  l=9.25
xfixedminus05   vgn            platen         sky130_fd_pr__cap_mim_m3_1  w=9.25  l=9.25
xfixedminus06   vgn            platen         sky130_fd_pr__cap_mim_m3_1  w=9.25  l=9.25
xfixedminus07   vgn            platen         sky130_fd_pr__cap_mim_m3_1  w=9.25  l=9.25
xfixedminus08   vgn            platen         sky130_fd_pr__cap_mim_m3_1  w=9.25  l=9.25
xfixedminus09   vgn            platen         sky130_fd_pr__cap_mim_m3_1  w=9.25  l=9.25
xfixedminus10   vgn            platen         sky130_fd_pr__cap_mim_m3_1  w=9.25  l=9.25
xfixedminus11   vgn            platen         sky130_fd_pr__cap_mim_m3_1  w=9.25  l=9.25
xfixedminus12   vgn            platen         sky130_fd_pr__cap_mim_m3_1  w=9.25  l=9.25
xfixedminus13   vgn            platen         sky130_fd_pr__cap_mim_m3_1  w=9.25  l=9.25
xfixedminus14   vgn            platen         sky130_fd_pr__cap_mim_m3_1  w=9.25  l=9.25
xfixedminus15   vgn            platen         sky130_fd_pr__cap_mim_m3_1  w=9.25  l=9.25
xfixedminus16   vgn            platen         sky130_fd_pr__cap_mim_m3_1  w=9.25  l=9.25
xfixedminus17   vgn            platen         sky130_fd_pr__cap_mim_m3_1  w=9.25  l=9.25
xfixedminus18   vgn            platen         sky130_fd_pr__cap_mim_m3_1  w=9.25  l=9.25
xfixedminus19   vgn            platen         sky130_fd_pr__cap_mim_m3_1  w=9.25  l=9.25
xfixedminus20   vgn            platen         sky130_fd_pr__cap_mim_m3_1  w=9.25  l=9.25
xfixedminus21   vgn            platen         sky130_fd_pr__cap_mim_m3_1  w=9.25  l=9.25
xfixedminus22   vgn            platen         sky130_fd_pr__cap_mim_m3_1  w=9.25  l=9.25
xfixedminus23   vgn            platen         sky130_fd_pr__cap_mim_m3_1  w=9.25  l=9.25
xfixedminus24   vgn            platen         sky130_fd_pr__cap_mim_m3_1  w=9.25  l=9.25
xfixedminus25   vgn            platen         sky130_fd_pr__cap_mim_m3_1  w=9.25  l=9.25
* Half capacitance, with the 0.15 um edge counted
xhalfminus      vgn            platen         sky130_fd_pr__cap_mim_m3_1  w=9.25  l=4.55

* Minus side, switched bits, each with the same Ron times C

* bit 0, 1 unit
xseriesminus0   unitminus0     select0        vgn            vss    sky130_fd_pr__nfet_01v8  w=0.75  l=0.15 nf=1  ad=0.2175 as=0.2175 pd=2.08   ps=2.08
xshortnminus0   unitminus0     deselect0      platen         vss    sky130_fd_pr__nfet_01v8  w=0.42  l=0.15 nf=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xshortpminus0   unitminus0     select0        platen         vdd    sky130_fd_pr__pfet_01v8  w=0.42  l=0.15 nf=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xunitminus0_01  unitminus0     platen         sky130_fd_pr__cap_mim_m3_1  w=9.25  l=9.25

* bit 1, 2 units
xseriesminus1   unitminus1     select1        vgn            vss    sky130_fd_pr__nfet_01v8  w=1.5   l=0.15 nf=1  ad=0.435  as=0.435  pd=3.58   ps=3.58
xshortnminus1   unitminus1     deselect1      platen         vss    sky130_fd_pr__nfet_01v8  w=0.42  l=0.15 nf=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xshortpminus1   unitminus1     select1        platen         vdd    sky130_fd_pr__pfet_01v8  w=0.42  l=0.15 nf=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xunitminus1_01  unitminus1     platen         sky130_fd_pr__cap_mim_m3_1  w=9.25  l=9.25
xunitminus1_02  unitminus1     platen         sky130_fd_pr__cap_mim_m3_1  w=9.25  l=9.25

* bit 2, 4 units
xseriesminus2   unitminus2     select2        vgn            vss    sky130_fd_pr__nfet_01v8  w=3     l=0.15 nf=2  ad=0.435  as=0.87   pd=3.58   ps=7.16
xshortnminus2   unitminus2     deselect2      platen         vss    sky130_fd_pr__nfet_01v8  w=0.42  l=0.15 nf=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xshortpminus2   unitminus2     select2        platen         vdd    sky130_fd_pr__pfet_01v8  w=0.42  l=0.15 nf=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xunitminus2_01  unitminus2     platen         sky130_fd_pr__cap_mim_m3_1  w=9.25  l=9.25
xunitminus2_02  unitminus2     platen         sky130_fd_pr__cap_mim_m3_1  w=9.25  l=9.25
xunitminus2_03  unitminus2     platen         sky130_fd_pr__cap_mim_m3_1  w=9.25  l=9.25
xunitminus2_04  unitminus2     platen         sky130_fd_pr__cap_mim_m3_1  w=9.25  l=9.25

* bit 3, 8 units
xseriesminus3   unitminus3     select3        vgn            vss    sky130_fd_pr__nfet_01v8  w=6     l=0.15 nf=4  ad=0.87   as=1.305  pd=7.16   ps=10.74
xshortnminus3   unitminus3     deselect3      platen         vss    sky130_fd_pr__nfet_01v8  w=0.42  l=0.15 nf=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xshortpminus3   unitminus3     select3        platen         vdd    sky130_fd_pr__pfet_01v8  w=0.42  l=0.15 nf=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xunitminus3_01  unitminus3     platen         sky130_fd_pr__cap_mim_m3_1  w=9.25  l=9.25
xunitminus3_02  unitminus3     platen         sky130_fd_pr__cap_mim_m3_1  w=9.25  l=9.25
xunitminus3_03  unitminus3     platen         sky130_fd_pr__cap_mim_m3_1  w=9.25  l=9.25
xunitminus3_04  unitminus3     platen         sky130_fd_pr__cap_mim_m3_1  w=9.25  l=9.25
xunitminus3_05  unitminus3     platen         sky130_fd_pr__cap_mim_m3_1  w=9.25  l=9.25
xunitminus3_06  unitminus3     platen         sky130_fd_pr__cap_mim_m3_1  w=9.25  l=9.25
xunitminus3_07  unitminus3     platen         sky130_fd_pr__cap_mim_m3_1  w=9.25  l=9.25
xunitminus3_08  unitminus3     platen         sky130_fd_pr__cap_mim_m3_1  w=9.25  l=9.25

* bit 4, 16 units
xseriesminus4   unitminus4     select4        vgn            vss    sky130_fd_pr__nfet_01v8  w=12    l=0.15 nf=8  ad=1.74   as=2.175  pd=14.32  ps=17.9
xshortnminus4   unitminus4     deselect4      platen         vss    sky130_fd_pr__nfet_01v8  w=0.42  l=0.15 nf=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xshortpminus4   unitminus4     select4        platen         vdd    sky130_fd_pr__pfet_01v8  w=0.42  l=0.15 nf=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xunitminus4_01  unitminus4     platen         sky130_fd_pr__cap_mim_m3_1  w=9.25  l=9.25
xunitminus4_02  unitminus4     platen         sky130_fd_pr__cap_mim_m3_1  w=9.25  l=9.25
xunitminus4_03  unitminus4     platen         sky130_fd_pr__cap_mim_m3_1  w=9.25  l=9.25
xunitminus4_04  unitminus4     platen         sky130_fd_pr__cap_mim_m3_1  w=9.25  l=9.25
xunitminus4_05  unitminus4     platen         sky130_fd_pr__cap_mim_m3_1  w=9.25  l=9.25
xunitminus4_06  unitminus4     platen         sky130_fd_pr__cap_mim_m3_1  w=9.25  l=9.25
xunitminus4_07  unitminus4     platen         sky130_fd_pr__cap_mim_m3_1  w=9.25  l=9.25
xunitminus4_08  unitminus4     platen         sky130_fd_pr__cap_mim_m3_1  w=9.25  l=9.25
xunitminus4_09  unitminus4     platen         sky130_fd_pr__cap_mim_m3_1  w=9.25  l=9.25
xunitminus4_10  unitminus4     platen         sky130_fd_pr__cap_mim_m3_1  w=9.25  l=9.25
xunitminus4_11  unitminus4     platen         sky130_fd_pr__cap_mim_m3_1  w=9.25  l=9.25
xunitminus4_12  unitminus4     platen         sky130_fd_pr__cap_mim_m3_1  w=9.25  l=9.25
xunitminus4_13  unitminus4     platen         sky130_fd_pr__cap_mim_m3_1  w=9.25  l=9.25
xunitminus4_14  unitminus4     platen         sky130_fd_pr__cap_mim_m3_1  w=9.25  l=9.25
xunitminus4_15  unitminus4     platen         sky130_fd_pr__cap_mim_m3_1  w=9.25  l=9.25
xunitminus4_16  unitminus4     platen         sky130_fd_pr__cap_mim_m3_1  w=9.25  l=9.25

.ends timer_core
