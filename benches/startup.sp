* startup.sp    Supply ramp on bias, clocks and stage 1

.param vdd=1.8
.options klu method=trap reltol=1e-3

.include ../ip/bias.spice
.include ../ip/clkgen.spice
.include ../ip/ota_tc.spice
.include ../ip/mdac1_core.spice
.include ../ip/sacomp.spice
.include ../ip/subadc.spice
.include ../ip/caldac.spice
.include ../ip/stage1.spice

*------------------------------------------------------------------------------
* Bench sources: one ramped supply per block so that each current can be read
*------------------------------------------------------------------------------
vsupb rampb 0 pwl(0 0 1u {vdd})
rsupb rampb vddb 0.1
vsupc rampc 0 pwl(0 0 1u {vdd})
rsupc rampc vddc 0.1
vsups ramps 0 pwl(0 0 1u {vdd})
rsups ramps vdds 0.1

vclk clksrc 0 pulse(0 {vdd} 0 0.25n 0.25n 24.75n 50n)
rclk clksrc clk 50

ibias vddb ibias 20u
ribs  vddb ibias 1meg
cibs  vddb ibias 1p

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

vip vipsrc 0 0.95
vin vinsrc 0 0.85
rip vipsrc vinp 25
rin vinsrc vinn 25

vcal ctl0 0 0

*------------------------------------------------------------------------------
* Blocks
*------------------------------------------------------------------------------
xclk clk p1 p1b p1e p1eb p2 p2b p2e p2eb so se vddc 0 clkgen
xbias ibias vbn1 vbp1 vbpc1 vbnc1 vicm1 vbn2 vbp2 vbpc2 vbnc2 vicm2 vbnb vbpb vbpcb vbncb vicmb vddb 0 bias

xs1 vinp vinn o1p o1n vrefp vrefn vcm vicm1 vbn1 vbnc1 vbpc1 vbp1
+ p1 p1e p1b p2 p1 p1b so ctl0 ctl0 ctl0 ctl0 ctl0 ctl0 ctl0 ctl0 ctl0 ctl0 ctl0 ctl0 dh1 dl1 vdds 0 stage1
cdh1 dh1 0 5f
cdl1 dl1 0 5f

* stage-2 sampling capacitance and wire as the load
cl1p o1p 0 0.67p
cl1n o1n 0 0.67p

.tran 0.1n 4u 0 2n

.control
set wr_singlescale
set wr_vecnames
save v(o1p) v(o1n) i(vsupb) i(vsups)
run
let ibias_ua = -i(vsupb) * 1e6
let istage_ua = -i(vsups) * 1e6
let cm = 0.5 * (v(o1p) + v(o1n))
linearize ibias_ua istage_ua cm
wrdata startup_wave.txt ibias_ua istage_ua cm
.endc
.end
