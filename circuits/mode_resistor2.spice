* ============================================================================
* mode_resistor2.spice  Filter resistor of two-segment units, mode switched
* ============================================================================
* Each unit is two segments in series. Branches a and b are one unit each,
* branch c is two units in series. One unit alone sets the 2 MHz value, a and
* b together halve it for 4 MHz, and c alone doubles it for 1 MHz. The
* switches sit at the virtual-ground end, where the node stays at vcm. Every
* switch finger is wf wide, c has half the fingers of a and b, so each branch
* has the same Ron over R and the mode ratios are ratios of units.

.subckt mode_resistor2 end vg cross en1 en2 en4 vss l=29.57 wf=5.58 cs=11.00 cc=9.96

* ----------------------------------------------------------------------------
* Units
* ----------------------------------------------------------------------------
xunita1     end      middlea   vss  sky130_fd_pr__res_high_po  w=1.0  l={l}
xunita2     middlea  branchea  vss  sky130_fd_pr__res_high_po  w=1.0  l={l}
xunitb1     end      middleb   vss  sky130_fd_pr__res_high_po  w=1.0  l={l}
xunitb2     middleb  brancheb  vss  sky130_fd_pr__res_high_po  w=1.0  l={l}
xunitc1     end      middlec1  vss  sky130_fd_pr__res_high_po  w=1.0  l={l}
xunitc2     middlec1 middlec2  vss  sky130_fd_pr__res_high_po  w=1.0  l={l}
xunitc3     middlec2 middlec3  vss  sky130_fd_pr__res_high_po  w=1.0  l={l}
xunitc4     middlec3 branchec  vss  sky130_fd_pr__res_high_po  w=1.0  l={l}

* ----------------------------------------------------------------------------
* Branch switches
* ----------------------------------------------------------------------------
* The shared inner diffusions face the virtual ground, whose capacitance moves
* the cut-off. With wf scaled as 1/R, Ron over R is 0.27 % at ss, -40 C,
* 1.7 V and 0.44 % at ss, 105 C, 1.7 V, the worst case: low-Vt for a third
* of the standard device's spread over the corners.
xswitcha    vg  en2  branchea  vss  sky130_fd_pr__nfet_01v8_lvt  w={4*wf}  l=0.15  nf=4
+           ad={2*wf*0.29}  as={3*wf*0.29}  pd={4*(wf+0.29)}  ps={6*(wf+0.29)}
xswitchb    vg  en4  brancheb  vss  sky130_fd_pr__nfet_01v8_lvt  w={4*wf}  l=0.15  nf=4
+           ad={2*wf*0.29}  as={3*wf*0.29}  pd={4*(wf+0.29)}  ps={6*(wf+0.29)}
xswitchc    vg  en1  branchec  vss  sky130_fd_pr__nfet_01v8_lvt  w={2*wf}  l=0.15  nf=2
+           ad={wf*0.29}    as={2*wf*0.29}  pd={2*(wf+0.29)}  ps={4*(wf+0.29)}

* ----------------------------------------------------------------------------
* Gain compensation
* ----------------------------------------------------------------------------
* The OTA's finite bandwidth and the resistors' load on the virtual ground add
* a capacitance G/wt to each integrator. G scales with the mode and wt does
* not, so each branch takes its share back from the opposite output, two
* units on a and b and one on c.
xcrossa1    branchea  cross  sky130_fd_pr__cap_mim_m3_1  w={cs}  l={cs}
xcrossa2    branchea  cross  sky130_fd_pr__cap_mim_m3_1  w={cs}  l={cs}
xcrossb1    brancheb  cross  sky130_fd_pr__cap_mim_m3_1  w={cs}  l={cs}
xcrossb2    brancheb  cross  sky130_fd_pr__cap_mim_m3_1  w={cs}  l={cs}
xcrossc     branchec  cross  sky130_fd_pr__cap_mim_m3_1  w={cc}  l={cc}

.ends mode_resistor2
