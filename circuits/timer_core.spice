* ============================================================================
* timer_core.spice  Replica RC integrator timer with phase switches
* ============================================================================

.subckt timer_core vcm ib_ota ib_cmp en discharge precharge integrate
+                  code0 code1 code2 code3 code4 cross vdd vss

* ----------------------------------------------------------------------------
* Input inverters
* ----------------------------------------------------------------------------
xenablep        off            en             vdd            vdd    sky130_fd_pr__pfet_01v8  w=0.84  l=0.15 nf=1  ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xenablen        off            en             vss            vss    sky130_fd_pr__nfet_01v8  w=0.42  l=0.15 nf=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xonp            on             off            vdd            vdd    sky130_fd_pr__pfet_01v8  w=0.84  l=0.15 nf=1  ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xonn            on             off            vss            vss    sky130_fd_pr__nfet_01v8  w=0.42  l=0.15 nf=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xdischargep     discharge_bar  discharge      vdd            vdd    sky130_fd_pr__pfet_01v8  w=0.84  l=0.15 nf=1  ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xdischargen     discharge_bar  discharge      vss            vss    sky130_fd_pr__nfet_01v8  w=0.42  l=0.15 nf=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xprechargep     precharge_bar  precharge      vdd            vdd    sky130_fd_pr__pfet_01v8  w=0.84  l=0.15 nf=1  ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xprechargen     precharge_bar  precharge      vss            vss    sky130_fd_pr__nfet_01v8  w=0.42  l=0.15 nf=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xintegratep     integrate_bar  integrate      vdd            vdd    sky130_fd_pr__pfet_01v8  w=0.84  l=0.15 nf=1  ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xintegraten     integrate_bar  integrate      vss            vss    sky130_fd_pr__nfet_01v8  w=0.42  l=0.15 nf=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42

* Code bits, as in the filter bank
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
* Phase timing
* ----------------------------------------------------------------------------
* Each switch closes through a slow inverter (long NMOS into a MIM load,
* about 7 ns) and opens at once, so every phase change breaks before it makes.

* Discharge
xdischargebp    discharge_on   discharge_bar  vdd            vdd    sky130_fd_pr__pfet_01v8  w=0.84  l=0.15 nf=1  ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xdischargebn    discharge_on   discharge_bar  vss            vss    sky130_fd_pr__nfet_01v8  w=0.42  l=0.15 nf=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xdischargesp    discharge_slow discharge_on   vdd            vdd    sky130_fd_pr__pfet_01v8  w=0.84  l=0.15 nf=1  ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xdischargesn    discharge_slow discharge_on   vss            vss    sky130_fd_pr__nfet_01v8  w=0.42  l=4    nf=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xdischargedelay discharge_slow vss            sky130_fd_pr__cap_mim_m3_1  w=6  l=6
xshortp1        short_mid      discharge_slow vdd            vdd    sky130_fd_pr__pfet_01v8  w=1.68  l=0.15 nf=1  ad=0.4872 as=0.4872 pd=3.94   ps=3.94
xshortp2        short          discharge_bar  short_mid      vdd    sky130_fd_pr__pfet_01v8  w=1.68  l=0.15 nf=1  ad=0.4872 as=0.4872 pd=3.94   ps=3.94
xshortn1        short          discharge_slow vss            vss    sky130_fd_pr__nfet_01v8  w=0.42  l=0.15 nf=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xshortn2        short          discharge_bar  vss            vss    sky130_fd_pr__nfet_01v8  w=0.42  l=0.15 nf=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42

* Precharge
xprechargebp    precharge_on   precharge_bar  vdd            vdd    sky130_fd_pr__pfet_01v8  w=0.84  l=0.15 nf=1  ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xprechargebn    precharge_on   precharge_bar  vss            vss    sky130_fd_pr__nfet_01v8  w=0.42  l=0.15 nf=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xprechargesp    precharge_slow precharge_on   vdd            vdd    sky130_fd_pr__pfet_01v8  w=0.84  l=0.15 nf=1  ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xprechargesn    precharge_slow precharge_on   vss            vss    sky130_fd_pr__nfet_01v8  w=0.42  l=4    nf=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xprechargedelay precharge_slow vss            sky130_fd_pr__cap_mim_m3_1  w=6  l=6
xchargep1       charge_mid     precharge_slow vdd            vdd    sky130_fd_pr__pfet_01v8  w=1.68  l=0.15 nf=1  ad=0.4872 as=0.4872 pd=3.94   ps=3.94
xchargep2       charge         precharge_bar  charge_mid     vdd    sky130_fd_pr__pfet_01v8  w=1.68  l=0.15 nf=1  ad=0.4872 as=0.4872 pd=3.94   ps=3.94
xchargen1       charge         precharge_slow vss            vss    sky130_fd_pr__nfet_01v8  w=0.42  l=0.15 nf=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xchargen2       charge         precharge_bar  vss            vss    sky130_fd_pr__nfet_01v8  w=0.42  l=0.15 nf=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xchargeip       charge_bar     charge         vdd            vdd    sky130_fd_pr__pfet_01v8  w=0.84  l=0.15 nf=1  ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xchargein       charge_bar     charge         vss            vss    sky130_fd_pr__nfet_01v8  w=0.42  l=0.15 nf=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42

