Costif filter output noise bench
* ============================================================================
* noise.sp  Filter output noise at code 12 in each mode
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
edriver     middle  0      vcm     0    1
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
let supply = @vsupply[dc]
set high_level = $&supply

* The sweep's own limits are the integration band, 10 kHz to each mode's
* cut-off. Each integrated-noise plot is named, so a noise run that did not
* finish stops the deck instead of printing the previous mode's figure.

* 2 MHz mode
noise v(outp,outn) vsignalp dec 50 10k 2meg
setplot noise2
let out_uvrms = onoise_total*1e6
print out_uvrms

* 1 MHz mode
alter vbw0 dc = $high_level
noise v(outp,outn) vsignalp dec 50 10k 1meg
setplot noise4
let mode1_out_uvrms = onoise_total*1e6
print mode1_out_uvrms

* 4 MHz mode
alter vbw0 dc = 0
alter vbw1 dc = $high_level
noise v(outp,outn) vsignalp dec 50 10k 4meg
setplot noise6
let mode4_out_uvrms = onoise_total*1e6
print mode4_out_uvrms
.endc

.end
