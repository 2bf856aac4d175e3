* ============================================================================
* timer.spice  Calibration timer: drawn core, control, OTA and comparator
* ============================================================================

.subckt timer vcm ib_ota ib_cmp en discharge precharge integrate
+             code0 code1 code2 code3 code4 cross vdd vss

* ----------------------------------------------------------------------------
* Phase drivers
* ----------------------------------------------------------------------------
xcontrol    en  discharge  precharge  integrate  decision  ib_ota
+           on  off  short  charge  charge_bar  connect  connect_bar  unity  rest
+           cross  damping  vdd  vss  timer_control

* ----------------------------------------------------------------------------
* Arrays, resistors and switches
* ----------------------------------------------------------------------------
xcore       vcm  off  short  charge  charge_bar  connect  connect_bar  unity  rest  damping
+           code0  code1  code2  code3  code4  vgp  vgn  outp  outn  platep  platen
+           taphigh  taplow
+           vdd  vss  timer_core

* ----------------------------------------------------------------------------
* Amplifiers
* ----------------------------------------------------------------------------
* The comparator reads the output plates, which hold the taps through
* precharge, so its output is already low when integrate rises.
xota        vgp  vgn  outp  outn  vcm  ib_ota  on  vdd  vss  ota
xcomparator platen  platep  decision  ib_cmp  on  vdd  vss  comparator

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------
* Estimates of the wires from the core's pins to the OTA, the comparator and
* the control cell
cwirevgp    vgp          vss  15f
cwirevgn    vgn          vss  15f
cwireoutp   outp         vss  15f
cwireoutn   outn         vss  15f
cwireplatep platep       vss  10f
cwireplaten platen       vss  10f
cwireon     on           vss  5f
cwireoff    off          vss  5f
cwiredecide decision     vss  5f

.ends timer
