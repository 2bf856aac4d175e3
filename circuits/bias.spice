* ============================================================================
* bias.spice  Bias current mirrors and vdd/3 common-mode divider
* ============================================================================

.subckt bias ibias en_timer ib_f1 ib_f2 ib_f3 ib_ota ib_cmp vcm vdd vss

* ----------------------------------------------------------------------------
* Timer enable
* ----------------------------------------------------------------------------
xenablen         disable       en_timer      vss           vss           sky130_fd_pr__nfet_01v8    w=0.42   l=0.15 nf=1   ad=0.1218  as=0.1218  pd=1.42    ps=1.42    $ input inverter
xenablep         disable       en_timer      vdd           vdd           sky130_fd_pr__pfet_01v8    w=0.84   l=0.15 nf=1   ad=0.2436  as=0.2436  pd=2.26    ps=2.26
xbuffern         enable        disable       vss           vss           sky130_fd_pr__nfet_01v8    w=0.42   l=0.15 nf=1   ad=0.1218  as=0.1218  pd=1.42    ps=1.42
xbufferp         enable        disable       vdd           vdd           sky130_fd_pr__pfet_01v8    w=0.84   l=0.15 nf=1   ad=0.2436  as=0.2436  pd=2.26    ps=2.26

* ----------------------------------------------------------------------------
* Current mirrors
* ----------------------------------------------------------------------------
* Long, for matching. An output stays within 5 % of 10 uA down to 0.3 V.
xreference       ibias         ibias         vss           vss           sky130_fd_pr__nfet_01v8    w=8      l=2    nf=2   ad=1.16    as=2.32    pd=8.58    ps=17.16   $ 10 uA in
xfilter1         ib_f1         ibias         vss           vss           sky130_fd_pr__nfet_01v8    w=8      l=2    nf=2   ad=1.16    as=2.32    pd=8.58    ps=17.16
xfilter2         ib_f2         ibias         vss           vss           sky130_fd_pr__nfet_01v8    w=8      l=2    nf=2   ad=1.16    as=2.32    pd=8.58    ps=17.16
xfilter3         ib_f3         ibias         vss           vss           sky130_fd_pr__nfet_01v8    w=8      l=2    nf=2   ad=1.16    as=2.32    pd=8.58    ps=17.16
xtimerota        otadrain      ibias         vss           vss           sky130_fd_pr__nfet_01v8    w=8      l=2    nf=2   ad=1.16    as=2.32    pd=8.58    ps=17.16
xtimercmp        cmpdrain      ibias         vss           vss           sky130_fd_pr__nfet_01v8    w=8      l=2    nf=2   ad=1.16    as=2.32    pd=8.58    ps=17.16
xotaswitch       ib_ota        enable        otadrain      vss           sky130_fd_pr__nfet_01v8    w=2      l=0.15 nf=1   ad=0.58    as=0.58    pd=4.58    ps=4.58    $ off with the timer
xcmpswitch       ib_cmp        enable        cmpdrain      vss           sky130_fd_pr__nfet_01v8    w=2      l=0.15 nf=1   ad=0.58    as=0.58    pd=4.58    ps=4.58

* ----------------------------------------------------------------------------
* Common-mode divider
* ----------------------------------------------------------------------------
* Three equal 30 kohm units, about 20 uA, so vcm = vdd/3 tracks the supply.
xupper           vdd           middle        vss                         sky130_fd_pr__res_high_po  w=1      l=91
xmiddle          middle        vcm           vss                         sky130_fd_pr__res_high_po  w=1      l=91
xlower           vcm           vss           vss                         sky130_fd_pr__res_high_po  w=1      l=91
xdecouple        vcm           vss                                       sky130_fd_pr__cap_mim_m3_1 w=44.6   l=44.6                                                    $ about 4 pF

* ----------------------------------------------------------------------------
* Wire-load estimates
* ----------------------------------------------------------------------------
cwireibias       ibias         vss           20f
cwirevcm         vcm           vss           50f

.ends bias
