*------------------------------------------------------------------------------
* subadc.spice    1.5-bit sub-ADC with forcing and DASC selects
*------------------------------------------------------------------------------

.subckt subadc vinp vinn vrefp vrefn st pa p1 p1b frc frcd1 frcd0 dh dl dup ddn dz vdd vss

*------------------------------------------------------------------------------
* threshold ladder
*------------------------------------------------------------------------------
* Eight equal units, 3:2:3, give vcm +/- Vref/8; 12.6 uA at the nominal references.
Xru1    vrefp  rt1    vss         sky130_fd_pr__res_high_po_0p35 l=4                                                 $ unit: 5 kOhm
Xru2    rt1    rt2    vss         sky130_fd_pr__res_high_po_0p35 l=4
Xru3    rt2    taphi  vss         sky130_fd_pr__res_high_po_0p35 l=4
Xru4    taphi  rt3    vss         sky130_fd_pr__res_high_po_0p35 l=4
Xru5    rt3    taplo  vss         sky130_fd_pr__res_high_po_0p35 l=4
Xru6    taplo  rt4    vss         sky130_fd_pr__res_high_po_0p35 l=4
Xru7    rt4    rt5    vss         sky130_fd_pr__res_high_po_0p35 l=4
Xru8    rt5    vrefn  vss         sky130_fd_pr__res_high_po_0p35 l=4

* tap decoupling
Xchi    taphi  vss                sky130_fd_pr__cap_mim_m3_1 w=10 l=10                                               $ 200 fF: swallows pin release charge
Xclo    taplo  vss                sky130_fd_pr__cap_mim_m3_1 w=10 l=10                                               $ matches xchi

*------------------------------------------------------------------------------
* forcing controls, transparent while p1 is high
*------------------------------------------------------------------------------
* Dynamic latches: they hold for one p1-low phase only.

* frc latch
Xfrctn  frcl   p1     frc    vss  sky130_fd_pr__nfet_01v8       w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ minimum transmission gate
Xfrctp  frcl   p1b    frc    vdd  sky130_fd_pr__pfet_01v8       w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ minimum transmission gate
Xfrcip  frcb   frcl   vdd    vdd  sky130_fd_pr__pfet_01v8       w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26   $ drives the pin switches
Xfrcin  frcb   frcl   vss    vss  sky130_fd_pr__nfet_01v8       w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ drives the pin switches

* d1 latch
Xd1tn   d1l    p1     frcd1  vss  sky130_fd_pr__nfet_01v8       w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ minimum transmission gate
Xd1tp   d1l    p1b    frcd1  vdd  sky130_fd_pr__pfet_01v8       w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ minimum transmission gate
Xd1ip   d1b    d1l    vdd    vdd  sky130_fd_pr__pfet_01v8       w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26   $ drives the pin switches
Xd1in   d1b    d1l    vss    vss  sky130_fd_pr__nfet_01v8       w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ drives the pin switches

* d0 latch
Xd0tn   d0l    p1     frcd0  vss  sky130_fd_pr__nfet_01v8       w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ minimum transmission gate
Xd0tp   d0l    p1b    frcd0  vdd  sky130_fd_pr__pfet_01v8       w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ minimum transmission gate
Xd0ip   d0b    d0l    vdd    vdd  sky130_fd_pr__pfet_01v8       w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26   $ drives the pin switches
Xd0in   d0b    d0l    vss    vss  sky130_fd_pr__nfet_01v8       w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ drives the pin switches

*------------------------------------------------------------------------------
* threshold pins
*------------------------------------------------------------------------------
* A forced comparator gets one threshold pin pulled to vdd; the comparator
* reads the pins only until its latch decides after the rising edge of st, so
* later moves are ignored.
* The pull-up source node of each pair rests on one of its pins in normal mode.

