* ============================================================================
* mode_select.spice  Bandwidth pins to branch-switch enables
* ============================================================================
* bw 01 is 1 MHz, 10 is 4 MHz, 00 and 11 are 2 MHz.

.subckt mode_select bw0 bw1 en1 en2 en4 vdd vss

* ----------------------------------------------------------------------------
* Input inverter pairs
* ----------------------------------------------------------------------------
xinvertn0   bw0n       bw0        vss        vss        sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  nf=1  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
xinvertp0   bw0n       bw0        vdd        vdd        sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  nf=1  ad=0.2436  as=0.2436  pd=2.26  ps=2.26
xbuffern0   bw0b       bw0n       vss        vss        sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  nf=1  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
xbufferp0   bw0b       bw0n       vdd        vdd        sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  nf=1  ad=0.2436  as=0.2436  pd=2.26  ps=2.26

xinvertn1   bw1n       bw1        vss        vss        sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  nf=1  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
xinvertp1   bw1n       bw1        vdd        vdd        sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  nf=1  ad=0.2436  as=0.2436  pd=2.26  ps=2.26
xbuffern1   bw1b       bw1n       vss        vss        sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  nf=1  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
xbufferp1   bw1b       bw1n       vdd        vdd        sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  nf=1  ad=0.2436  as=0.2436  pd=2.26  ps=2.26

* ----------------------------------------------------------------------------
* Decode
* ----------------------------------------------------------------------------
* 1 MHz is bw0 and not bw1, 4 MHz is bw1 and not bw0, both active low here
xonen0      onebar     bw0b       onestack   vss        sky130_fd_pr__nfet_01v8  w=0.84  l=0.15  nf=1  ad=0.2436  as=0.2436  pd=2.26  ps=2.26
xonen1      onestack   bw1n       vss        vss        sky130_fd_pr__nfet_01v8  w=0.84  l=0.15  nf=1  ad=0.2436  as=0.2436  pd=2.26  ps=2.26
xonep0      onebar     bw0b       vdd        vdd        sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  nf=1  ad=0.2436  as=0.2436  pd=2.26  ps=2.26
xonep1      onebar     bw1n       vdd        vdd        sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  nf=1  ad=0.2436  as=0.2436  pd=2.26  ps=2.26

xfourn0     fourbar    bw1b       fourstack  vss        sky130_fd_pr__nfet_01v8  w=0.84  l=0.15  nf=1  ad=0.2436  as=0.2436  pd=2.26  ps=2.26
xfourn1     fourstack  bw0n       vss        vss        sky130_fd_pr__nfet_01v8  w=0.84  l=0.15  nf=1  ad=0.2436  as=0.2436  pd=2.26  ps=2.26
xfourp0     fourbar    bw1b       vdd        vdd        sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  nf=1  ad=0.2436  as=0.2436  pd=2.26  ps=2.26
xfourp1     fourbar    bw0n       vdd        vdd        sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  nf=1  ad=0.2436  as=0.2436  pd=2.26  ps=2.26

xonebufn    onebuf     onebar     vss        vss        sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  nf=1  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
xonebufp    onebuf     onebar     vdd        vdd        sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  nf=1  ad=0.2436  as=0.2436  pd=2.26  ps=2.26

* ----------------------------------------------------------------------------
* Enable drivers
* ----------------------------------------------------------------------------
* Each enable carries up to 14 switch gates, about 0.5 pF, settled in a few ns
xdriven1    en1        onebar     vss        vss        sky130_fd_pr__nfet_01v8  w=2  l=0.15  nf=1  ad=0.58  as=0.58  pd=4.58  ps=4.58
xdrivep1    en1        onebar     vdd        vdd        sky130_fd_pr__pfet_01v8  w=4  l=0.15  nf=1  ad=1.16  as=1.16  pd=8.58  ps=8.58
xdriven2    en2        onebuf     vss        vss        sky130_fd_pr__nfet_01v8  w=2  l=0.15  nf=1  ad=0.58  as=0.58  pd=4.58  ps=4.58
xdrivep2    en2        onebuf     vdd        vdd        sky130_fd_pr__pfet_01v8  w=4  l=0.15  nf=1  ad=1.16  as=1.16  pd=8.58  ps=8.58
xdriven4    en4        fourbar    vss        vss        sky130_fd_pr__nfet_01v8  w=2  l=0.15  nf=1  ad=0.58  as=0.58  pd=4.58  ps=4.58
xdrivep4    en4        fourbar    vdd        vdd        sky130_fd_pr__pfet_01v8  w=4  l=0.15  nf=1  ad=1.16  as=1.16  pd=8.58  ps=8.58

.ends mode_select
