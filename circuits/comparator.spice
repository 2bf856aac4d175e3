* ============================================================================
* comparator.spice  Continuous-time PMOS-input comparator with enable
* ============================================================================

.subckt comparator inp inn out ib en vdd vss

* ----------------------------------------------------------------------------
* Enable
* ----------------------------------------------------------------------------
xoffp         off        en         vdd        vdd    sky130_fd_pr__pfet_01v8  w=0.84  l=0.15 nf=1  ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xoffn         off        en         vss        vss    sky130_fd_pr__nfet_01v8  w=0.42  l=0.15 nf=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xonp          on         off        vdd        vdd    sky130_fd_pr__pfet_01v8  w=0.84  l=0.15 nf=1  ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xonn          on         off        vss        vss    sky130_fd_pr__nfet_01v8  w=0.42  l=0.15 nf=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42

* Off state: bias at vdd, level node parked high
xbiasoff      ib         on         vdd        vdd    sky130_fd_pr__pfet_01v8  w=0.42  l=0.15 nf=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xleveloff     level      on         vdd        vdd    sky130_fd_pr__pfet_01v8  w=0.42  l=0.15 nf=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42

* ----------------------------------------------------------------------------
* Bias
* ----------------------------------------------------------------------------
* The ib pin sinks 10 uA. Tail twelve units (120 uA), one unit to the third
* stage's NMOS bias.
xbias         ib         ib         vdd        vdd    sky130_fd_pr__pfet_01v8  w=8     l=0.5  nf=2  ad=1.16   as=2.32   pd=8.58   ps=17.16
xtail         tail       ib         vdd        vdd    sky130_fd_pr__pfet_01v8  w=96    l=0.5  nf=24 ad=13.92  as=15.08  pd=102.96 ps=111.54
xbiascopy     nbias      ib         vdd        vdd    sky130_fd_pr__pfet_01v8  w=8     l=0.5  nf=2  ad=1.16   as=2.32   pd=8.58   ps=17.16
xbiasdiode    nbias      nbias      vss        vss    sky130_fd_pr__nfet_01v8  w=2     l=1    nf=1  ad=0.58   as=0.58   pd=4.58   ps=4.58

* ----------------------------------------------------------------------------
* Input stage
* ----------------------------------------------------------------------------
* Minimum length, because long pfet_01v8 needs over 1.1 V of Vsg and the tail
* would have no headroom at vdd/3, 1.7 V, -40 C. 180 um2 per side holds the
* pair's offset to 0.6 mV (1 sigma). Own well tied to the tail.
xpairplus     plus       inp        tail       tail   sky130_fd_pr__pfet_01v8  w=1200  l=0.15 nf=100 ad=174    as=177.48 pd=1229   ps=1253.58
xpairminus    minus      inn        tail       tail   sky130_fd_pr__pfet_01v8  w=1200  l=0.15 nf=100 ad=174    as=177.48 pd=1229   ps=1253.58

* Long diode loads for matching, half their size cross-coupled to double the
* gain without hysteresis. The stage stays linear near the crossing, so it
* never has to recover from saturation.
xdiodeplus    plus       plus       vss        vss    sky130_fd_pr__nfet_01v8  w=12    l=3    nf=2  ad=1.74   as=3.48   pd=12.58  ps=25.16
xdiodeminus   minus      minus      vss        vss    sky130_fd_pr__nfet_01v8  w=12    l=3    nf=2  ad=1.74   as=3.48   pd=12.58  ps=25.16
xcrossplus    plus       minus      vss        vss    sky130_fd_pr__nfet_01v8  w=6     l=3    nf=2  ad=0.87   as=1.74   pd=6.58   ps=13.16
xcrossminus   minus      plus       vss        vss    sky130_fd_pr__nfet_01v8  w=6     l=3    nf=2  ad=0.87   as=1.74   pd=6.58   ps=13.16

* ----------------------------------------------------------------------------
* Second stage
* ----------------------------------------------------------------------------
* Copies of the diode loads into 15 kohm poly loads. A PMOS mirror here
* would add about 1 mV of offset (1 sigma), because at 0.5 um it runs near
* weak inversion to leave the copies in saturation at 1.7 V, -40 C.
xcopyplus     upperplus  plus       vss        vss    sky130_fd_pr__nfet_01v8  w=12    l=3    nf=2  ad=1.74   as=3.48   pd=12.58  ps=25.16
xcopyminus    upperminus minus      vss        vss    sky130_fd_pr__nfet_01v8  w=12    l=3    nf=2  ad=1.74   as=3.48   pd=12.58  ps=25.16
xloadplus     vdd        upperplus  vss        sky130_fd_pr__res_high_po  w=1.0  l=45
xloadminus    vdd        upperminus vss        sky130_fd_pr__res_high_po  w=1.0  l=45

* ----------------------------------------------------------------------------
* Third stage
* ----------------------------------------------------------------------------
* NMOS pair and PMOS mirror, 20 uA. Its offset is divided by the gain ahead.
xthirdplus    level      upperplus  common     vss    sky130_fd_pr__nfet_01v8  w=4     l=1    nf=1  ad=1.16   as=1.16   pd=8.58   ps=8.58
xthirdminus   mirror     upperminus common     vss    sky130_fd_pr__nfet_01v8  w=4     l=1    nf=1  ad=1.16   as=1.16   pd=8.58   ps=8.58
xthirdtail    common     nbias      vss        vss    sky130_fd_pr__nfet_01v8  w=4     l=1    nf=1  ad=1.16   as=1.16   pd=8.58   ps=8.58
xmirror       mirror     mirror     vdd        vdd    sky130_fd_pr__pfet_01v8  w=16    l=0.5  nf=4  ad=2.32   as=3.48   pd=17.16  ps=25.74
xmirrorcopy   level      mirror     vdd        vdd    sky130_fd_pr__pfet_01v8  w=16    l=0.5  nf=4  ad=2.32   as=3.48   pd=17.16  ps=25.74

* ----------------------------------------------------------------------------
* Output
* ----------------------------------------------------------------------------
* NOR with off slices the level node and holds the output low when disabled
xgatep1       gate       level      vdd        vdd    sky130_fd_pr__pfet_01v8  w=4     l=0.15 nf=1  ad=1.16   as=1.16   pd=8.58   ps=8.58
xgatep2       out        off        gate       vdd    sky130_fd_pr__pfet_01v8  w=4     l=0.15 nf=1  ad=1.16   as=1.16   pd=8.58   ps=8.58
xgaten1       out        level      vss        vss    sky130_fd_pr__nfet_01v8  w=1     l=0.15 nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58
xgaten2       out        off        vss        vss    sky130_fd_pr__nfet_01v8  w=1     l=0.15 nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------
* Estimates
cwiretail     tail       vss    10f
cwireplus     plus       vss    5f
cwireminus    minus      vss    5f
cwireupperp   upperplus  vss    3f
cwireupperm   upperminus vss    3f
cwirelevel    level      vss    3f
cwireout      out        vss    5f

.ends comparator
