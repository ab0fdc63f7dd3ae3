*------------------------------------------------------------------------------
* subadc_slice.spice    Ladder, comparators, hold latches and DASC selects
*------------------------------------------------------------------------------

.subckt subadc_slice vinp vinn vrefp vrefn stlb pa hp hn lp ln hpgb hngb lpgb lngb hpg hng lpg lng
+ dh dl dup ddn dz vdd vss

*------------------------------------------------------------------------------
* threshold ladder
*------------------------------------------------------------------------------
* Eight equal units, 3:2:3, give vcm +/- Vref/8; 12.6 uA at the nominal references.
Xru1    vrefp  rt1    vss         sky130_fd_pr__res_high_po_0p35 l=4                                                $ unit: 5 kOhm
Xru2    rt1    rt2    vss         sky130_fd_pr__res_high_po_0p35 l=4
Xru3    rt2    taphi  vss         sky130_fd_pr__res_high_po_0p35 l=4
Xru4    taphi  rt3    vss         sky130_fd_pr__res_high_po_0p35 l=4
Xru5    rt3    taplo  vss         sky130_fd_pr__res_high_po_0p35 l=4
Xru6    taplo  rt4    vss         sky130_fd_pr__res_high_po_0p35 l=4
Xru7    rt4    rt5    vss         sky130_fd_pr__res_high_po_0p35 l=4
Xru8    rt5    vrefn  vss         sky130_fd_pr__res_high_po_0p35 l=4

* tap decoupling
* The threshold pairs kick the taps while they integrate, and the device that
* carries more current kicks harder; 1 pF holds that error near 1.5 mV.
Xchi    taphi  vss                sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4                                             $ 1 pF
Xclo    taplo  vss                sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4                                             $ matches xchi

* tail bias
* The ladder's middle biases the comparators' tail sources at 0.9 V.
Xcmid   rt3    vss                sky130_fd_pr__cap_mim_m3_1 w=10 l=10                                               $ 200 fF against switch kick

*------------------------------------------------------------------------------
* comparators
*------------------------------------------------------------------------------

* comparator clock
Xslp    stl    stlb   vdd    vdd  sky130_fd_pr__pfet_01v8       w=4    l=0.15 ad=1.16   as=1.16   pd=8.58   ps=8.58   $ two comparator clocks, 0.11 ns at ss, -40 C
Xsln    stl    stlb   vss    vss  sky130_fd_pr__nfet_01v8       w=2    l=0.15 ad=0.58   as=0.58   pd=4.58   ps=4.58   $ two comparator clocks, 0.11 ns at ss, -40 C

Xcmph   vinp   vinn   taphi  taplo  rt3    stl    hp     hn     vdd    vss    sacomp
Xcmpl   vinp   vinn   taplo  taphi  rt3    stl    lp     ln     vdd    vss    sacomp

*------------------------------------------------------------------------------
* hold latches
*------------------------------------------------------------------------------
* NAND set-reset latches: a falling rail sets its side, and both rails stay
* high through reset, so the bits hold until the next decision. The node under
* each rail's device is tied to vss while that rail is low. Left floating, it
* was pushed 0.35 V below vss when the feedback device turned off.

* dh latch
Xdhn1   dh     hpgb   dhm    vss  sky130_fd_pr__nfet_01v8       w=1    l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58
Xdhn2   dhm    dhb    vss    vss  sky130_fd_pr__nfet_01v8       w=1    l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58
Xdhnh2  dhm    hpg    vss    vss  sky130_fd_pr__nfet_01v8       w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ holds dhm while hpg is high
Xdhp1   dh     hpgb   vdd    vdd  sky130_fd_pr__pfet_01v8       w=1    l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58
Xdhp2   dh     dhb    vdd    vdd  sky130_fd_pr__pfet_01v8       w=1    l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58
Xdhn3   dhb    hngb   dhbm   vss  sky130_fd_pr__nfet_01v8       w=1    l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58
Xdhn4   dhbm   dh     vss    vss  sky130_fd_pr__nfet_01v8       w=1    l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58
Xdhnh4  dhbm   hng    vss    vss  sky130_fd_pr__nfet_01v8       w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ holds dhbm while hng is high
Xdhp3   dhb    hngb   vdd    vdd  sky130_fd_pr__pfet_01v8       w=1    l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58
Xdhp4   dhb    dh     vdd    vdd  sky130_fd_pr__pfet_01v8       w=1    l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58

