*------------------------------------------------------------------------------
* subadc_unforced.spice    1.5-bit sub-ADC and DASC selects, never forced
*------------------------------------------------------------------------------

.subckt subadc_unforced vinp vinn vrefp vrefn st pa dh dl dup ddn dz vdd vss

*------------------------------------------------------------------------------
* strobe buffer
*------------------------------------------------------------------------------
* This inverter stands for the gated strobe of the forced sub-ADC with its
* gate held open, so the comparators are strobed with the same delay and edge.
Xsbn    stlb   st     vss    vss  sky130_fd_pr__nfet_01v8       w=1    l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58   $ matches the series pair of 2 um
Xsbp    stlb   st     vdd    vdd  sky130_fd_pr__pfet_01v8       w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58   ps=3.58

*------------------------------------------------------------------------------
* decision rails
*------------------------------------------------------------------------------
* Each rail is an inverter of its comparator output, active low, built from
* the decision devices of the forced sub-ADC's rail, then an inverter for the
* selects.

* hp rail
Xhpnd   hpgb   hp     vss    vss  sky130_fd_pr__nfet_01v8       w=1    l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58   $ decision path: one device
Xhppd   hpgb   hp     vdd    vdd  sky130_fd_pr__pfet_01v8       w=2    l=0.15 ad=0.58   as=0.58   pd=4.58   ps=4.58   $ comparator load as in the forced rail
Xhpip   hpg    hpgb   vdd    vdd  sky130_fd_pr__pfet_01v8       w=2    l=0.15 ad=0.58   as=0.58   pd=4.58   ps=4.58   $ drives two select inputs
Xhpin   hpg    hpgb   vss    vss  sky130_fd_pr__nfet_01v8       w=1    l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58   $ drives two select inputs

* hn rail
Xhnnd   hngb   hn     vss    vss  sky130_fd_pr__nfet_01v8       w=1    l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58   $ decision path: one device
Xhnpd   hngb   hn     vdd    vdd  sky130_fd_pr__pfet_01v8       w=2    l=0.15 ad=0.58   as=0.58   pd=4.58   ps=4.58   $ comparator load as in the forced rail
Xhnip   hng    hngb   vdd    vdd  sky130_fd_pr__pfet_01v8       w=2    l=0.15 ad=0.58   as=0.58   pd=4.58   ps=4.58   $ drives two select inputs
Xhnin   hng    hngb   vss    vss  sky130_fd_pr__nfet_01v8       w=1    l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58   $ drives two select inputs

* lp rail
Xlpnd   lpgb   lp     vss    vss  sky130_fd_pr__nfet_01v8       w=1    l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58   $ decision path: one device
Xlppd   lpgb   lp     vdd    vdd  sky130_fd_pr__pfet_01v8       w=2    l=0.15 ad=0.58   as=0.58   pd=4.58   ps=4.58   $ comparator load as in the forced rail
Xlpip   lpg    lpgb   vdd    vdd  sky130_fd_pr__pfet_01v8       w=2    l=0.15 ad=0.58   as=0.58   pd=4.58   ps=4.58   $ drives two select inputs
Xlpin   lpg    lpgb   vss    vss  sky130_fd_pr__nfet_01v8       w=1    l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58   $ drives two select inputs

* ln rail
Xlnnd   lngb   ln     vss    vss  sky130_fd_pr__nfet_01v8       w=1    l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58   $ decision path: one device
Xlnpd   lngb   ln     vdd    vdd  sky130_fd_pr__pfet_01v8       w=2    l=0.15 ad=0.58   as=0.58   pd=4.58   ps=4.58   $ comparator load as in the forced rail
Xlnip   lng    lngb   vdd    vdd  sky130_fd_pr__pfet_01v8       w=2    l=0.15 ad=0.58   as=0.58   pd=4.58   ps=4.58   $ drives two select inputs
Xlnin   lng    lngb   vss    vss  sky130_fd_pr__nfet_01v8       w=1    l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58   $ drives two select inputs

*------------------------------------------------------------------------------
* ladder, comparators, hold latches and DASC selects
*------------------------------------------------------------------------------

Xslice  vinp   vinn   vrefp  vrefn  stlb   pa     hp     hn     lp     ln     hpgb   hngb   lpgb   lngb
+       hpg    hng    lpg    lng    dh     dl     dup    ddn    dz     vdd    vss    subadc_slice

.ends subadc_unforced
