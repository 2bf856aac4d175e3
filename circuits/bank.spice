* ============================================================================
* bank.spice  Five-bit binary MIM capacitor bank
* ============================================================================

.subckt bank top bot code0 code1 code2 code3 code4 vdd vss

* ----------------------------------------------------------------------------
* Code inputs
* ----------------------------------------------------------------------------
* Two inverters per bit, off is the inverse of the code and on drives the
* series switch.
xcodep0     off0    code0  vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  nf=1  ad=0.2436  as=0.2436  pd=2.26  ps=2.26  $ static code, minimum size
xcoden0     off0    code0  vss  vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  nf=1  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
xdrivep0    on0     off0   vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  nf=1  ad=0.2436  as=0.2436  pd=2.26  ps=2.26
xdriven0    on0     off0   vss  vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  nf=1  ad=0.1218  as=0.1218  pd=1.42  ps=1.42

xcodep1     off1    code1  vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  nf=1  ad=0.2436  as=0.2436  pd=2.26  ps=2.26
xcoden1     off1    code1  vss  vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  nf=1  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
xdrivep1    on1     off1   vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  nf=1  ad=0.2436  as=0.2436  pd=2.26  ps=2.26
xdriven1    on1     off1   vss  vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  nf=1  ad=0.1218  as=0.1218  pd=1.42  ps=1.42

xcodep2     off2    code2  vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  nf=1  ad=0.2436  as=0.2436  pd=2.26  ps=2.26
xcoden2     off2    code2  vss  vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  nf=1  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
xdrivep2    on2     off2   vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  nf=1  ad=0.2436  as=0.2436  pd=2.26  ps=2.26
xdriven2    on2     off2   vss  vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  nf=1  ad=0.1218  as=0.1218  pd=1.42  ps=1.42

xcodep3     off3    code3  vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  nf=1  ad=0.2436  as=0.2436  pd=2.26  ps=2.26
xcoden3     off3    code3  vss  vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  nf=1  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
xdrivep3    on3     off3   vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  nf=1  ad=0.2436  as=0.2436  pd=2.26  ps=2.26
xdriven3    on3     off3   vss  vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  nf=1  ad=0.1218  as=0.1218  pd=1.42  ps=1.42

xcodep4     off4    code4  vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  nf=1  ad=0.2436  as=0.2436  pd=2.26  ps=2.26
xcoden4     off4    code4  vss  vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  nf=1  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
xdrivep4    on4     off4   vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  nf=1  ad=0.2436  as=0.2436  pd=2.26  ps=2.26
xdriven4    on4     off4   vss  vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  nf=1  ad=0.1218  as=0.1218  pd=1.42  ps=1.42

* ----------------------------------------------------------------------------
* Fixed units
* ----------------------------------------------------------------------------
* Top plate (c0) on the virtual ground
xfixed01    top     bot     sky130_fd_pr__cap_mim_m3_1  w=9.25  l=9.25
xfixed02    top     bot     sky130_fd_pr__cap_mim_m3_1  w=9.25  l=9.25
xfixed03    top     bot     sky130_fd_pr__cap_mim_m3_1  w=9.25  l=9.25
xfixed04    top     bot     sky130_fd_pr__cap_mim_m3_1  w=9.25  l=9.25
xfixed05    top     bot     sky130_fd_pr__cap_mim_m3_1  w=9.25  l=9.25
xfixed06    top     bot     sky130_fd_pr__cap_mim_m3_1  w=9.25  l=9.25
xfixed07    top     bot     sky130_fd_pr__cap_mim_m3_1  w=9.25  l=9.25
xfixed08    top     bot     sky130_fd_pr__cap_mim_m3_1  w=9.25  l=9.25
xfixed09    top     bot     sky130_fd_pr__cap_mim_m3_1  w=9.25  l=9.25
xfixed10    top     bot     sky130_fd_pr__cap_mim_m3_1  w=9.25  l=9.25
xfixed11    top     bot     sky130_fd_pr__cap_mim_m3_1  w=9.25  l=9.25
xfixed12    top     bot     sky130_fd_pr__cap_mim_m3_1  w=9.25  l=9.25
xfixed13    top     bot     sky130_fd_pr__cap_mim_m3_1  w=9.25  l=9.25
xfixed14    top     bot     sky130_fd_pr__cap_mim_m3_1  w=9.25  l=9.25
xfixed15    top     bot     sky130_fd_pr__cap_mim_m3_1  w=9.25  l=9.25
xfixed16    top     bot     sky130_fd_pr__cap_mim_m3_1  w=9.25  l=9.25
xfixed17    top     bot     sky130_fd_pr__cap_mim_m3_1  w=9.25  l=9.25
xfixed18    top     bot     sky130_fd_pr__cap_mim_m3_1  w=9.25  l=9.25
xfixed19    top     bot     sky130_fd_pr__cap_mim_m3_1  w=9.25  l=9.25
xfixed20    top     bot     sky130_fd_pr__cap_mim_m3_1  w=9.25  l=9.25
xfixed21    top     bot     sky130_fd_pr__cap_mim_m3_1  w=9.25  l=9.25
xfixed22    top     bot     sky130_fd_pr__cap_mim_m3_1  w=9.25  l=9.25
xfixed23    top     bot     sky130_fd_pr__cap_mim_m3_1  w=9.25  l=9.25
xfixed24    top     bot     sky130_fd_pr__cap_mim_m3_1  w=9.25  l=9.25
xfixed25    top     bot     sky130_fd_pr__cap_mim_m3_1  w=9.25  l=9.25
xfixed26    top     bot     sky130_fd_pr__cap_mim_m3_1  w=9.25  l=9.25
xfixed27    top     bot     sky130_fd_pr__cap_mim_m3_1  w=9.25  l=9.25
xfixed28    top     bot     sky130_fd_pr__cap_mim_m3_1  w=9.25  l=9.25

