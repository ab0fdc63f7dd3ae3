* loop.sp    Differential and common-mode loop gains of the three stage sizes

.param va=1 ia=0 phn=180

* The sub-ADC loads sit in reset, where some of their inner nodes are held only
* by leakage; at ss_n40C_1v71 the operating point failed every stepping method
* until 10 G shunts gave those nodes a path. 0.1 nS is 1e-4 of the OTA outputs'.
.options rshunt=1e10

.include ../ip/bias.spice
.include ../ip/ota_tc.spice
.include ../ip/ota_weak.spice
.include ../ip/mdac1_core.spice
.include ../ip/mdac2_core.spice
.include ../ip/mdacb_core.spice
.include ../ip/sacomp.spice
.include ../ip/subadc_slice.spice
.include ../ip/subadc.spice

*------------------------------------------------------------------------------
* Bench sources
*------------------------------------------------------------------------------
vsup vdd 0 {vdd}
vvrefp vrefpsrc 0 1.15
rvrefp vrefpsrc vrefpl 10
lvrefp vrefpl vrefp 1n
xcvrefp vrefp 0 sky130_fd_pr__cap_mim_m3_1 w=70 l=70
vvrefn vrefnsrc 0 0.65
rvrefn vrefnsrc vrefnl 10
lvrefn vrefnl vrefn 1n
xcvrefn vrefn 0 sky130_fd_pr__cap_mim_m3_1 w=70 l=70
vvcm vcmsrc 0 0.9
rvcm vcmsrc vcml 10
lvcm vcml vcm 1n
xcvcm vcm 0 sky130_fd_pr__cap_mim_m3_1 w=70 l=70
iba vdd ibiasa 20u
rba vdd ibiasa 1meg
cba vdd ibiasa 1p
ibb vdd ibiasb 20u
rbb vdd ibiasb 1meg
cbb vdd ibiasb 1p
ibc vdd ibiasc 20u
rbc vdd ibiasc 1meg
cbc vdd ibiasc 1p

* one bias cell for each stage size and its load, so that the loops stay apart
xbiasa ibiasa vbn1a vbp1a vbpc1a vbnc1a vicm1a vbn2a vbp2a vbpc2a vbnc2a vicm2a vbnba vbpba vbpcba vbncba vicmba vdd 0 bias
xbiasb ibiasb vbn1b vbp1b vbpc1b vbnc1b vicm1b vbn2b vbp2b vbpc2b vbnc2b vicm2b vbnbb vbpbb vbpcbb vbncbb vicmbb vdd 0 bias
xbiasc ibiasc vbn1c vbp1c vbpc1c vbnc1c vicm1c vbn2c vbp2c vbpc2c vbnc2c vicm2c vbnbc vbpbc vbpcbc vbncbc vicmbc vdd 0 bias

* The summing nodes and CMFB nodes of switched-capacitor stages float at DC.
* 1 GH chokes set them as the sampling phase would (summing nodes at vicm, output
* common mode at VCM by a DC servo) and are open at every frequency that counts.

*------------------------------------------------------------------------------
* mdac1_core amplifying, loaded by the next stage sampling
*------------------------------------------------------------------------------
xd1 vcm vcm o1p o1n f1p f1n cm1 t1p t1n vrefp vrefn vcm vicm1a vbn1a vbpc1a vbp1a
+ 0 0 vdd 0 vdd vdd 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vdd vdd 0 mdac1_core
ltp1 t1p vicm1a 1g
ltn1 t1n vicm1a 1g
es1 s1 0 vol='v(vbn1a) + 1 * (0.5 * (v(o1p) + v(o1n)) - 0.9)'
ls1 s1 cm1 1g
vp1 f1p o1p dc 0 ac {va} 0
vn1 f1n o1n dc 0 ac {va} {phn}
ip1 0 f1p dc 0 ac {ia} 0
in1 0 f1n dc 0 ac {ia} {phn}
xl1 o1p o1n l1p l1n l1p l1n lcm1 lt1p lt1n vrefp vrefn vcm vicm2a vbn2a vbpc2a vbp2a
+ vdd vdd 0 vdd vdd 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vdd vdd 0 mdac2_core
el1 r1 0 vol='v(vbn2a) + 1 * (0.5 * (v(l1p) + v(l1n)) - 0.9)'
ll1 r1 lcm1 1g
xs1l o1p o1n vrefp vrefn 0 0 0 vdd 0 0 0 h1 d1 u1 n1 z1 vdd 0 subadc
cw1p o1p 0 20f
cw1n o1n 0 20f

