Costif supply power bench
* ============================================================================
* power.sp  Supply power in each mode, filter on, timer off
* ============================================================================

.param vdd = 1.8

.include ../circuits/costif.spice

* ----------------------------------------------------------------------------
* Supply and bias
* ----------------------------------------------------------------------------
* The bias source hangs on the supply, so the supply current includes it.
vdd     vdd     0       {vdd}
ibias   vdd     ibias   10u

* ----------------------------------------------------------------------------
* Quiet inputs at vcm, 100 ohm per side
* ----------------------------------------------------------------------------
edrive_p   drive_p  0  vcm 0  1
edrive_n   drive_n  0  vcm 0  1
rsource_p  drive_p  inp   100
rsource_n  drive_n  inn   100

* ----------------------------------------------------------------------------
* Control pins: timer off, codes 12, mode pins, through 1 kohm
* ----------------------------------------------------------------------------
* The mode pins step from 2 MHz to 1 MHz at 5 us and to 4 MHz at 7 us
vlow     low   0  0
vhigh    high  0  {vdd}
vbw0     bw0_source  0  pwl(0 0  5u 0  5.01u {vdd}  7u {vdd}  7.01u 0)
vbw1     bw1_source  0  pwl(0 0  7u 0  7.01u {vdd})
rtimer_en   low   timer_en   1k
rdischarge  low   discharge  1k
rprecharge  low   precharge  1k
rintegrate  low   integrate  1k
rcode0      low   code0      1k
rcode1      low   code1      1k
rcode2      high  code2      1k
rcode3      high  code3      1k
rcode4      low   code4      1k
rfcode0     low   fcode0     1k
rfcode1     low   fcode1     1k
rfcode2     high  fcode2     1k
rfcode3     high  fcode3     1k
rfcode4     low   fcode4     1k
rbw0        bw0_source  bw0  1k
rbw1        bw1_source  bw1  1k

xcostif  inp inn outp outn vcm ibias fcode0 fcode1 fcode2 fcode3 fcode4
+        code0 code1 code2 code3 code4 bw0 bw1
+        timer_en discharge precharge integrate cross vdd 0  costif

cload_p  outp  0     2p
cload_n  outn  0     2p
rload    outp  outn  20k
ccross   cross 0     10f

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------
* The current is averaged in each mode, after 3 us to settle from start-up
* and 1 us after each mode step. Each measure has a name of its own.
.control
save i(vdd)
tran 5n 9u
meas tran supply_current       avg i(vdd) from=3u to=5u
meas tran mode1_supply_current avg i(vdd) from=6u to=7u
meas tran mode4_supply_current avg i(vdd) from=8u to=9u
let supply_mw       = -supply_current * @vdd[dc] * 1e3
let mode1_supply_mw = -mode1_supply_current * @vdd[dc] * 1e3
let mode4_supply_mw = -mode4_supply_current * @vdd[dc] * 1e3
print supply_mw mode1_supply_mw mode4_supply_mw
.endc

.end