* pull-ups
Xpuh    pullh  frcb   vdd    vdd  sky130_fd_pr__pfet_01v8       w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58   $ charges the 170 fF pin within a phase
Xpuh1   thhn   d1b    pullh  vdd  sky130_fd_pr__pfet_01v8       w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58   $ forces dh = 1
Xpuh0   thhp   d1l    pullh  vdd  sky130_fd_pr__pfet_01v8       w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58   $ forces dh = 0
Xpul    pulll  frcb   vdd    vdd  sky130_fd_pr__pfet_01v8       w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58   $ matches xpuh
Xpul1   thln   d0b    pulll  vdd  sky130_fd_pr__pfet_01v8       w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58   $ forces dl = 1
Xpul0   thlp   d0l    pulll  vdd  sky130_fd_pr__pfet_01v8       w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58   $ forces dl = 0

* tap switches
* Each pin leaves its tap only while it is pulled up.
Xswhn0  thhn   frcl   taplo  vdd  sky130_fd_pr__pfet_01v8_lvt   w=4    l=0.35 ad=1.16   as=1.16   pd=8.58  ps=8.58   $ lvt, wide: holds the pin to the tap decap
Xswhn1  thhn   d1l    taplo  vdd  sky130_fd_pr__pfet_01v8_lvt   w=1    l=0.35 ad=0.29   as=0.29   pd=2.58  ps=2.58   $ keeps pin on tap when dh forced 0
Xswhp0  thhp   frcl   taphi  vdd  sky130_fd_pr__pfet_01v8_lvt   w=4    l=0.35 ad=1.16   as=1.16   pd=8.58  ps=8.58   $ matches xswhn0
Xswhp1  thhp   d1b    taphi  vdd  sky130_fd_pr__pfet_01v8_lvt   w=1    l=0.35 ad=0.29   as=0.29   pd=2.58  ps=2.58   $ keeps pin on tap when dh forced 1
Xswln0  thln   frcl   taphi  vdd  sky130_fd_pr__pfet_01v8_lvt   w=4    l=0.35 ad=1.16   as=1.16   pd=8.58  ps=8.58   $ matches xswhn0
Xswln1  thln   d0l    taphi  vdd  sky130_fd_pr__pfet_01v8_lvt   w=1    l=0.35 ad=0.29   as=0.29   pd=2.58  ps=2.58   $ keeps pin on tap when dl forced 0
Xswlp0  thlp   frcl   taplo  vdd  sky130_fd_pr__pfet_01v8_lvt   w=4    l=0.35 ad=1.16   as=1.16   pd=8.58  ps=8.58   $ matches xswhn0
Xswlp1  thlp   d0b    taplo  vdd  sky130_fd_pr__pfet_01v8_lvt   w=1    l=0.35 ad=0.29   as=0.29   pd=2.58  ps=2.58   $ keeps pin on tap when dl forced 1

* pin decoupling
* Kickback through the 4 um switches would tilt the threshold by 7 mV without these.
Xchhp   thhp   vss                sky130_fd_pr__cap_mim_m3_1 w=7 l=7                                                 $ 98 fF: holds the pin against kickback
Xchhn   thhn   vss                sky130_fd_pr__cap_mim_m3_1 w=7 l=7                                                 $ matches xchhp
Xchlp   thlp   vss                sky130_fd_pr__cap_mim_m3_1 w=7 l=7                                                 $ matches xchhp
Xchln   thln   vss                sky130_fd_pr__cap_mim_m3_1 w=7 l=7                                                 $ matches xchhp

*------------------------------------------------------------------------------
* comparators
*------------------------------------------------------------------------------
Xcmph   vinp   vinn   thhp   thhn   st     hp     hn     vdd    vss    sacomp
Xcmpl   vinp   vinn   thlp   thln   st     lp     ln     vdd    vss    sacomp

*------------------------------------------------------------------------------
* hold latches
*------------------------------------------------------------------------------
* The comparator outputs feed the pull-down sources: the output that rises
* lifts one side through its nmos and flips the latch; both sit at vss in reset.

