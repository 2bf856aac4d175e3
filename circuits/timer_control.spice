* ============================================================================
* timer_control.spice  Timer phase drivers, start-up boost and cross gate
* ============================================================================

.subckt timer_control en discharge precharge integrate decision ib_ota
+                     on off short charge charge_bar connect connect_bar unity rest
+                     cross damping vdd vss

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
* Unity-gain damping
* ----------------------------------------------------------------------------
* Gate of the core's series RC across the virtual grounds. It has its own
* driver, the unity gate's logic with a stronger pull-down, so the RC opens as
* soon as integrate rises and the unity node keeps its load. Driven from the
* unity node, the RC moved the crossing by 0.07 period at ff, 105 C.
xdampingp1      damping_upper  hold_slow      vdd            vdd    sky130_fd_pr__pfet_01v8  w=1.68  l=0.15 nf=1  ad=0.4872 as=0.4872 pd=3.94   ps=3.94
xdampingp2      damping        integrate_on   damping_upper  vdd    sky130_fd_pr__pfet_01v8  w=1.68  l=0.15 nf=1  ad=0.4872 as=0.4872 pd=3.94   ps=3.94
xdampingn1      damping        hold_slow      vss            vss    sky130_fd_pr__nfet_01v8  w=0.42  l=0.15 nf=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xdampingn2      damping        integrate_on   vss            vss    sky130_fd_pr__nfet_01v8  w=2     l=0.15 nf=1  ad=0.58   as=0.58   pd=4.58   ps=4.58

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------
* Estimates
cwirecross      cross          vss            5f
cwireshort      short          vss            5f
cwirecharge     charge         vss            10f
cwirechargebar  charge_bar     vss            5f
cwireconnect    connect        vss            10f
cwireconnectbar connect_bar    vss            5f
cwireunity      unity          vss            5f
cwirerest       rest           vss            5f
cwiredamping    damping        vss            5f

.ends timer_control
