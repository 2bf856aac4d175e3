Costif distortion floor bench
* ============================================================================
* thd_floor.sp  THD floor of the tone chain on an RC ladder
* ============================================================================

.param vdd       = 1.8
.param period    = 38.4615n
.param tone      = 200k
.param amplitude = 0.25
.param tone_on   = 26u

* ----------------------------------------------------------------------------
* Supply and common mode
* ----------------------------------------------------------------------------
vdd        vdd     0       {vdd}
xupper     vdd     middle  0  sky130_fd_pr__res_high_po   w=1     l=91
xmiddle    middle  vcm     0  sky130_fd_pr__res_high_po   w=1     l=91
xlower     vcm     0       0  sky130_fd_pr__res_high_po   w=1     l=91
xdecouple  vcm     0          sky130_fd_pr__cap_mim_m3_1  w=44.6  l=44.6   $ about 4 pF

* measure.thd reads done and needs it high through the window. Nothing
* calibrates here, so it is tied to the supply.
vdone      done    0       {vdd}

* ----------------------------------------------------------------------------
* Driving stage: differential tone about vcm, 100 ohm per side
* ----------------------------------------------------------------------------
vsignal_p  signal_p  0  sin(0  {amplitude} {tone} {tone_on})
vsignal_n  signal_n  0  sin(0 {-amplitude} {tone} {tone_on})
edrive_p   drive_p  signal_p  vcm 0  1
edrive_n   drive_n  signal_n  vcm 0  1
rsource_p  drive_p  inp   100
rsource_n  drive_n  inn   100

* ----------------------------------------------------------------------------
* Third-order RC ladder in place of the filter
* ----------------------------------------------------------------------------
* 1.0 kohm and 14.8 pF per section put the loaded -3 dB point near 2.3 MHz,
* and the 20 kohm load leaves about 0.75 Vppd at the output.
xseries1_p  inp        ladder1_p  0  sky130_fd_pr__res_high_po   w=1     l=1.91   $ 1.0 kohm
xseries2_p  ladder1_p  ladder2_p  0  sky130_fd_pr__res_high_po   w=1     l=1.91
xseries3_p  ladder2_p  outp       0  sky130_fd_pr__res_high_po   w=1     l=1.91
xseries1_n  inn        ladder1_n  0  sky130_fd_pr__res_high_po   w=1     l=1.91
xseries2_n  ladder1_n  ladder2_n  0  sky130_fd_pr__res_high_po   w=1     l=1.91
xseries3_n  ladder2_n  outn       0  sky130_fd_pr__res_high_po   w=1     l=1.91

* Two units of the bank's nominal plate area per shunt
xshunt1a_p  ladder1_p  0             sky130_fd_pr__cap_mim_m3_1  w=60.7  l=60.7   $ 7.42 pF
xshunt1b_p  ladder1_p  0             sky130_fd_pr__cap_mim_m3_1  w=60.7  l=60.7
xshunt2a_p  ladder2_p  0             sky130_fd_pr__cap_mim_m3_1  w=60.7  l=60.7
xshunt2b_p  ladder2_p  0             sky130_fd_pr__cap_mim_m3_1  w=60.7  l=60.7
xshunt3a_p  outp       0             sky130_fd_pr__cap_mim_m3_1  w=60.7  l=60.7
xshunt3b_p  outp       0             sky130_fd_pr__cap_mim_m3_1  w=60.7  l=60.7
xshunt1a_n  ladder1_n  0             sky130_fd_pr__cap_mim_m3_1  w=60.7  l=60.7
xshunt1b_n  ladder1_n  0             sky130_fd_pr__cap_mim_m3_1  w=60.7  l=60.7
xshunt2a_n  ladder2_n  0             sky130_fd_pr__cap_mim_m3_1  w=60.7  l=60.7
xshunt2b_n  ladder2_n  0             sky130_fd_pr__cap_mim_m3_1  w=60.7  l=60.7
xshunt3a_n  outn       0             sky130_fd_pr__cap_mim_m3_1  w=60.7  l=60.7
xshunt3b_n  outn       0             sky130_fd_pr__cap_mim_m3_1  w=60.7  l=60.7

* ----------------------------------------------------------------------------
* ADC load
* ----------------------------------------------------------------------------
cload_p  outp  0     2p
cload_n  outn  0     2p
rload    outp  outn  20k

* ----------------------------------------------------------------------------
* Clock
* ----------------------------------------------------------------------------
* The thd bench's clock runs through the tone. Its edges set the time points,
* and so the interpolation error of the resampled record. Without them the
* steps fall on a regular 10 ns grid, whose error lands above the ninth
* harmonic, and the floor reads about 40 dB too low.
vclock   clock_source  0    pulse(0 {vdd} 10n 0.5n 0.5n {period/2-0.5n} {period})
rclock   clock_source  clk  100
cclock   clk           0    10f

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------
* The thd bench's time step, record and window
.control
set wr_singlescale
set wr_vecnames
save outp outn done
tran 10n 51.2u 31u 10n
let out = v(outp) - v(outn)
wrdata thd_tran.txt out done
.endc

.end