*------------------------------------------------------------------------------
* mdac2_core amplifying, loaded by the next stage sampling
*------------------------------------------------------------------------------
xd2 vcm vcm o2p o2n f2p f2n cm2 t2p t2n vrefp vrefn vcm vicm2b vbn2b vbpc2b vbp2b
+ 0 0 vdd 0 vdd 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vdd vdd 0 mdac2_core
ltp2 t2p vicm2b 1g
ltn2 t2n vicm2b 1g
es2 s2 0 vol='v(vbn2b) + 1 * (0.5 * (v(o2p) + v(o2n)) - 0.9)'
ls2 s2 cm2 1g
vp2 f2p o2p dc 0 ac {va} 0
vn2 f2n o2n dc 0 ac {va} {phn}
ip2 0 f2p dc 0 ac {ia} 0
in2 0 f2n dc 0 ac {ia} {phn}
xl2 o2p o2n l2p l2n l2p l2n lcm2 lt2p lt2n vrefp vrefn vcm vicmbb vbnbb vbncbb vbpcbb vbpbb
+ vdd vdd 0 vdd vdd 0 0 0 0 0 0 0 vdd vdd 0 mdacb_core
el2 r2 0 vol='v(vbnbb) + 1 * (0.5 * (v(l2p) + v(l2n)) - 0.9)'
ll2 r2 lcm2 1g
xs2l o2p o2n vrefp vrefn 0 0 0 vdd 0 0 0 h2 d2 u2 n2 z2 vdd 0 subadc
cw2p o2p 0 10f
cw2n o2n 0 10f

*------------------------------------------------------------------------------
* mdacb_core amplifying, loaded by the next stage sampling
*------------------------------------------------------------------------------
xdb vcm vcm obp obn fbp fbn cmb tbp tbn vrefp vrefn vcm vicmbc vbnbc vbncbc vbpcbc vbpbc
+ 0 0 vdd 0 vdd 0 0 0 0 0 0 0 vdd vdd 0 mdacb_core
ltpb tbp vicmbc 1g
ltnb tbn vicmbc 1g
esb sb 0 vol='v(vbnbc) + 1 * (0.5 * (v(obp) + v(obn)) - 0.9)'
lsb sb cmb 1g
vpb fbp obp dc 0 ac {va} 0
vnb fbn obn dc 0 ac {va} {phn}
ipb 0 fbp dc 0 ac {ia} 0
inb 0 fbn dc 0 ac {ia} {phn}
xlb obp obn lbp lbn lbp lbn lcmb ltbp ltbn vrefp vrefn vcm vicmbb vbnbb vbncbb vbpcbb vbpbb
+ vdd vdd 0 vdd vdd 0 0 0 0 0 0 0 vdd vdd 0 mdacb_core
elb rb 0 vol='v(vbnbb) + 1 * (0.5 * (v(lbp) + v(lbn)) - 0.9)'
llb rb lcmb 1g
xsbl obp obn vrefp vrefn 0 0 0 vdd 0 0 0 hb db ub nb zb vdd 0 subadc
cwbp obp 0 10f
cwbn obn 0 10f

.control
set units=degrees

* bias branch currents against the input diode's, scaled by each set's mirror
op
let iin = @m.xbiasa.xn0.msky130_fd_pr__nfet_01v8[id]
let win = @m.xbiasa.xn0.msky130_fd_pr__nfet_01v8[w] * @m.xbiasa.xn0.msky130_fd_pr__nfet_01v8[m]
let ierr_max_pct = 0
foreach set 1 2 b
  let iset = iin * @m.xbiasa.xs{$set}.xn1.msky130_fd_pr__nfet_01v8[w] * @m.xbiasa.xs{$set}.xn1.msky130_fd_pr__nfet_01v8[m] / win
  let ierr_{$set}_vbp_pct  = 100 * (@m.xbiasa.xs{$set}.xn1.msky130_fd_pr__nfet_01v8[id] / iset - 1)
  let ierr_{$set}_vbpc_pct = 100 * (@m.xbiasa.xs{$set}.xn3.msky130_fd_pr__nfet_01v8[id] / iset - 1)
  let ierr_{$set}_vbn_pct  = 100 * (@m.xbiasa.xs{$set}.xp2a.msky130_fd_pr__pfet_01v8[id] / iset - 1)
  let ierr_{$set}_vicm_pct = 100 * (@m.xbiasa.xs{$set}.xp4a.msky130_fd_pr__pfet_01v8[id] / iset - 1)
  print ierr_{$set}_vbp_pct ierr_{$set}_vbpc_pct ierr_{$set}_vbn_pct ierr_{$set}_vicm_pct
  let ierr_max_pct = max(ierr_max_pct, max(max(abs(ierr_{$set}_vbp_pct), abs(ierr_{$set}_vbpc_pct)), max(abs(ierr_{$set}_vbn_pct), abs(ierr_{$set}_vicm_pct))))
