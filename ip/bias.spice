*------------------------------------------------------------------------------
* bias.spice    Cascoded OTA bias mirrors from the bench current
*------------------------------------------------------------------------------
* One set of outputs for each stage size (1: stage 1, 2: stage 2, b: back end).
* Every branch runs at the current density of the OTA finger it copies. Sets
* 1 and 2 copy the weak OTA, which makes its own nmos cascode gate, so their
* vbnc is left 20 mV over vicm to keep the copy's cascode saturated.

.subckt bias ibias vbn1 vbp1 vbpc1 vbnc1 vicm1 vbn2 vbp2 vbpc2 vbnc2 vicm2 vbnb vbpb vbpcb vbncb vicmb vdd vss

* input diode, low-voltage cascode
xr0  ibias  vbref  vss   sky130_fd_pr__res_high_po w=0.35 l=7                                         $ 7.5 k: mirror drains 0.15 V over ground
xn0c vbref  ibias  ni    vss  sky130_fd_pr__nfet_01v8 w=0.8 l=0.5 m=5 mult=5 ad=0.232 as=0.232 pd=2.18 ps=2.18 $ copy of the output cascodes
xn0  ni     vbref  vss   vss  sky130_fd_pr__nfet_01v8 w=0.8 l=0.5 m=5 mult=5 ad=0.232 as=0.232 pd=2.18 ps=2.18 $ five units: each set mirrors its own count
cdn0 ibias  vss    5f

xs1 vbn1 vbp1 vbpc1 vbnc1 vicm1 vbref ibias vdd vss bias_set wi=1.33 li=0.15 ll=0.15 lc=0.18 lr2=1
xs2 vbn2 vbp2 vbpc2 vbnc2 vicm2 vbref ibias vdd vss bias_set wi=1.33 li=0.15 ll=0.15 lc=0.18 lr2=1 units=6 $ 24 uA a finger: |b2| over 0.005 at ff_n40C_1v89
xsb vbnb vbpb vbpcb vbncb vicmb vbref ibias vdd vss bias_set
.ends bias

*------------------------------------------------------------------------------
* One set of five bias voltages, 80 uA
*------------------------------------------------------------------------------
* The load and tail copies sit under their own cascodes, so each copy sees the
* drain voltage of the device it stands for. Defaults are the strong OTA's.
.subckt bias_set vbn vbp vbpc vbnc vicm vbref vbrefc vdd vss wi=2.67 li=0.15 wl=6.67 ll=0.5 wc=6.67 lc=0.25 wt=4 lt=1 lr2=11.6 units=5

* load gate: wide-swing copy of load and cascode
xn1  n1   vbref  vss  vss sky130_fd_pr__nfet_01v8 w=0.8  l=0.5  m={units} mult={units} ad=0.232 as=0.232 pd=2.18 ps=2.18 $ 4 uA a unit from the bench current
xn1c vbp  vbrefc n1   vss sky130_fd_pr__nfet_01v8 w=0.8  l=0.5  m={units} mult={units} ad=0.232 as=0.232 pd=2.18 ps=2.18 $ cascode: copy error under 1 %
xp1a yp1  vbp    vdd  vdd sky130_fd_pr__pfet_01v8 w={wl} l={ll} ad={0.29*wl} as={0.29*wl} pd={2*wl+0.58} ps={2*wl+0.58} $ one load finger
xp1b vbp  vbpc   yp1  vdd sky130_fd_pr__pfet_01v8 w={wc} l={lc} ad={0.29*wc} as={0.29*wc} pd={2*wc+0.58} ps={2*wc+0.58} $ one cascode finger

* tail gate: tail copy under an input-device copy
xp2a yp2  vbp    vdd  vdd sky130_fd_pr__pfet_01v8 w={wl} l={ll} ad={0.29*wl} as={0.29*wl} pd={2*wl+0.58} ps={2*wl+0.58}
xp2b vbn  vbpc   yp2  vdd sky130_fd_pr__pfet_01v8 w={wc} l={lc} ad={0.29*wc} as={0.29*wc} pd={2*wc+0.58} ps={2*wc+0.58}
xn2a vbn  vicm   tr   vss sky130_fd_pr__nfet_01v8 w={wi} l={li} ad={0.29*wi} as={0.29*wi} pd={2*wi+0.58} ps={2*wi+0.58} $ puts the tail copy at the tail voltage
xn2b tr   vbn    vss  vss sky130_fd_pr__nfet_01v8 w=5    l=0.5  ad=1.45 as=1.45 pd=10.6 ps=10.6 $ one tail finger

* pmos cascode gate: cascode copy over a triode device
xn3  n3   vbref  vss  vss sky130_fd_pr__nfet_01v8 w=0.8  l=0.5  m={units} mult={units} ad=0.232 as=0.232 pd=2.18 ps=2.18
xn3c vbpc vbrefc n3   vss sky130_fd_pr__nfet_01v8 w=0.8  l=0.5  m={units} mult={units} ad=0.232 as=0.232 pd=2.18 ps=2.18
xp3a yp3  vbpc   vdd  vdd sky130_fd_pr__pfet_01v8 w={wt} l={lt} ad={0.29*wt} as={0.29*wt} pd={2*wt+0.58} ps={2*wt+0.58} $ triode: sets the load's drain voltage
xp3b vbpc vbpc   yp3  vdd sky130_fd_pr__pfet_01v8 w={wc} l={lc} ad={0.29*wc} as={0.29*wc} pd={2*wc+0.58} ps={2*wc+0.58} $ one cascode finger

* input common mode and nmos cascode gate
xp4a yp4  vbp    vdd  vdd sky130_fd_pr__pfet_01v8 w={wl} l={ll} ad={0.29*wl} as={0.29*wl} pd={2*wl+0.58} ps={2*wl+0.58}
xp4b vbnc vbpc   yp4  vdd sky130_fd_pr__pfet_01v8 w={wc} l={lc} ad={0.29*wc} as={0.29*wc} pd={2*wc+0.58} ps={2*wc+0.58}
xr2  vbnc vicm   vss  sky130_fd_pr__res_high_po w=0.35 l={lr2}                                       $ 12.5 k in the back-end set: cascode gate 0.25 V over vicm
xn4  vicm vicm   sa   vss sky130_fd_pr__nfet_01v8 w={wi} l={li} ad={0.29*wi} as={0.29*wi} pd={2*wi+0.58} ps={2*wi+0.58} $ one input finger
xr1  sa   vss    vss  sky130_fd_pr__res_high_po w=0.35 l=9.1                                         $ 10 k: 0.2 V of tail headroom

* decoupling
xcn  vbn  vss  sky130_fd_pr__cap_mim_m3_1 w=15 l=15 $ 0.5 pF
xcp  vdd  vbp  sky130_fd_pr__cap_mim_m3_1 w=15 l=15
xcpc vdd  vbpc sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcnc vbnc vss  sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xci  vicm vss  sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.9 pF, top plates dump charge here
.ends bias_set
