Costif filter response bench
* ============================================================================
* filter.sp  Filter response at code 12
* ============================================================================

.include ../circuits/ota.spice
.include ../circuits/bank_pair.spice
.include ../circuits/bias.spice
.include ../circuits/filter.spice
.param vdd=1.8

* ----------------------------------------------------------------------------
* Supply and bias
* ----------------------------------------------------------------------------
vsupply     vdd     0      {vdd}
vground     vss     0      0
ireference  vdd     ibias  10u
rtimer      timer   vss    100
xbias       ibias   timer  ib1  ib2  ib3  vdd  vdd  vcm  vdd  vss  bias

* ----------------------------------------------------------------------------
* Input driver
* ----------------------------------------------------------------------------
* The driver reads vcm at high impedance and sets the input common mode,
* input_cm above vcm: 0 here, swept for the datasheet's input conditions.
.param input_cm = 0
edriver     centre  0      vcm     0    1
vinputcm    middle  centre dc {input_cm}
vsignalp    drivep  middle dc 0    ac 0.5
vsignaln    driven  middle dc 0    ac -0.5
rsourcep    drivep  inp    100
rsourcen    driven  inn    100

* ----------------------------------------------------------------------------
* Code 12, mode pins
* ----------------------------------------------------------------------------
rhigh       high    vdd    100
rlow        low     vss    100
vbw0        bw0     vss    0
vbw1        bw1     vss    0

* ----------------------------------------------------------------------------
* Filter and ADC load
* ----------------------------------------------------------------------------
xfilter     inp  inn  outp  outn  vcm  ib1  ib2  ib3  low  low  high  high  low  bw0  bw1  vdd  vss  filter
cloadp      outp    vss    2p
cloadn      outn    vss    2p
rload       outp    outn   20k

.control
set num_threads=1

op
let supply = v(vdd)
set high_level = $&supply
let supply_ma = -i(vsupply)*1e3
print supply_ma

* Source-drain voltage of each integrator's pair tail, which the input common
* mode moves through the virtual grounds
let tail1_headroom_v = v(vdd) - v(xfilter.xota1.tail)
let tail2_headroom_v = v(vdd) - v(xfilter.xota2.tail)
let tail3_headroom_v = v(vdd) - v(xfilter.xota3.tail)
print tail1_headroom_v tail2_headroom_v tail3_headroom_v

* 2 MHz mode
ac dec 200 1k 100meg
let gain = db(v(outp) - v(outn))

let dc_gain_db      = 0
let passband_max_db = 0
let passband_min_db = 0
let f3db_hz         = 0
let gain_6mhz_db    = 0
meas ac dc_gain_db      find gain at=1k
meas ac passband_max_db max  gain from=10k to=1.5meg
meas ac passband_min_db min  gain from=10k to=1.5meg
let edge            = dc_gain_db - 3
meas ac f3db_hz         when gain=edge fall=last
meas ac gain_6mhz_db    find gain at=6meg

if f3db_hz gt 0
  let f3db_mhz      = f3db_hz/1e6
  let atten_6mhz_db = -gain_6mhz_db
  print dc_gain_db passband_max_db passband_min_db f3db_mhz atten_6mhz_db
end
set mode2_hz = $&f3db_hz

* 1 MHz mode
alter vbw0 dc = $high_level
ac dec 200 1k 100meg
let gain = db(v(outp) - v(outn))
let mode1_dc_db = 0
let mode1_f3db_hz = 0
meas ac mode1_dc_db   find gain at=1k
let edge = mode1_dc_db - 3
meas ac mode1_f3db_hz when gain=edge fall=last
if mode1_f3db_hz gt 0
  let mode1_f3db_mhz = mode1_f3db_hz/1e6
  let mode1_ratio = mode1_f3db_hz/$mode2_hz*2
  print mode1_f3db_mhz mode1_ratio
end

* 4 MHz mode
alter vbw0 dc = 0
alter vbw1 dc = $high_level
ac dec 200 1k 100meg
let gain = db(v(outp) - v(outn))
let mode4_dc_db = 0
let mode4_f3db_hz = 0
meas ac mode4_dc_db   find gain at=1k
let edge = mode4_dc_db - 3
meas ac mode4_f3db_hz when gain=edge fall=last
if mode4_f3db_hz gt 0
  let mode4_f3db_mhz = mode4_f3db_hz/1e6
  let mode4_ratio = mode4_f3db_hz/$mode2_hz/2
  print mode4_f3db_mhz mode4_ratio
end
.endc

.end
