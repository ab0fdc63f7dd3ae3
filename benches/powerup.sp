* powerup.sp    Whole converter from a 1 us supply ramp, no initial conditions

.options klu method=trap reltol=1e-3

.include ../ip/bias.spice
.include ../ip/clkgen.spice
.include ../ip/ota_tc.spice
.include ../ip/mdac1_core.spice
.include ../ip/mdac2_core.spice
.include ../ip/mdacb_core.spice
.include ../ip/sacomp.spice
.include ../ip/subadc_slice.spice
.include ../ip/subadc.spice
.include ../ip/subadc_unforced.spice
.include ../ip/caldac.spice
.include ../ip/caldacb.spice
.include ../ip/flash2.spice
.include ../ip/stage1.spice
.include ../ip/stage2.spice
.include ../ip/stageb.spice
.include ../ip/stageb_unforced.spice
.include ../ip/adc_top.spice

*------------------------------------------------------------------------------
* Bench sources, each ramped with the supply
*------------------------------------------------------------------------------
vsup vsrc 0 pwl(0 0 1u {vdd})
rsup vsrc VDD 0.1

vclk clkunit 0 pulse(0 1 0 0.25n 0.25n 24.75n 50n)
bclk clksrc 0 v = v(vsrc) * v(clkunit)
rclk clksrc CLK 50

ibias VDD IBIAS 20u
ribs  VDD IBIAS 1meg
cibs  VDD IBIAS 1p

brp vrpsrc 0 v = 1.15 * v(vsrc) / {vdd}
rrp vrpsrc vrpl 10
lrp vrpl VREFP 1n
brn vrnsrc 0 v = 0.65 * v(vsrc) / {vdd}
rrn vrnsrc vrnl 10
lrn vrnl VREFN 1n
bcm vcmsrc 0 v = 0.9 * v(vsrc) / {vdd}
rcm vcmsrc vcml 10
lcm vcml VCM 1n

* input 0.1 V differential above mid-scale, controls low
bip vipsrc 0 v = (0.9 + 0.05) * v(vsrc) / {vdd}
bin vinsrc 0 v = (0.9 - 0.05) * v(vsrc) / {vdd}
rip vipsrc VINP 25
rin vinsrc VINN 25
vctl ctl 0 0

*------------------------------------------------------------------------------
* Converter, outputs loaded as logic inputs
*------------------------------------------------------------------------------
xadc VINP VINN CLK IBIAS VREFP VREFN VCM ctl ctl ctl ctl ctl ctl ctl ctl ctl ctl ctl ctl
+ DH1 DH2 DH3 DH4 DH5 DH6 DH7 DH8 DH9 DH10 DH11
+ DL1 DL2 DL3 DL4 DL5 DL6 DL7 DL8 DL9 DL10 DL11
+ F2 F1 F0 VDD 0 adc_top

cdh1  DH1  0 5f
cdh2  DH2  0 5f
cdh3  DH3  0 5f
cdh4  DH4  0 5f
cdh5  DH5  0 5f
cdh6  DH6  0 5f
cdh7  DH7  0 5f
cdh8  DH8  0 5f
cdh9  DH9  0 5f
cdh10 DH10 0 5f
cdh11 DH11 0 5f
cdl1  DL1  0 5f
cdl2  DL2  0 5f
cdl3  DL3  0 5f
cdl4  DL4  0 5f
cdl5  DL5  0 5f
cdl6  DL6  0 5f
cdl7  DL7  0 5f
cdl8  DL8  0 5f
cdl9  DL9  0 5f
cdl10 DL10 0 5f
cdl11 DL11 0 5f
cf2   F2   0 5f
cf1   F1   0 5f
cf0   F0   0 5f

.tran 1n 4u 0 2n

.control
set wr_singlescale
set wr_vecnames
save v(xadc.o1p) v(xadc.o1n) v(xadc.o2p) v(xadc.o2n) v(xadc.o3p) v(xadc.o3n) v(xadc.o4p) v(xadc.o4n)
+ v(xadc.o5p) v(xadc.o5n) v(xadc.o6p) v(xadc.o6n) v(xadc.o7p) v(xadc.o7n) v(xadc.o8p) v(xadc.o8n)
+ v(xadc.o9p) v(xadc.o9n) v(xadc.o10p) v(xadc.o10n) v(xadc.o11p) v(xadc.o11n) i(vsup)
+ v(DH1) v(DH2) v(DH3) v(DH4) v(DH5) v(DH6) v(DH7) v(DH8) v(DH9) v(DH10) v(DH11)
+ v(DL1) v(DL2) v(DL3) v(DL4) v(DL5) v(DL6) v(DL7) v(DL8) v(DL9) v(DL10) v(DL11) v(F2) v(F1) v(F0)
run
let isupply_ma = -i(vsup) * 1e3
let cm1 = 0.5 * (v(xadc.o1p) + v(xadc.o1n))
let cm2 = 0.5 * (v(xadc.o2p) + v(xadc.o2n))
let cm3 = 0.5 * (v(xadc.o3p) + v(xadc.o3n))
let cm4 = 0.5 * (v(xadc.o4p) + v(xadc.o4n))
let cm5 = 0.5 * (v(xadc.o5p) + v(xadc.o5n))
let cm6 = 0.5 * (v(xadc.o6p) + v(xadc.o6n))
let cm7 = 0.5 * (v(xadc.o7p) + v(xadc.o7n))
let cm8 = 0.5 * (v(xadc.o8p) + v(xadc.o8n))
let cm9 = 0.5 * (v(xadc.o9p) + v(xadc.o9n))
let cm10 = 0.5 * (v(xadc.o10p) + v(xadc.o10n))
let cm11 = 0.5 * (v(xadc.o11p) + v(xadc.o11n))
linearize isupply_ma cm1 cm2 cm3 cm4 cm5 cm6 cm7 cm8 cm9 cm10 cm11 v(DH1) v(DH2) v(DH3) v(DH4) v(DH5) v(DH6) v(DH7) v(DH8) v(DH9) v(DH10) v(DH11) v(DL1) v(DL2) v(DL3) v(DL4) v(DL5) v(DL6) v(DL7) v(DL8) v(DL9) v(DL10) v(DL11) v(F2) v(F1) v(F0)
wrdata powerup_wave.txt isupply_ma cm1 cm2 cm3 cm4 cm5 cm6 cm7 cm8 cm9 cm10 cm11 v(DH1) v(DH2) v(DH3) v(DH4) v(DH5) v(DH6) v(DH7) v(DH8) v(DH9) v(DH10) v(DH11) v(DL1) v(DL2) v(DL3) v(DL4) v(DL5) v(DL6) v(DL7) v(DL8) v(DL9) v(DL10) v(DL11) v(F2) v(F1) v(F0)
.endc
.end
