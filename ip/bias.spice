*------------------------------------------------------------------------------
* bias.spice    Mirrored OTA biases from the bench current
*------------------------------------------------------------------------------
* One set of outputs for each stage size (1: stage 1, 2: stage 2, b: back end).
* Every branch runs at the current density of the OTA device it copies, so the
* sets are equal in value and differ only in which stages load them.

.subckt bias ibias vbn1 vbp1 vbpc1 vbnc1 vicm1 vbn2 vbp2 vbpc2 vbnc2 vicm2 vbnb vbpb vbpcb vbncb vicmb vdd vss

* input diode
xn0 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirrors 1:1 into each branch
cdn0 ibias vss 5f

xs1 vbn1 vbp1 vbpc1 vbnc1 vicm1 ibias vdd vss bias_set
xs2 vbn2 vbp2 vbpc2 vbnc2 vicm2 ibias vdd vss bias_set
xsb vbnb vbpb vbpcb vbncb vicmb ibias vdd vss bias_set
.ends bias

*------------------------------------------------------------------------------
* One set of five bias voltages, 80 uA
*------------------------------------------------------------------------------
* The load and tail copies sit under their own cascodes, so each copy sees the
* drain voltage of the device it stands for.
.subckt bias_set vbn vbp vbpc vbnc vicm vbref vdd vss

* load gate: wide-swing copy of load and cascode
xn1  vbp  vbref vss  vss sky130_fd_pr__nfet_01v8 w=2    l=0.5  ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 20 uA from the bench current
xp1a yp1  vbp   vdd  vdd sky130_fd_pr__pfet_01v8 w=6.67 l=0.5  ad=1.0  as=1.0  pd=7.3  ps=7.3  $ one load finger
xp1b vbp  vbpc  yp1  vdd sky130_fd_pr__pfet_01v8 w=6.67 l=0.25 ad=1.0  as=1.0  pd=7.3  ps=7.3  $ one cascode finger

* tail gate: tail copy under an input-device copy
xp2a yp2  vbp   vdd  vdd sky130_fd_pr__pfet_01v8 w=6.67 l=0.5  ad=1.93 as=1.93 pd=13.9 ps=13.9
xp2b vbn  vbpc  yp2  vdd sky130_fd_pr__pfet_01v8 w=6.67 l=0.25 ad=1.93 as=1.93 pd=13.9 ps=13.9
xn2a vbn  vicm  tr   vss sky130_fd_pr__nfet_01v8 w=2.67 l=0.15 ad=0.4  as=0.4  pd=3.3  ps=3.3  $ puts the tail copy at the tail voltage
xn2b tr   vbn   vss  vss sky130_fd_pr__nfet_01v8 w=5    l=0.5  ad=0.75 as=0.75 pd=5.6  ps=5.6  $ one tail finger

* pmos cascode gate: diode at one eleventh of the cascode W/L
xn3  vbpc vbref vss  vss sky130_fd_pr__nfet_01v8 w=2    l=0.5  ad=0.58 as=0.58 pd=4.58 ps=4.58
xp3  vbpc vbpc  vdd  vdd sky130_fd_pr__pfet_01v8 w=0.6  l=0.25 ad=0.17 as=0.17 pd=1.78 ps=1.78 $ load keeps 80 mV over vdsat

* input common mode and nmos cascode gate
xp4a yp4  vbp   vdd  vdd sky130_fd_pr__pfet_01v8 w=6.67 l=0.5  ad=1.93 as=1.93 pd=13.9 ps=13.9
xp4b vbnc vbpc  yp4  vdd sky130_fd_pr__pfet_01v8 w=6.67 l=0.25 ad=1.93 as=1.93 pd=13.9 ps=13.9
xr2  vbnc vicm  vss sky130_fd_pr__res_high_po w=0.35 l=11.6 $ 12.5 k: cascode gate 0.25 V above the input
xn4  vicm vicm  sa   vss sky130_fd_pr__nfet_01v8 w=2.67 l=0.15 ad=0.4  as=0.4  pd=3.3  ps=3.3  $ one input finger
xr1  sa   vss   vss sky130_fd_pr__res_high_po w=0.35 l=9.1  $ 10 k: 0.2 V of tail headroom

* decoupling
xcn  vbn  vss  sky130_fd_pr__cap_mim_m3_1 w=15 l=15 $ 0.5 pF
xcp  vdd  vbp  sky130_fd_pr__cap_mim_m3_1 w=15 l=15
xcpc vdd  vbpc sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcnc vbnc vss  sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xci  vicm vss  sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.9 pF, top plates dump charge here
.ends bias_set