* Integrate
xintegratebp    integrate_on   integrate_bar  vdd            vdd    sky130_fd_pr__pfet_01v8  w=0.84  l=0.15 nf=1  ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xintegratebn    integrate_on   integrate_bar  vss            vss    sky130_fd_pr__nfet_01v8  w=0.42  l=0.15 nf=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xintegratesp    integrate_slow integrate_on   vdd            vdd    sky130_fd_pr__pfet_01v8  w=0.84  l=0.15 nf=1  ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xintegratesn    integrate_slow integrate_on   vss            vss    sky130_fd_pr__nfet_01v8  w=0.42  l=4    nf=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xintegratedelay integrate_slow vss            sky130_fd_pr__cap_mim_m3_1  w=6  l=6
xconnectp1      connect_mid    integrate_slow vdd            vdd    sky130_fd_pr__pfet_01v8  w=1.68  l=0.15 nf=1  ad=0.4872 as=0.4872 pd=3.94   ps=3.94
xconnectp2      connect        integrate_bar  connect_mid    vdd    sky130_fd_pr__pfet_01v8  w=1.68  l=0.15 nf=1  ad=0.4872 as=0.4872 pd=3.94   ps=3.94
xconnectn1      connect        integrate_slow vss            vss    sky130_fd_pr__nfet_01v8  w=0.42  l=0.15 nf=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xconnectn2      connect        integrate_bar  vss            vss    sky130_fd_pr__nfet_01v8  w=0.42  l=0.15 nf=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xconnectip      connect_bar    connect        vdd            vdd    sky130_fd_pr__pfet_01v8  w=0.84  l=0.15 nf=1  ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xconnectin      connect_bar    connect        vss            vss    sky130_fd_pr__nfet_01v8  w=0.42  l=0.15 nf=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42

* Unity gain and resistor rest, closed after integrate falls
xholdsp         hold_slow      integrate_bar  vdd            vdd    sky130_fd_pr__pfet_01v8  w=0.84  l=0.15 nf=1  ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xholdsn         hold_slow      integrate_bar  vss            vss    sky130_fd_pr__nfet_01v8  w=0.42  l=4    nf=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xholddelay      hold_slow      vss            sky130_fd_pr__cap_mim_m3_1  w=6  l=6
xunityp1        unity_mid      hold_slow      vdd            vdd    sky130_fd_pr__pfet_01v8  w=1.68  l=0.15 nf=1  ad=0.4872 as=0.4872 pd=3.94   ps=3.94
xunityp2        unity          integrate_on   unity_mid      vdd    sky130_fd_pr__pfet_01v8  w=1.68  l=0.15 nf=1  ad=0.4872 as=0.4872 pd=3.94   ps=3.94
xunityn1        unity          hold_slow      vss            vss    sky130_fd_pr__nfet_01v8  w=0.42  l=0.15 nf=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xunityn2        unity          integrate_on   vss            vss    sky130_fd_pr__nfet_01v8  w=0.42  l=0.15 nf=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xrestp1         rest_upper     hold_slow      vdd            vdd    sky130_fd_pr__pfet_01v8  w=2.52  l=0.15 nf=1  ad=0.7308 as=0.7308 pd=5.62   ps=5.62
xrestp2         rest_lower     integrate_on   rest_upper     vdd    sky130_fd_pr__pfet_01v8  w=2.52  l=0.15 nf=1  ad=0.7308 as=0.7308 pd=5.62   ps=5.62
xrestp3         rest           off            rest_lower     vdd    sky130_fd_pr__pfet_01v8  w=2.52  l=0.15 nf=1  ad=0.7308 as=0.7308 pd=5.62   ps=5.62
xrestn1         rest           hold_slow      vss            vss    sky130_fd_pr__nfet_01v8  w=0.42  l=0.15 nf=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xrestn2         rest           integrate_on   vss            vss    sky130_fd_pr__nfet_01v8  w=0.42  l=0.15 nf=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xrestn3         rest           off            vss            vss    sky130_fd_pr__nfet_01v8  w=0.42  l=0.15 nf=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42