* ----------------------------------------------------------------------------
* Switched units
* ----------------------------------------------------------------------------
* Series NMOS on the virtual-ground side, where the node sits at vdd/3 and
* keeps its overdrive at ss, -40 C, 1.7 V. Ron times C is equal in every bit.
* A transmission gate shorts an off bit's plate to bot, so the unit holds no
* charge and its plate never floats outside the rails.

* bit 0, one unit
xseries0    plate0  on0    top  vss  sky130_fd_pr__nfet_01v8  w=0.75  l=0.15  nf=1  ad=0.2175  as=0.2175  pd=2.08   ps=2.08   $ half finger for one unit
xshortn0    plate0  off0   bot  vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  nf=1  ad=0.1218  as=0.1218  pd=1.42   ps=1.42
xshortp0    plate0  on0    bot  vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  nf=1  ad=0.1218  as=0.1218  pd=1.42   ps=1.42   $ carries parasitic current only
xunit0_01   plate0  bot     sky130_fd_pr__cap_mim_m3_1  w=9.25  l=9.25

* bit 1, two units
xseries1    plate1  on1    top  vss  sky130_fd_pr__nfet_01v8  w=1.5   l=0.15  nf=1  ad=0.435   as=0.435   pd=3.58   ps=3.58   $ 1.5 um finger per two units
xshortn1    plate1  off1   bot  vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  nf=1  ad=0.1218  as=0.1218  pd=1.42   ps=1.42
xshortp1    plate1  on1    bot  vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  nf=1  ad=0.1218  as=0.1218  pd=1.42   ps=1.42
xunit1_01   plate1  bot     sky130_fd_pr__cap_mim_m3_1  w=9.25  l=9.25
xunit1_02   plate1  bot     sky130_fd_pr__cap_mim_m3_1  w=9.25  l=9.25

* bit 2, four units
xseries2    plate2  on2    top  vss  sky130_fd_pr__nfet_01v8  w=3     l=0.15  nf=2  ad=0.435   as=0.87    pd=3.58   ps=7.16
xshortn2    plate2  off2   bot  vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  nf=1  ad=0.1218  as=0.1218  pd=1.42   ps=1.42
xshortp2    plate2  on2    bot  vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  nf=1  ad=0.1218  as=0.1218  pd=1.42   ps=1.42
xunit2_01   plate2  bot     sky130_fd_pr__cap_mim_m3_1  w=9.25  l=9.25
xunit2_02   plate2  bot     sky130_fd_pr__cap_mim_m3_1  w=9.25  l=9.25
xunit2_03   plate2  bot     sky130_fd_pr__cap_mim_m3_1  w=9.25  l=9.25
xunit2_04   plate2  bot     sky130_fd_pr__cap_mim_m3_1  w=9.25  l=9.25

