* startup.sp    Supply ramp on bias, clocks, stage 1 and its stage-2 load

.options klu method=trap reltol=1e-3

.include ../ip/bias.spice
.include ../ip/clkgen.spice
.include ../ip/ota_weak.spice
.include ../ip/mdac1_core.spice
.include ../ip/mdac2_core.spice
.include ../ip/sacomp.spice
.include ../ip/subadc_slice.spice
.include ../ip/subadc.spice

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

* rest of the converter on the clocks
.include clock_load.spice

* stage 1 as it converts outside calibration; the caldac's 252 devices would
* pass p1 to the input boost and hold every select low, and its latches follow
* their inputs within a cycle, so it is left out to save a third of the run time
xsub vinp vinn vrefp vrefn so p2 p1 p1b ctl0 ctl0 ctl0 dh1 dl1 dup ddn dz vdds 0 subadc
xs1 vinp vinn o1p o1n o1p o1n cmfb1 tp1 tn1 vrefp vrefn vcm vicm1 vbn1 vbpc1 vbp1
+ p1 p1e p2 p1 p1b vdds 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 dup ddn dz vdds 0 mdac1_core
cdh1 dh1 0 5f
cdl1 dl1 0 5f

* stage 2 as the load, on the stage supply
xsub2 o1p o1n vrefp vrefn se p1 p1 p1b ctl0 ctl0 ctl0 dh2 dl2 dup2 ddn2 dz2 vdds 0 subadc
xl2 o1p o1n o2p o2n o2p o2n cmfb2 tp2 tn2 vrefp vrefn vcm vicm2 vbn2 vbpc2 vbp2
+ p2 p2e p1 p2 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 dup2 ddn2 dz2 vdds 0 mdac2_core
cdh2 dh2 0 5f
cdl2 dl2 0 5f
cw1p o1p 0 20f
cw1n o1n 0 20f
cl2p o2p 0 0.45p
cl2n o2n 0 0.45p

.tran 0.1n 3.3u 0 2n

.control
set wr_singlescale
set wr_vecnames
save v(o1p) v(o1n) i(vsupb) i(vsups) @m.xbias.xn0.msky130_fd_pr__nfet_01v8[id]
+ @m.xbias.xs1.xn1.msky130_fd_pr__nfet_01v8[id] @m.xbias.xs1.xn3.msky130_fd_pr__nfet_01v8[id]
+ @m.xbias.xs1.xp2a.msky130_fd_pr__pfet_01v8[id] @m.xbias.xs1.xp4a.msky130_fd_pr__pfet_01v8[id]
+ @m.xbias.xs2.xn1.msky130_fd_pr__nfet_01v8[id] @m.xbias.xs2.xn3.msky130_fd_pr__nfet_01v8[id]
+ @m.xbias.xs2.xp2a.msky130_fd_pr__pfet_01v8[id] @m.xbias.xs2.xp4a.msky130_fd_pr__pfet_01v8[id]
+ @m.xbias.xsb.xn1.msky130_fd_pr__nfet_01v8[id] @m.xbias.xsb.xn3.msky130_fd_pr__nfet_01v8[id]
+ @m.xbias.xsb.xp2a.msky130_fd_pr__pfet_01v8[id] @m.xbias.xsb.xp4a.msky130_fd_pr__pfet_01v8[id]
run
rusage traniter tranpoints rejected trantime

* bias branches, bias supply and stage supply in uA, output common mode in V
let ibias_ua = -i(vsupb) * 1e6
let istage_ua = -i(vsups) * 1e6
let in_ua = @m.xbias.xn0.msky130_fd_pr__nfet_01v8[id] * 1e6
foreach set 1 2 b
  let vbp{$set}_ua  = @m.xbias.xs{$set}.xn1.msky130_fd_pr__nfet_01v8[id] * 1e6
  let vbpc{$set}_ua = @m.xbias.xs{$set}.xn3.msky130_fd_pr__nfet_01v8[id] * 1e6
  let vbn{$set}_ua  = @m.xbias.xs{$set}.xp2a.msky130_fd_pr__pfet_01v8[id] * 1e6
  let vicm{$set}_ua = @m.xbias.xs{$set}.xp4a.msky130_fd_pr__pfet_01v8[id] * 1e6
end
let cm = 0.5 * (v(o1p) + v(o1n))
linearize ibias_ua istage_ua in_ua vbp1_ua vbpc1_ua vbn1_ua vicm1_ua vbp2_ua vbpc2_ua vbn2_ua vicm2_ua vbpb_ua vbpcb_ua vbnb_ua vicmb_ua cm
wrdata startup_wave.txt ibias_ua istage_ua in_ua vbp1_ua vbpc1_ua vbn1_ua vicm1_ua vbp2_ua vbpc2_ua vbn2_ua vicm2_ua vbpb_ua vbpcb_ua vbnb_ua vicmb_ua cm
.endc
.end
