* adc.sp    Whole converter: calibration, then a -1 dBFS sine at 9.6875 MHz

.param vdd=1.8
.param tsine=2.85u amp=0.222815 fin=9.6875meg
.options klu method=trap reltol=1e-3 trtol=15

.include ../ip/bias.spice
.include ../ip/clkgen.spice
.include ../ip/ota_tc.spice
.include ../ip/mdac1_core.spice
.include ../ip/mdac2_core.spice
.include ../ip/mdacb_core.spice
.include ../ip/sacomp.spice
.include ../ip/subadc.spice
.include ../ip/caldac.spice
.include ../ip/flash2.spice
.include ../ip/stage1.spice
.include ../ip/stage2.spice
.include ../ip/stageb.spice
.include ../ip/adc_top.spice
.include adc_controls.spice

*------------------------------------------------------------------------------
* Bench sources
*------------------------------------------------------------------------------
vsup vsrc 0 {vdd}
rsup vsrc VDD 0.1

vclk clksrc 0 pulse(0 {vdd} 0 0.25n 0.25n 24.75n 50n)
rclk clksrc CLK 50

ibias VDD IBIAS 20u
ribs  VDD IBIAS 1meg
cibs  VDD IBIAS 1p

vrp vrpsrc 0 1.15
rrp vrpsrc vrpl 10
lrp vrpl VREFP 1n
vrn vrnsrc 0 0.65
rrn vrnsrc vrnl 10
lrn vrnl VREFN 1n
vcm vcmsrc 0 0.9
rcm vcmsrc vcml 10
lcm vcml VCM 1n

* +0.4 V differential while calibrating, then the sine
bip vipsrc 0 v = 0.9 + (time < tsine ? 0.2 : amp * sin(6.283185307 * fin * (time - tsine)))
bin vinsrc 0 v = 0.9 - (time < tsine ? 0.2 : amp * sin(6.283185307 * fin * (time - tsine)))
rip vipsrc VINP 25
rin vinsrc VINN 25

*------------------------------------------------------------------------------
* Converter, outputs loaded as logic inputs
*------------------------------------------------------------------------------
xadc VINP VINN CLK IBIAS VREFP VREFN VCM CAL CALSTG1 CALSTG0 CALLEV1 CALLEV0 CALSGN CALROT2 CALROT1 CALROT0 FRC FRCD1 FRCD0
+ DH1 DH2 DH3 DH4 DH5 DH6 DH7 DH8 DH9 DH10 DH11
+ DL1 DL2 DL3 DL4 DL5 DL6 DL7 DL8 DL9 DL10 DL11
+ F2 F1 F0 VDD 0 adc_top

cdh1 DH1 0 5f
cdh2 DH2 0 5f
cdh3 DH3 0 5f
cdh4 DH4 0 5f
cdh5 DH5 0 5f
cdh6 DH6 0 5f
cdh7 DH7 0 5f
cdh8 DH8 0 5f
cdh9 DH9 0 5f
cdh10 DH10 0 5f
cdh11 DH11 0 5f
cdl1 DL1 0 5f
cdl2 DL2 0 5f
cdl3 DL3 0 5f
cdl4 DL4 0 5f
cdl5 DL5 0 5f
cdl6 DL6 0 5f
cdl7 DL7 0 5f
cdl8 DL8 0 5f
cdl9 DL9 0 5f
cdl10 DL10 0 5f
cdl11 DL11 0 5f
cf2 F2 0 5f
cf1 F1 0 5f
cf0 F0 0 5f

* start each OTA at its common mode; the power-up itself is the startup bench's
.ic v(xadc.o1p)=0.9 v(xadc.o1n)=0.9 v(xadc.xs1.cmfb)=0.75
.ic v(xadc.o2p)=0.9 v(xadc.o2n)=0.9 v(xadc.xs2.cmfb)=0.75
.ic v(xadc.o3p)=0.9 v(xadc.o3n)=0.9 v(xadc.xs3.cmfb)=0.75
.ic v(xadc.o4p)=0.9 v(xadc.o4n)=0.9 v(xadc.xs4.cmfb)=0.75
.ic v(xadc.o5p)=0.9 v(xadc.o5n)=0.9 v(xadc.xs5.cmfb)=0.75
.ic v(xadc.o6p)=0.9 v(xadc.o6n)=0.9 v(xadc.xs6.cmfb)=0.75
.ic v(xadc.o7p)=0.9 v(xadc.o7n)=0.9 v(xadc.xs7.cmfb)=0.75
.ic v(xadc.o8p)=0.9 v(xadc.o8n)=0.9 v(xadc.xs8.cmfb)=0.75
.ic v(xadc.o9p)=0.9 v(xadc.o9n)=0.9 v(xadc.xs9.cmfb)=0.75
.ic v(xadc.o10p)=0.9 v(xadc.o10n)=0.9 v(xadc.xs10.cmfb)=0.75
.ic v(xadc.o11p)=0.9 v(xadc.o11n)=0.9 v(xadc.xs11.cmfb)=0.75

.tran 25n 6.4u 0 2n

.control
set wr_singlescale
set wr_vecnames
save v(DH1) v(DH2) v(DH3) v(DH4) v(DH5) v(DH6) v(DH7) v(DH8) v(DH9) v(DH10) v(DH11)
+ v(DL1) v(DL2) v(DL3) v(DL4) v(DL5) v(DL6) v(DL7) v(DL8) v(DL9) v(DL10) v(DL11)
+ v(F2) v(F1) v(F0) v(vsrc) i(vsup) i(vrp) i(vrn) i(vcm)
run

* power over the sine record
let pdraw = -(v(vsrc) * i(vsup) + 1.15 * i(vrp) + 0.65 * i(vrn) + 0.9 * i(vcm))
meas tran pmean avg pdraw from=2.9u to=6.1u
let power_mw = pmean * 1e3
print power_mw

linearize v(DH1) v(DH2) v(DH3) v(DH4) v(DH5) v(DH6) v(DH7) v(DH8) v(DH9) v(DH10) v(DH11) v(DL1) v(DL2) v(DL3) v(DL4) v(DL5) v(DL6) v(DL7) v(DL8) v(DL9) v(DL10) v(DL11) v(F2) v(F1) v(F0)
wrdata adc_bits.txt v(DH1) v(DH2) v(DH3) v(DH4) v(DH5) v(DH6) v(DH7) v(DH8) v(DH9) v(DH10) v(DH11) v(DL1) v(DL2) v(DL3) v(DL4) v(DL5) v(DL6) v(DL7) v(DL8) v(DL9) v(DL10) v(DL11) v(F2) v(F1) v(F0)
rusage totiter
.endc
.end
