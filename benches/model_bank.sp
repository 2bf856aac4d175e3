Costif model parameters, bank
* ============================================================================
* model_bank.sp  Bank capacitance at code 0 and each bit
* ============================================================================

.include ../circuits/bank.spice
.param vdd = 1.8

* ----------------------------------------------------------------------------
* Supplies and code levels
* ----------------------------------------------------------------------------
vsupply     vdd     0      {vdd}
vground     vss     0      0
rhigh       high    vdd    100
rlow        low     vss    100

* ----------------------------------------------------------------------------
* Banks at code 0 and each bit alone
* ----------------------------------------------------------------------------
* Top plates carry the AC signal on vdd/3 and bottom plates hold vdd/3, as
* the OTA holds them in the filter.
voutput     output  0      {vdd/3}
vtop        top     0      dc {vdd/3}  ac 1
vtop0       top0    0      dc {vdd/3}  ac 1
vtop1       top1    0      dc {vdd/3}  ac 1
vtop2       top2    0      dc {vdd/3}  ac 1
vtop3       top3    0      dc {vdd/3}  ac 1
vtop4       top4    0      dc {vdd/3}  ac 1

*           top     bot     code0  code1  code2  code3  code4
xcode       top     output  low    low    low    low    low    vdd  vss  bank
xbit0       top0    output  high   low    low    low    low    vdd  vss  bank
xbit1       top1    output  low    high   low    low    low    vdd  vss  bank
xbit2       top2    output  low    low    high   low    low    vdd  vss  bank
xbit3       top3    output  low    low    low    high   low    vdd  vss  bank
xbit4       top4    output  low    low    low    low    high   vdd  vss  bank

.control
set num_threads=1
ac lin 1 100k 100k
let omega = 2*pi*100e3
let bank_f      = imag(-i(vtop))/omega
let bank_f_bit0 = imag(-i(vtop0))/omega
let bank_f_bit1 = imag(-i(vtop1))/omega
let bank_f_bit2 = imag(-i(vtop2))/omega
let bank_f_bit3 = imag(-i(vtop3))/omega
let bank_f_bit4 = imag(-i(vtop4))/omega
print bank_f bank_f_bit0 bank_f_bit1 bank_f_bit2 bank_f_bit3 bank_f_bit4
.endc

.end
