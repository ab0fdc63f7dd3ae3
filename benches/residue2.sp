* residue2.sp    Stage-2 residue over +/-0.875 of full scale, 64 levels

.options klu method=trap reltol=1e-3

.include ../ip/bias.spice
.include ../ip/clkgen.spice
.include ../ip/ota_tc.spice
.include ../ip/ota_weak.spice
.include ../ip/mdac2_core.spice
.include ../ip/mdacb_core.spice
.include ../ip/sacomp.spice
.include ../ip/subadc_slice.spice
.include ../ip/subadc.spice
.include ../ip/stageb.spice

*------------------------------------------------------------------------------
* Bench sources
*------------------------------------------------------------------------------
vsup vsrc 0 {vdd}
rsup vsrc vdd 0.1

vclk clksrc 0 pulse(0 {vdd} 0 0.25n 0.25n 24.75n 50n)
rclk clksrc clk 50

ibias vdd ibias 20u
ribs  vdd ibias 1meg
cibs  vdd ibias 1p

vrp vrpsrc 0 1.15
rrp vrpsrc vrpl 10
lrp vrpl vrefp 1n
vrn vrnsrc 0 0.65
rrn vrnsrc vrnl 10
lrn vrnl vrefn 1n
vcm vcmsrc 0 0.9
rcm vcmsrc vcml 10
lcm vcml vcm 1n
xcrp vrefp 0 sky130_fd_pr__cap_mim_m3_1 w=70 l=70
xcrn vrefn 0 sky130_fd_pr__cap_mim_m3_1 w=70 l=70
xccm vcm   0 sky130_fd_pr__cap_mim_m3_1 w=70 l=70

vcal ctl0 0 0

* Staircase on stage 2's inputs, which stage 1's outputs drive in the
* converter: level n from 10 ns into cycle n to 10 ns into cycle n + 1, so that
* stage 2 samples it at the rising CLK that ends cycle n.
.param tfirst=0.5u
bvd vdiff 0 v = -0.4375 + 0.875 / 63 * max(0, min(63, floor((time - tfirst - 10n) / 50n)
+ + min(1, ((time - tfirst - 10n) / 50n - floor((time - tfirst - 10n) / 50n)) / 0.02)))
bip vipsrc 0 v = 0.9 + 0.5 * v(vdiff)
bin vinsrc 0 v = 0.9 - 0.5 * v(vdiff)
rip vipsrc vinp 25
rin vinsrc vinn 25

*------------------------------------------------------------------------------
* Clocks, bias, stage 2 as it converts outside calibration, stage 3 as its load
*------------------------------------------------------------------------------
xclk clk p1 p1b p1e p1eb p2 p2b p2e p2eb so se vdd 0 clkgen
xbias ibias vbn1 vbp1 vbpc1 vbnc1 vicm1 vbn2 vbp2 vbpc2 vbnc2 vicm2 vbnb vbpb vbpcb vbncb vicmb vdd 0 bias

xsub2 vinp vinn vrefp vrefn se p1 p1 p1b ctl0 ctl0 ctl0 dh2 dl2 dup2 ddn2 dz2 vdd 0 subadc
xs2 vinp vinn o2p o2n o2p o2n cmfb2 tp2 tn2 vrefp vrefn vcm vicm2 vbn2 vbpc2 vbp2
+ p2 p2e p1 p2 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 dup2 ddn2 dz2 vdd 0 mdac2_core
cdh2 dh2 0 5f
cdl2 dl2 0 5f
cw2p o2p 0 10f
cw2n o2n 0 10f

xs3 o2p o2n o3p o3n vrefp vrefn vcm vicmb vbnb vbncb vbpcb vbpb
+ p1 p1e p2 p1 0 0 0 0 0 0 so p1 p1b 0 0 0 dh3 dl3 vdd 0 stageb
cdh3 dh3 0 5f
cdl3 dl3 0 5f
cl3p o3p 0 0.3p
cl3n o3n 0 0.3p

* start the OTAs at their common mode
.ic v(o2p)=0.9 v(o2n)=0.9 v(cmfb2)=0.75
.ic v(o3p)=0.9 v(o3n)=0.9 v(xs3.cmfb)=0.75

.tran 25n 3.75u 0 2n

.control
set wr_singlescale
set wr_vecnames
save v(vipsrc) v(vinsrc) v(o2p) v(o2n) v(dh2) v(dl2)
run
rusage traniter tranpoints rejected trantime
linearize v(vipsrc) v(vinsrc) v(o2p) v(o2n) v(dh2) v(dl2)
wrdata residue2_wave.txt v(vipsrc) v(vinsrc) v(o2p) v(o2n) v(dh2) v(dl2)
.endc
.end