* dl latch
Xdln1   dl     lpgb   dlm    vss  sky130_fd_pr__nfet_01v8       w=1    l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58
Xdln2   dlm    dlb    vss    vss  sky130_fd_pr__nfet_01v8       w=1    l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58
Xdlnh2  dlm    lpg    vss    vss  sky130_fd_pr__nfet_01v8       w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ holds dlm while lpg is high
Xdlp1   dl     lpgb   vdd    vdd  sky130_fd_pr__pfet_01v8       w=1    l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58
Xdlp2   dl     dlb    vdd    vdd  sky130_fd_pr__pfet_01v8       w=1    l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58
Xdln3   dlb    lngb   dlbm   vss  sky130_fd_pr__nfet_01v8       w=1    l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58
Xdln4   dlbm   dl     vss    vss  sky130_fd_pr__nfet_01v8       w=1    l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58
Xdlnh4  dlbm   lng    vss    vss  sky130_fd_pr__nfet_01v8       w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ holds dlbm while lng is high
Xdlp3   dlb    lngb   vdd    vdd  sky130_fd_pr__pfet_01v8       w=1    l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58
Xdlp4   dlb    dl     vdd    vdd  sky130_fd_pr__pfet_01v8       w=1    l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58

*------------------------------------------------------------------------------
* DASC selects
*------------------------------------------------------------------------------
* Domino on the dual-rail decisions: each select rises once, after both
* comparators have decided, whatever the order. An invalid code gives ddn alone.

* evaluate tree
Xfoot   ft     pa     vss    vss  sky130_fd_pr__nfet_01v8       w=4    l=0.15 ad=1.16   as=1.16   pd=8.58   ps=8.58   $ shared by the three branches
Xtlp    tl     lpg    ft     vss  sky130_fd_pr__nfet_01v8       w=2    l=0.15 ad=0.58   as=0.58   pd=4.58   ps=4.58   $ discharges 25 fF in 0.1 ns
Xtup    nup    hpg    tl     vss  sky130_fd_pr__nfet_01v8       w=2    l=0.15 ad=0.58   as=0.58   pd=4.58   ps=4.58   $ same as xtlp
Xtz     nz     hng    tl     vss  sky130_fd_pr__nfet_01v8       w=2    l=0.15 ad=0.58   as=0.58   pd=4.58   ps=4.58   $ same as xtlp
Xtdn    ndn    lng    ft     vss  sky130_fd_pr__nfet_01v8       w=2    l=0.15 ad=0.58   as=0.58   pd=4.58   ps=4.58   $ same as xtlp

* precharge
Xpcup   nup    pa     vdd    vdd  sky130_fd_pr__pfet_01v8       w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26   ps=2.26   $ restores node while pa is low
Xpcz    nz     pa     vdd    vdd  sky130_fd_pr__pfet_01v8       w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26   ps=2.26   $ same as xpcup
Xpcdn   ndn    pa     vdd    vdd  sky130_fd_pr__pfet_01v8       w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26   ps=2.26   $ same as xpcup

* drivers
Xdupp   dup    nup    vdd    vdd  sky130_fd_pr__pfet_01v8       w=10   l=0.15 ad=2.9    as=2.9    pd=20.58  ps=20.58  $ 150 fF in 0.3 ns at ss, -40 C
Xdupn   dup    nup    vss    vss  sky130_fd_pr__nfet_01v8       w=4    l=0.15 ad=1.16   as=1.16   pd=8.58   ps=8.58   $ 150 fF in 0.3 ns at ss, -40 C
Xdzp    dz     nz     vdd    vdd  sky130_fd_pr__pfet_01v8       w=10   l=0.15 ad=2.9    as=2.9    pd=20.58  ps=20.58  $ same as xdupp
Xdzn    dz     nz     vss    vss  sky130_fd_pr__nfet_01v8       w=4    l=0.15 ad=1.16   as=1.16   pd=8.58   ps=8.58   $ same as xdupn
Xddnp   ddn    ndn    vdd    vdd  sky130_fd_pr__pfet_01v8       w=10   l=0.15 ad=2.9    as=2.9    pd=20.58  ps=20.58  $ same as xdupp
Xddnn   ddn    ndn    vss    vss  sky130_fd_pr__nfet_01v8       w=4    l=0.15 ad=1.16   as=1.16   pd=8.58   ps=8.58   $ same as xdupn

.ends subadc_slice
