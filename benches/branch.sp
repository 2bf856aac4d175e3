Costif branch switch bench
* ============================================================================
* branch.sp  Branch switch Ron over its branch, every filter resistor
* ============================================================================

.param vdd=1.8

* ----------------------------------------------------------------------------
* Supply, virtual ground at vdd/3, every branch on
* ----------------------------------------------------------------------------
vsupply     vdd     0      {vdd}
vground     vss     0      0
vvirtual    vg      vss    {vdd/3}
vend        end     vg     10m

* ----------------------------------------------------------------------------
* One resistor of each kind, with the filter's sizes
* ----------------------------------------------------------------------------
xinput      end  vg        vdd  vdd  vdd  vss  mode_resistor   l=29.26  wf=11.27
xback       end  vg        vdd  vdd  vdd  vss  mode_resistor   l=33.26  wf=9.97
xloss       end  vg  vcross  vdd  vdd  vdd  vss  mode_resistor2  l=29.57  wf=5.58  cs=11.00  cc=9.96
xfore       end  vg  vcross  vdd  vdd  vdd  vss  mode_resistor2  l=36.49  wf=4.56  cs=4.35   cc=3.94
vcross      vcross  vss    {vdd/3}

.control
op

* Drop across each switch over the drop across its units
let input_a = (v(xinput.branchea) - v(vg))/(v(end) - v(xinput.branchea))
let input_b = (v(xinput.brancheb) - v(vg))/(v(end) - v(xinput.brancheb))
let input_c = (v(xinput.branchec) - v(vg))/(v(end) - v(xinput.branchec))
let back_a  = (v(xback.branchea) - v(vg))/(v(end) - v(xback.branchea))
let back_b  = (v(xback.brancheb) - v(vg))/(v(end) - v(xback.brancheb))
let back_c  = (v(xback.branchec) - v(vg))/(v(end) - v(xback.branchec))
let loss_a  = (v(xloss.branchea) - v(vg))/(v(end) - v(xloss.branchea))
let loss_b  = (v(xloss.brancheb) - v(vg))/(v(end) - v(xloss.brancheb))
let loss_c  = (v(xloss.branchec) - v(vg))/(v(end) - v(xloss.branchec))
let fore_a  = (v(xfore.branchea) - v(vg))/(v(end) - v(xfore.branchea))
let fore_b  = (v(xfore.brancheb) - v(vg))/(v(end) - v(xfore.brancheb))
let fore_c  = (v(xfore.branchec) - v(vg))/(v(end) - v(xfore.branchec))

let ratios = vector(12)
let ratios[0]  = input_a
let ratios[1]  = input_b
let ratios[2]  = input_c
let ratios[3]  = back_a
let ratios[4]  = back_b
let ratios[5]  = back_c
let ratios[6]  = loss_a
let ratios[7]  = loss_b
let ratios[8]  = loss_c
let ratios[9]  = fore_a
let ratios[10] = fore_b
let ratios[11] = fore_c

let ron_max_pct    = maximum(ratios)*100
let ron_min_pct    = minimum(ratios)*100
let ron_spread_pct = ron_max_pct - ron_min_pct
print ron_max_pct ron_min_pct ron_spread_pct
.endc

.end
