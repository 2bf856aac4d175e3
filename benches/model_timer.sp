Costif model parameters, timer core
* ============================================================================
* model_timer.sp  Timer resistors, reference and arrays in integrate
* ============================================================================

.param vdd = 1.8

* ----------------------------------------------------------------------------
* Supply and integrate levels
* ----------------------------------------------------------------------------
vsupply     vdd          0     {vdd}
vhigh       highsource   0     {vdd}
rhigh       highsource   high  100
rlow        low          0     100

* Code levels, set by the control block
vcode0      code0        0     0
vcode1      code1        0     0
vcode2      code2        0     0
vcode3      code3        0     0
vcode4      code4        0     0

* ----------------------------------------------------------------------------
* Virtual grounds and outputs held
* ----------------------------------------------------------------------------
* The OTA holds both virtual grounds at the taps' mean, where the input
* common mode settles with no DC path but the resistors. The outputs carry a
* differential test signal, so the current into each virtual ground is the
* array's integrating charge, less the opposite side's cross term.
bground     ground       0     v = 0.5*(v(taphigh) + v(taplow))
vholdplus   vgp          ground  0
vholdminus  vgn          ground  0
voutp       outp         0     dc {vdd/3}  ac 0.5 180
voutn       outn         0     dc {vdd/3}  ac 0.5

*           vcm     off  short charge charge_bar connect connect_bar unity rest damping
xcore       ground  low  low   low    high       high    low         low   low  low
+           code0  code1  code2  code3  code4  vgp  vgn  outp  outn  platep  platen
+           taphigh  taplow  vdd  0  timer_core

.control
set num_threads=1

* Resistors against the reference that the arrays store
op
let reference_v        = v(taphigh) - v(taplow)
let resistor_plus_ohm  = 0.5*reference_v/i(vholdplus)
let resistor_minus_ohm = -0.5*reference_v/i(vholdminus)
print reference_v resistor_plus_ohm resistor_minus_ohm

* Arrays at 100 kHz, at code 0, with each bit alone and with each pair of
* bits. A pair shows the coupling between its two bits' unit wiring, which
* counts only while one of them is switched in and the other is not.
setplot const
let supply = @vsupply[dc]
let omega  = 2*pi*100e3
foreach code 0 1 2 4 8 16 3 5 9 17 6 10 18 12 20 24
  let c = $code
  let level0 = supply * (c - 2 * floor(c / 2))
  let level1 = supply * (floor(c / 2) - 2 * floor(c / 4))
  let level2 = supply * (floor(c / 4) - 2 * floor(c / 8))
  let level3 = supply * (floor(c / 8) - 2 * floor(c / 16))
  let level4 = supply * floor(c / 16)
  alter vcode0 dc = $&level0
  alter vcode1 dc = $&level1
  alter vcode2 dc = $&level2
  alter vcode3 dc = $&level3
  alter vcode4 dc = $&level4
  ac lin 1 100k 100k
  let plus_f  = imag(i(vholdplus))/(0.5*const.omega)
  let minus_f = -imag(i(vholdminus))/(0.5*const.omega)
  echo array_plus_f_code$code = $&plus_f
  echo array_minus_f_code$code = $&minus_f
  setplot const
end
.endc

.end