end
let iin_ua = iin * 1e6
print iin_ua
print ierr_max_pct

save v(f1p) i(vp1) v(f2p) i(vp2) v(fbp) i(vpb)

* differential: voltage, then current injection
ac dec 20 1k 20g
alterparam va=0
alterparam ia=1
reset
ac dec 20 1k 20g

* common mode
alterparam va=1
alterparam ia=0
alterparam phn=0
reset
ac dec 20 1k 20g
alterparam va=0
alterparam ia=1
reset
ac dec 20 1k 20g

* loop gains by Tian's method, and their margins
let tdm1 = -1 / (1 - 1 / (2 * (ac1.i(vp1) * ac2.v(f1p) - ac1.v(f1p) * ac2.i(vp1)) + ac1.v(f1p) + ac2.i(vp1)))
let tdm2 = -1 / (1 - 1 / (2 * (ac1.i(vp2) * ac2.v(f2p) - ac1.v(f2p) * ac2.i(vp2)) + ac1.v(f2p) + ac2.i(vp2)))
let tdmb = -1 / (1 - 1 / (2 * (ac1.i(vpb) * ac2.v(fbp) - ac1.v(fbp) * ac2.i(vpb)) + ac1.v(fbp) + ac2.i(vpb)))
let tcm1 = -1 / (1 - 1 / (2 * (ac3.i(vp1) * ac4.v(f1p) - ac3.v(f1p) * ac4.i(vp1)) + ac3.v(f1p) + ac4.i(vp1)))
let tcm2 = -1 / (1 - 1 / (2 * (ac3.i(vp2) * ac4.v(f2p) - ac3.v(f2p) * ac4.i(vp2)) + ac3.v(f2p) + ac4.i(vp2)))
let tcmb = -1 / (1 - 1 / (2 * (ac3.i(vpb) * ac4.v(fbp) - ac3.v(fbp) * ac4.i(vpb)) + ac3.v(fbp) + ac4.i(vpb)))
let phase_dm1 = cph(tdm1)
let gain_dm1 = vdb(tdm1)
meas ac ph_dm1 find phase_dm1 when gain_dm1=0 fall=1
meas ac ugf_dm1 when gain_dm1=0 fall=1
meas ac a0_dm1 find gain_dm1 at=1k
let phase_dm2 = cph(tdm2)
let gain_dm2 = vdb(tdm2)
meas ac ph_dm2 find phase_dm2 when gain_dm2=0 fall=1
meas ac ugf_dm2 when gain_dm2=0 fall=1
meas ac a0_dm2 find gain_dm2 at=1k
let phase_dmb = cph(tdmb)
let gain_dmb = vdb(tdmb)
meas ac ph_dmb find phase_dmb when gain_dmb=0 fall=1
meas ac ugf_dmb when gain_dmb=0 fall=1
meas ac a0_dmb find gain_dmb at=1k
let phase_cm1 = cph(tcm1)
let gain_cm1 = vdb(tcm1)
meas ac ph_cm1 find phase_cm1 when gain_cm1=0 fall=1
meas ac ugf_cm1 when gain_cm1=0 fall=1
meas ac a0_cm1 find gain_cm1 at=1k
let phase_cm2 = cph(tcm2)
let gain_cm2 = vdb(tcm2)
meas ac ph_cm2 find phase_cm2 when gain_cm2=0 fall=1
meas ac ugf_cm2 when gain_cm2=0 fall=1
meas ac a0_cm2 find gain_cm2 at=1k
let phase_cmb = cph(tcmb)
let gain_cmb = vdb(tcmb)
meas ac ph_cmb find phase_cmb when gain_cmb=0 fall=1
meas ac ugf_cmb when gain_cmb=0 fall=1
meas ac a0_cmb find gain_cmb at=1k
let pm1_deg = 180 + ph_dm1
let pm2_deg = 180 + ph_dm2
let pmb_deg = 180 + ph_dmb
let pmcm1_deg = 180 + ph_cm1
let pmcm2_deg = 180 + ph_cm2
let pmcmb_deg = 180 + ph_cmb
let pmcm_deg = min(pmcm1_deg, min(pmcm2_deg, pmcmb_deg))
print pm1_deg pm2_deg pmb_deg pmcm1_deg pmcm2_deg pmcmb_deg pmcm_deg
.endc
.end
