* stage1_fixture.spice    Stage 1 with clocks, bias and its stage-2 load

.include ../ip/bias.spice
.include ../ip/clkgen.spice
.include ../ip/ota_tc.spice
.include ../ip/ota_weak.spice
.include ../ip/mdac1_core.spice
.include ../ip/mdac2_core.spice
.include ../ip/sacomp.spice
.include ../ip/subadc_slice.spice
.include ../ip/subadc.spice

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

* forced decision held off
vcal ctl0 0 0

*------------------------------------------------------------------------------
* Clocks, bias, stage 1 as it converts outside calibration: the caldac would
* only pass p1 to the input boost and hold every unit select low, so it is
* left out to save run time
*------------------------------------------------------------------------------
xclk clk p1 p1b p1e p1eb p2 p2b p2e p2eb so se vdd 0 clkgen
xbias ibias vbn1 vbp1 vbpc1 vbnc1 vicm1 vbn2 vbp2 vbpc2 vbnc2 vicm2 vbnb vbpb vbpcb vbncb vicmb vdd 0 bias

* rest of the converter on the clocks
.include clock_load.spice

xsub vinp vinn vrefp vrefn so p2 p1 p1b ctl0 ctl0 ctl0 dh1 dl1 dup ddn dz vdd 0 subadc
xs1 vinp vinn o1p o1n o1p o1n cmfb1 tp1 tn1 vrefp vrefn vcm vicm1 vbn1 vbpc1 vbp1
+ p1 p1e p2 p1 p1b vdd 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 dup ddn dz vdd 0 mdac1_core
cdh1 dh1 0 5f
cdl1 dl1 0 5f
cw1p o1p 0 20f
cw1n o1n 0 20f

*------------------------------------------------------------------------------
* Stage 2 as the load, converting with its own sub-ADC. Stage 3 is left as its
* input capacitance (sampling units, sub-ADC and wire) to save a fifth of the
* run time; its units' charge at each sampling start would make b2 about 0.003
* more negative
*------------------------------------------------------------------------------
xsub2 o1p o1n vrefp vrefn se p1 p1 p1b ctl0 ctl0 ctl0 dh2 dl2 dup2 ddn2 dz2 vdd 0 subadc
xl2 o1p o1n o2p o2n o2p o2n cmfb2 tp2 tn2 vrefp vrefn vcm vicm2 vbn2 vbpc2 vbp2
+ p2 p2e p1 p2 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 dup2 ddn2 dz2 vdd 0 mdac2_core
cdh2 dh2 0 5f
cdl2 dl2 0 5f
cl2p o2p 0 0.45p
cl2n o2n 0 0.45p

* start the OTAs at their common mode
.ic v(o1p)=0.9 v(o1n)=0.9 v(cmfb1)=0.75
.ic v(o2p)=0.9 v(o2n)=0.9 v(cmfb2)=0.75
