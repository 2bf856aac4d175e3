* ============================================================================
* mode_resistor.spice  Filter resistor of one-segment units, mode switched
* ============================================================================
* Branches a and b are one unit each, branch c is two units in series. One
* unit alone sets the 2 MHz value, a and b together halve it for 4 MHz, and c
* alone doubles it for 1 MHz. The switches sit at the virtual-ground end,
* where the node stays at vcm. Every switch finger is wf wide, c has half the
* fingers of a and b, so each branch has the same Ron over R and the mode
* ratios are ratios of units.

.subckt mode_resistor end vg en1 en2 en4 vss l=29.57 wf=11.27

* ----------------------------------------------------------------------------
* Units
* ----------------------------------------------------------------------------
xunita      end      branchea  vss  sky130_fd_pr__res_high_po  w=1.0  l={l}
xunitb      end      brancheb  vss  sky130_fd_pr__res_high_po  w=1.0  l={l}
xunitc1     end      middlec   vss  sky130_fd_pr__res_high_po  w=1.0  l={l}
xunitc2     middlec  branchec  vss  sky130_fd_pr__res_high_po  w=1.0  l={l}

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

.ends mode_resistor