* Cross gate. The comparator is ignored for about 40 ns after integrate
* rises, while the OTA takes over the plates from the taps.
xlatep          late_bar       integrate_on   vdd            vdd    sky130_fd_pr__pfet_01v8  w=0.84  l=0.15 nf=1  ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xlaten          late_bar       integrate_on   vss            vss    sky130_fd_pr__nfet_01v8  w=0.42  l=8    nf=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xlatedelay      late_bar       vss            sky130_fd_pr__cap_mim_m3_1  w=12  l=12
xdecisionp      decision_bar   decision       vdd            vdd    sky130_fd_pr__pfet_01v8  w=0.84  l=0.15 nf=1  ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xdecisionn      decision_bar   decision       vss            vss    sky130_fd_pr__nfet_01v8  w=0.42  l=0.15 nf=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xcrossp1        cross_upper    decision_bar   vdd            vdd    sky130_fd_pr__pfet_01v8  w=2.52  l=0.15 nf=1  ad=0.7308 as=0.7308 pd=5.62   ps=5.62
xcrossp2        cross_lower    late_bar       cross_upper    vdd    sky130_fd_pr__pfet_01v8  w=2.52  l=0.15 nf=1  ad=0.7308 as=0.7308 pd=5.62   ps=5.62
xcrossp3        cross          integrate_bar  cross_lower    vdd    sky130_fd_pr__pfet_01v8  w=2.52  l=0.15 nf=1  ad=0.7308 as=0.7308 pd=5.62   ps=5.62
xcrossn1        cross          decision_bar   vss            vss    sky130_fd_pr__nfet_01v8  w=0.42  l=0.15 nf=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xcrossn2        cross          late_bar       vss            vss    sky130_fd_pr__nfet_01v8  w=0.42  l=0.15 nf=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xcrossn3        cross          integrate_bar  vss            vss    sky130_fd_pr__nfet_01v8  w=0.42  l=0.15 nf=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42

* ----------------------------------------------------------------------------
* Start-up boost
* ----------------------------------------------------------------------------
* The OTA's mirror gates hold about 18 pF and start at vdd, and 10 uA alone
* takes 1.5 us to bias them. An extra sink on ib_ota for about 140 ns after
* en rises brings the OTA up inside the first discharge.
* A longer or stronger boost overcharges the OTA's fold sink gate. At ss,
* -40 C the outputs then rise until the input pair runs out of headroom, and
* in unity gain they stay high, so the boost stops short of full bias.

* Delay, reset through the PMOS while off. An RC delay stretches at high
* resistance and cold, where the OTA also needs the longer boost.
xsettlingreset  settling       on             vdd            vdd    sky130_fd_pr__pfet_01v8  w=0.84  l=0.15 nf=1  ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xsettlingdelay1 settling       settling1      vss            sky130_fd_pr__res_high_po  w=1.0  l=122
xsettlingdelay2 settling1      settling2      vss            sky130_fd_pr__res_high_po  w=1.0  l=122
xsettlingdelay3 settling2      settling3      vss            sky130_fd_pr__res_high_po  w=1.0  l=122
xsettlingdelay4 settling3      settling_drain vss            sky130_fd_pr__res_high_po  w=1.0  l=122
xsettlingswitch settling_drain on             vss            vss    sky130_fd_pr__nfet_01v8  w=0.42  l=0.15 nf=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xsettlingcap    settling       vss            sky130_fd_pr__cap_mim_m3_1  w=24  l=24
xsettledp       settled        settling       vdd            vdd    sky130_fd_pr__pfet_01v8  w=0.84  l=0.15 nf=1  ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xsettledn       settled        settling       vss            vss    sky130_fd_pr__nfet_01v8  w=0.42  l=0.15 nf=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42

* Boost while on and not yet settled
xboostp1        boost_upper    off            vdd            vdd    sky130_fd_pr__pfet_01v8  w=1.68  l=0.15 nf=1  ad=0.4872 as=0.4872 pd=3.94   ps=3.94
xboostp2        boost          settled        boost_upper    vdd    sky130_fd_pr__pfet_01v8  w=1.68  l=0.15 nf=1  ad=0.4872 as=0.4872 pd=3.94   ps=3.94
xboostn1        boost          off            vss            vss    sky130_fd_pr__nfet_01v8  w=0.42  l=0.15 nf=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xboostn2        boost          settled        vss            vss    sky130_fd_pr__nfet_01v8  w=0.42  l=0.15 nf=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42

