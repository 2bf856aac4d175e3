Costif bank capacitance and switch bench
* ============================================================================
* bank.sp  Bank capacitance and MSB switch time constant
* ============================================================================

.include ../circuits/bank.spice
.param vdd=1.8

* ----------------------------------------------------------------------------
* Supplies and code levels
* ----------------------------------------------------------------------------
vsupply     vdd     0      {vdd}
vground     vss     0      0
rhigh       high    vdd    100
rlow        low     vss    100

* ----------------------------------------------------------------------------
* Banks at codes 0, 12, 31 and 16
* ----------------------------------------------------------------------------
* Every top plate is driven at vdd/3 with a unit AC signal and every bottom
* plate is held at vdd/3, so each switch node sits at vdd/3.
voutput     output  0      {vdd/3}
vtop0       top0    0      dc {vdd/3}  ac 1
vtop12      top12   0      dc {vdd/3}  ac 1
vtop31      top31   0      dc {vdd/3}  ac 1
vtop16      top16   0      dc {vdd/3}  ac 1

*           top     bot     code0  code1  code2  code3  code4
xcode0      top0    output  low    low    low    low    low    vdd  vss  bank
xcode12     top12   output  low    low    high   high   low    vdd  vss  bank
xcode31     top31   output  high   high   high   high   high   vdd  vss  bank
xcode16     top16   output  low    low    low    low    high   vdd  vss  bank

.control
set num_threads=1

* capacitance at 100 kHz
ac lin 1 100k 100k
let omega = 2*pi*100e3
let cap_c0_pf  = imag(-i(vtop0))/omega*1e12
let cap_c12_pf = imag(-i(vtop12))/omega*1e12
let cap_c31_pf = imag(-i(vtop31))/omega*1e12
print cap_c0_pf cap_c12_pf cap_c31_pf

* MSB branch alone as code 16 less code 0, at 10 MHz
* The difference admittance is the MSB units in series with their switch,
* so its inverse has Ron as the real part and -1/(omega C) as the imaginary.
ac lin 1 10meg 10meg
let omega = 2*pi*10e6
let branch = 1/(-i(vtop16) + i(vtop0))
let msb_ron_ohm  = real(branch)
let msb_cap_pf   = -1/(omega*imag(branch))*1e12
let msb_ron_c_ns = msb_ron_ohm*msb_cap_pf*1e-3
print msb_ron_ohm msb_cap_pf msb_ron_c_ns
.endc

.end