* dh latch
Xhhp    dh     dhb    vdd    vdd  sky130_fd_pr__pfet_01v8       w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26   $ high vt: off while partner is at 1 V
Xhhn    dh     dhb    hp     vss  sky130_fd_pr__nfet_01v8_lvt   w=2    l=0.5  ad=0.58   as=0.58   pd=4.58  ps=4.58   $ lvt, long: lifts dh to 1.1 V at ss, -40 C
Xhbp    dhb    dh     vdd    vdd  sky130_fd_pr__pfet_01v8       w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26   $ matches xhhp
Xhbn    dhb    dh     hn     vss  sky130_fd_pr__nfet_01v8_lvt   w=2    l=0.5  ad=0.58   as=0.58   pd=4.58  ps=4.58   $ matches xhhn

* dl latch
Xlhp    dl     dlb    vdd    vdd  sky130_fd_pr__pfet_01v8       w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26   $ matches xhhp
Xlhn    dl     dlb    lp     vss  sky130_fd_pr__nfet_01v8_lvt   w=2    l=0.5  ad=0.58   as=0.58   pd=4.58  ps=4.58   $ matches xhhn
Xlbp    dlb    dl     vdd    vdd  sky130_fd_pr__pfet_01v8       w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26   $ matches xhhp
Xlbn    dlb    dl     ln     vss  sky130_fd_pr__nfet_01v8_lvt   w=2    l=0.5  ad=0.58   as=0.58   pd=4.58  ps=4.58   $ matches xhhn

*------------------------------------------------------------------------------
* DASC selects
*------------------------------------------------------------------------------
* Domino on the dual-rail comparator outputs: each select rises once, after both
* comparators have decided, whatever the order. An invalid code gives ddn alone.

* evaluate tree
Xfoot   ft     pa     vss    vss  sky130_fd_pr__nfet_01v8       w=4    l=0.15 ad=1.16   as=1.16   pd=8.58  ps=8.58   $ shared by the three branches
Xtlp    tl     lp     ft     vss  sky130_fd_pr__nfet_01v8       w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58   $ discharges 25 fF in 0.1 ns
Xtup    nup    hp     tl     vss  sky130_fd_pr__nfet_01v8       w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58   $ same as xtlp
Xtz     nz     hn     tl     vss  sky130_fd_pr__nfet_01v8       w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58   $ same as xtlp
Xtdn    ndn    ln     ft     vss  sky130_fd_pr__nfet_01v8       w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58   $ same as xtlp

* precharge
Xpcup   nup    pa     vdd    vdd  sky130_fd_pr__pfet_01v8       w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26   $ restores node while pa is low
Xpcz    nz     pa     vdd    vdd  sky130_fd_pr__pfet_01v8       w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26   $ same as xpcup
Xpcdn   ndn    pa     vdd    vdd  sky130_fd_pr__pfet_01v8       w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26   $ same as xpcup

* drivers
Xdupp   dup    nup    vdd    vdd  sky130_fd_pr__pfet_01v8       w=10   l=0.15 ad=2.9    as=2.9    pd=20.58 ps=20.58  $ 150 fF in 0.3 ns at ss, -40 C
Xdupn   dup    nup    vss    vss  sky130_fd_pr__nfet_01v8       w=4    l=0.15 ad=1.16   as=1.16   pd=8.58  ps=8.58   $ 150 fF in 0.3 ns at ss, -40 C
Xdzp    dz     nz     vdd    vdd  sky130_fd_pr__pfet_01v8       w=10   l=0.15 ad=2.9    as=2.9    pd=20.58 ps=20.58  $ same as xdupp
Xdzn    dz     nz     vss    vss  sky130_fd_pr__nfet_01v8       w=4    l=0.15 ad=1.16   as=1.16   pd=8.58  ps=8.58   $ same as xdupn
Xddnp   ddn    ndn    vdd    vdd  sky130_fd_pr__pfet_01v8       w=10   l=0.15 ad=2.9    as=2.9    pd=20.58 ps=20.58  $ same as xdupp
Xddnn   ddn    ndn    vss    vss  sky130_fd_pr__nfet_01v8       w=4    l=0.15 ad=1.16   as=1.16   pd=8.58  ps=8.58   $ same as xdupn

.ends subadc
