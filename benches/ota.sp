* ota.sp  OTA in an INT3-like integrator
* ============================================================================
* ota.sp  OTA in an INT3-like integrator
* ============================================================================

.include ../circuits/ota.spice
.include ../circuits/bias.spice
.param vdd=1.8

* ----------------------------------------------------------------------------
* Supply and bias
* ----------------------------------------------------------------------------
vsupply     vdd       0         {vdd}
vground     vss       0         0
vamplifier  vdd       vddota    0
vquiet      vdd       vddquiet  0
venable     enable    0         {vdd}
ireference  vdd       ibias     10u
xbias       ibias     vdd       ib1  ib2  vdd  vdd  vdd  vcm  vdd  vss  bias

* ----------------------------------------------------------------------------
* Input driver
* ----------------------------------------------------------------------------
* The driver reads vcm at high impedance. It also sets the far end of the loads,
* which stand for the next stage's virtual grounds.
edriver     middle    0         vcm  0  1

* ----------------------------------------------------------------------------
* Integrator
* ----------------------------------------------------------------------------
* One MIM plate of the nominal bank's area (42 units, 7.4 pF) and the 20 kohm
* loss resistor of INT3 from each virtual ground to the opposite output.
xinputp     middle    groundp   vss  sky130_fd_pr__res_high_po  w=1  l=60.31
xinputn     middle    groundn   vss  sky130_fd_pr__res_high_po  w=1  l=60.31
xbankp      groundp   outn           sky130_fd_pr__cap_mim_m3_1 w=60.7  l=60.7
xbankn      groundn   outp           sky130_fd_pr__cap_mim_m3_1 w=60.7  l=60.7
xlossp      groundp   outn      vss  sky130_fd_pr__res_high_po  w=1  l=60.31
xlossn      groundn   outp      vss  sky130_fd_pr__res_high_po  w=1  l=60.31

* The test voltage enters between each virtual ground and its amplifier input.
* The bank then drives no current straight through to the output, which would
* otherwise hold the measured gain near 0 dB above 100 MHz.
vtestp      groundp   inp       dc 0  ac 0.5
vtestn      groundn   inn       dc 0  ac -0.5
xamplifier  inp  inn  outp  outn  vcm  ib1  enable  vddota  vss  ota

* Next-stage input resistors and the ADC sampler
xloadp      outp      middle    vss  sky130_fd_pr__res_high_po  w=1  l=14.83
xloadn      outn      middle    vss  sky130_fd_pr__res_high_po  w=1  l=14.83
cadcp       outp      vss       2p
cadcn       outn      vss       2p

* ----------------------------------------------------------------------------
* Open-loop copy for input noise
* ----------------------------------------------------------------------------
* Ideal inductors close the loop at DC only and ideal capacitors pass the test
* source, so the copy is open loop above a few hertz and adds no noise.
vnoise      testp     middle    dc 0  ac 1
ccouplep    testp     noisep    1
ccouplen    middle    noisen    1
lfeedbackp  noisep    noiseoutn 1k
lfeedbackn  noisen    noiseoutp 1k
rnoiseloadp noiseoutp middle    5.2k
rnoiseloadn noiseoutn middle    5.2k
cnoiseadcp  noiseoutp vss       2p
cnoiseadcn  noiseoutn vss       2p
xquiet      noisep  noisen  noiseoutp  noiseoutn  vcm  ib2  vdd  vddquiet  vss  ota

.control
set num_threads=1

* ----------------------------------------------------------------------------
* Operating point
* ----------------------------------------------------------------------------
* The input and loss resistors are equal, so the output offset is twice the
* input offset.
op
let supply_ma      = i(vamplifier)*1e3
let out_cm_v       = (v(outp) + v(outn))/2
let vcm_error_mv   = (out_cm_v - v(vcm))*1e3
let pair_source_v  = v(xamplifier.tail)
let offset_mv      = (v(outp) - v(outn))/2*1e3
let vcm_divider_error_pct = (v(vcm)/(v(vdd)/3) - 1)*100
print supply_ma out_cm_v vcm_error_mv pair_source_v offset_mv vcm_divider_error_pct

* ----------------------------------------------------------------------------
* Open-loop gain in place
* ----------------------------------------------------------------------------
* The gain is the differential output over the differential input at the
* amplifier's own pins, with the loop and its loads in place.
ac dec 20 10 1g
let gain_db   = db((v(outp) - v(outn))/(v(inp) - v(inn)))
let gain_deg  = 180/pi*cph((v(outp) - v(outn))/(v(inp) - v(inn)))
let dc_gain_db = 0
let gbw_hz     = 0
let gbw_deg    = -1000
meas ac dc_gain_db find gain_db at=10
meas ac gbw_hz     when gain_db=0
if gbw_hz gt 0
  meas ac gbw_deg  find gain_deg at=gbw_hz
  let gbw_mhz           = gbw_hz/1e6
  let phase_at_gbw_deg  = gbw_deg
  print dc_gain_db gbw_mhz phase_at_gbw_deg
end

* ----------------------------------------------------------------------------
* Input noise at 1 MHz
* ----------------------------------------------------------------------------
noise v(noiseoutp, noiseoutn) vnoise dec 10 100k 10meg
setplot noise1
if abs(frequency[10]/1e6 - 1) lt 1e-6
  let input_noise_nv = inoise_spectrum[10]*1e9
  print input_noise_nv
end

* ----------------------------------------------------------------------------
* Power-down
* ----------------------------------------------------------------------------
alter venable dc=0
op
let off_supply_na = i(vamplifier)*1e9
let off_out_v     = (v(outp) + v(outn))/2
print off_supply_na off_out_v
.endc

.end