* bit 3, eight units
xseries3    plate3  on3    top  vss  sky130_fd_pr__nfet_01v8  w=6     l=0.15  nf=4  ad=0.87    as=1.305   pd=7.16   ps=10.74
xshortn3    plate3  off3   bot  vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  nf=1  ad=0.1218  as=0.1218  pd=1.42   ps=1.42
xshortp3    plate3  on3    bot  vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  nf=1  ad=0.1218  as=0.1218  pd=1.42   ps=1.42
xunit3_01   plate3  bot     sky130_fd_pr__cap_mim_m3_1  w=9.25  l=9.25
xunit3_02   plate3  bot     sky130_fd_pr__cap_mim_m3_1  w=9.25  l=9.25
xunit3_03   plate3  bot     sky130_fd_pr__cap_mim_m3_1  w=9.25  l=9.25
xunit3_04   plate3  bot     sky130_fd_pr__cap_mim_m3_1  w=9.25  l=9.25
xunit3_05   plate3  bot     sky130_fd_pr__cap_mim_m3_1  w=9.25  l=9.25
xunit3_06   plate3  bot     sky130_fd_pr__cap_mim_m3_1  w=9.25  l=9.25
xunit3_07   plate3  bot     sky130_fd_pr__cap_mim_m3_1  w=9.25  l=9.25
xunit3_08   plate3  bot     sky130_fd_pr__cap_mim_m3_1  w=9.25  l=9.25

* bit 4, sixteen units
xseries4    plate4  on4    top  vss  sky130_fd_pr__nfet_01v8  w=12    l=0.15  nf=8  ad=1.74    as=2.175   pd=14.32  ps=17.9    $ 180 ohm at ss, -40 C, 1.7 V
xshortn4    plate4  off4   bot  vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  nf=1  ad=0.1218  as=0.1218  pd=1.42   ps=1.42
xshortp4    plate4  on4    bot  vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  nf=1  ad=0.1218  as=0.1218  pd=1.42   ps=1.42
xunit4_01   plate4  bot     sky130_fd_pr__cap_mim_m3_1  w=9.25  l=9.25
xunit4_02   plate4  bot     sky130_fd_pr__cap_mim_m3_1  w=9.25  l=9.25
xunit4_03   plate4  bot     sky130_fd_pr__cap_mim_m3_1  w=9.25  l=9.25
xunit4_04   plate4  bot     sky130_fd_pr__cap_mim_m3_1  w=9.25  l=9.25
xunit4_05   plate4  bot     sky130_fd_pr__cap_mim_m3_1  w=9.25  l=9.25
xunit4_06   plate4  bot     sky130_fd_pr__cap_mim_m3_1  w=9.25  l=9.25
xunit4_07   plate4  bot     sky130_fd_pr__cap_mim_m3_1  w=9.25  l=9.25
xunit4_08   plate4  bot     sky130_fd_pr__cap_mim_m3_1  w=9.25  l=9.25
xunit4_09   plate4  bot     sky130_fd_pr__cap_mim_m3_1  w=9.25  l=9.25
xunit4_10   plate4  bot     sky130_fd_pr__cap_mim_m3_1  w=9.25  l=9.25
xunit4_11   plate4  bot     sky130_fd_pr__cap_mim_m3_1  w=9.25  l=9.25
xunit4_12   plate4  bot     sky130_fd_pr__cap_mim_m3_1  w=9.25  l=9.25
xunit4_13   plate4  bot     sky130_fd_pr__cap_mim_m3_1  w=9.25  l=9.25
xunit4_14   plate4  bot     sky130_fd_pr__cap_mim_m3_1  w=9.25  l=9.25
xunit4_15   plate4  bot     sky130_fd_pr__cap_mim_m3_1  w=9.25  l=9.25
xunit4_16   plate4  bot     sky130_fd_pr__cap_mim_m3_1  w=9.25  l=9.25

* ----------------------------------------------------------------------------
* Array parasitics
* ----------------------------------------------------------------------------
* Copied per unit from the timer core's capacitance extraction, between the
* same nets, so that the banks and the timer's array carry alike what Magic
* counts. Top to bottom plate besides each device: 9.2 fF per fixed unit,
* 13.4, 11.7, 9.8, 9.8 and 8.9 fF per unit of bits 0 to 4, tracks included.
* The cross-side terms of the interleaved array are in filter.spice.
cplatefixed  top     bot    258f
cplate0      plate0  bot    13.4f
cplate1      plate1  bot    23.3f
cplate2      plate2  bot    39.4f
cplate3      plate3  bot    77.9f
cplate4      plate4  bot    141.7f

* Substrate terms, bottom plates with their tracks on bot. Top and bot are the
* mean of the two sides of the timer's array with 27.5 fixed units, extracted
* without the damping network's wiring on the virtual grounds.
cwiretop    top     vss    48f
cwirebot    bot     vss    184f
cwireplate0 plate0  vss    7.2f
cwireplate1 plate1  vss    13.3f
cwireplate2 plate2  vss    12.1f
cwireplate3 plate3  vss    13.5f
cwireplate4 plate4  vss    27f

.ends bank