* Sink, 12 kohm, 45 to 80 uA at tt
xboostload      ib_ota         boost_drain    vss            sky130_fd_pr__res_high_po  w=1.0  l=36
xboostsink      boost_drain    boost          vss            vss    sky130_fd_pr__nfet_01v8  w=4     l=0.15 nf=1  ad=1.16   as=1.16   pd=8.58   ps=8.58

* ----------------------------------------------------------------------------
* Amplifiers
* ----------------------------------------------------------------------------
* The comparator reads the output plates, which hold the taps through
* precharge, so its output is already low when integrate rises.
xota            vgp            vgn            outp           outn           vcm  ib_ota  on  vdd  vss  ota
xcomparator     platen         platep         decision       ib_cmp         on   vdd  vss  comparator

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
* 40 filter segments of 10.0 kohm plus a trim segment per side, 20.15 Ra in
* all. The trim puts code 12 at 77.07 periods at tt, comparator and switch
* delays included. The tap end never switches, so the resistor's own
* capacitance stays charged and adds no delay. The virtual-ground end rests
* on vcm outside integrate, where the two sides' currents cancel.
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
xtrimplus       plus40         feedplus       vss            sky130_fd_pr__res_high_po  w=1.0  l=8.187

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
xtrimminus      minus40        feedminus      vss            sky130_fd_pr__res_high_po  w=1.0  l=8.187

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

* Resistor ends. 190 ohm at 1.7 V, -40 C in series with 403 kohm.
xjoinplus       feedplus       connect        vgp            vss    sky130_fd_pr__nfet_01v8  w=10    l=0.15 nf=1  ad=2.9    as=2.9    pd=20.58  ps=20.58
xjoinminus      feedminus      connect        vgn            vss    sky130_fd_pr__nfet_01v8  w=10    l=0.15 nf=1  ad=2.9    as=2.9    pd=20.58  ps=20.58
xrestplus       feedplus       rest           vcm            vss    sky130_fd_pr__nfet_01v8  w=10    l=0.15 nf=1  ad=2.9    as=2.9    pd=20.58  ps=20.58
xrestminus      feedminus      rest           vcm            vss    sky130_fd_pr__nfet_01v8  w=10    l=0.15 nf=1  ad=2.9    as=2.9    pd=20.58  ps=20.58

* ----------------------------------------------------------------------------
* Capacitor arrays
* ----------------------------------------------------------------------------
* 29.5 fixed units, half a unit fewer than the filter bank, so the search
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
xfixedplus26    vgp            platep         sky130_fd_pr__cap_mim_m3_1  w=9.25  l=9.25
xfixedplus27    vgp            platep         sky130_fd_pr__cap_mim_m3_1  w=9.25  l=9.25
xfixedplus28    vgp            platep         sky130_fd_pr__cap_mim_m3_1  w=9.25  l=9.25
xfixedplus29    vgp            platep         sky130_fd_pr__cap_mim_m3_1  w=9.25  l=9.25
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
xfixedminus26   vgn            platen         sky130_fd_pr__cap_mim_m3_1  w=9.25  l=9.25
xfixedminus27   vgn            platen         sky130_fd_pr__cap_mim_m3_1  w=9.25  l=9.25
xfixedminus28   vgn            platen         sky130_fd_pr__cap_mim_m3_1  w=9.25  l=9.25
xfixedminus29   vgn            platen         sky130_fd_pr__cap_mim_m3_1  w=9.25  l=9.25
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

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------
* Estimates. The plates carry the bottom-plate parasitic, 3 fF per unit.
cwirevgp        vgp            vss            20f
cwirevgn        vgn            vss            20f
cwireplatep     platep         vss            180f
cwireplaten     platen         vss            180f
cwireoutp       outp           vss            20f
cwireoutn       outn           vss            20f
cwiretaphigh    taphigh        vss            10f
cwiretaplow     taplow         vss            10f
cwirefeedp      feedplus       vss            5f
cwirefeedn      feedminus      vss            5f
cwirecross      cross          vss            5f
cwireunitplus0  unitplus0      vss            1f
cwireunitplus1  unitplus1      vss            1.5f
cwireunitplus2  unitplus2      vss            2.5f
cwireunitplus3  unitplus3      vss            4f
cwireunitplus4  unitplus4      vss            7f
cwireunitminus0 unitminus0     vss            1f
cwireunitminus1 unitminus1     vss            1.5f
cwireunitminus2 unitminus2     vss            2.5f
cwireunitminus3 unitminus3     vss            4f
cwireunitminus4 unitminus4     vss            7f


.ends timer_core
