* stress.sp    Thin-oxide voltages of stage 1 and the clocks at a full-scale input

.param amp=0.25 fin=9.6875meg
.options klu method=gear reltol=1e-3

.include ../ip/bias.spice
.include ../ip/clkgen.spice
.include ../ip/ota_weak.spice
.include ../ip/mdac1_core.spice
.include ../ip/mdac2_core.spice
.include ../ip/sacomp.spice
.include ../ip/subadc_slice.spice
.include ../ip/subadc.spice
.include ../ip/caldac.spice
.include ../ip/stage1.spice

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

* full scale, at a crest at every second turn-on of the input switches
bip vipsrc 0 v = 0.9 + amp * cos(6.283185307 * fin * (time - 50n))
bin vinsrc 0 v = 0.9 - amp * cos(6.283185307 * fin * (time - 50n))
rip vipsrc vinp 25
rin vinsrc vinn 25

vcal ctl0 0 0

*------------------------------------------------------------------------------
* Clocks, bias and stage 1 converting
*------------------------------------------------------------------------------
xclk clk p1 p1b p1e p1eb p2 p2b p2e p2eb so se vdd 0 clkgen
xbias ibias vbn1 vbp1 vbpc1 vbnc1 vicm1 vbn2 vbp2 vbpc2 vbnc2 vicm2 vbnb vbpb vbpcb vbncb vicmb vdd 0 bias

xs1 vinp vinn o1p o1n vrefp vrefn vcm vicm1 vbn1 vbnc1 vbpc1 vbp1
+ p1 p1e p1b p2 p1 p1b so ctl0 ctl0 ctl0 ctl0 ctl0 ctl0 ctl0 ctl0 ctl0 ctl0 ctl0 ctl0 dh1 dl1 vdd 0 stage1
cdh1 dh1 0 5f
cdl1 dl1 0 5f
cw1p o1p 0 20f
cw1n o1n 0 20f

*------------------------------------------------------------------------------
* Rest of the converter on the clocks
*------------------------------------------------------------------------------
.include clock_load.spice

*------------------------------------------------------------------------------
* Stage 2 as the load
*------------------------------------------------------------------------------
xsub2 o1p o1n vrefp vrefn se p1 p1 p1b ctl0 ctl0 ctl0 dh2 dl2 dup2 ddn2 dz2 vdd 0 subadc
cdh2 dh2 0 5f
cdl2 dl2 0 5f
xl2 o1p o1n o2p o2n o2p o2n cmfb2 tp2 tn2 vrefp vrefn vcm vicm2 vbn2 vbpc2 vbp2
+ p2 p2e p1 p2 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 dup2 ddn2 dz2 vdd 0 mdac2_core
cl2p o2p 0 0.45p
cl2n o2n 0 0.45p

.ic v(o1p)=0.9 v(o1n)=0.9 v(xs1.cmfb)=0.75
.ic v(o2p)=0.9 v(o2n)=0.9 v(cmfb2)=0.75

.tran 0.1n 210n 0 0.5n

.control
set filetype=binary
save allv
run
rusage traniter tranpoints rejected trantime
write stress.raw
.endc
.end
