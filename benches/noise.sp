Costif filter output noise bench
* ============================================================================
* noise.sp  Filter output noise at code 12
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
* Code 12, 2 MHz mode
* ----------------------------------------------------------------------------
rhigh       high    vdd    100
rlow        low     vss    100

* ----------------------------------------------------------------------------
* Filter and ADC load
* ----------------------------------------------------------------------------
xfilter     inp  inn  outp  outn  vcm  ib1  ib2  ib3  low  low  high  high  low  low  low  vdd  vss  filter
cloadp      outp    vss    2p
cloadn      outn    vss    2p
rload       outp    outn   20k

.control
set num_threads=1

* The sweep's own limits are the integration band.
noise v(outp,outn) vsignalp dec 50 10k 2meg
setplot noise2
let out_uvrms = onoise_total*1e6
print out_uvrms
.endc

.end
