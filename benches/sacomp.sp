* sacomp.sp    Sub-ADC trip points, decision time and forced decisions

.options klu method=trap reltol=1e-3
.include ../ip/sacomp.spice
.include ../ip/subadc_slice.spice
.include ../ip/subadc.spice

*------------------------------------------------------------------------------
* Bench sources
*------------------------------------------------------------------------------
vsup vsrc 0 {vdd}
rsup vsrc vdd 0.1

vrp vrpsrc 0 1.15
rrp vrpsrc vrpl 10
lrp vrpl vrefp 1n
vrn vrnsrc 0 0.65
rrn vrnsrc vrnl 10
lrn vrnl vrefn 1n
xcrp vrefp 0 sky130_fd_pr__cap_mim_m3_1 w=70 l=70
xcrn vrefn 0 sky130_fd_pr__cap_mim_m3_1 w=70 l=70

* clocks, rising CLK at the start of each 50 ns cycle
* Stage-1 timing by default: the strobe rises with the end of p1 and pa is
* p2. The second forcing run moves them to stage 2's: the strobe rises at the
* end of p2 and pa is p1.
.param stdelay=25.2n stwidth=24n padelay=25.5n pawidth=23.5n
vp1  p1src  0 pulse(0 {vdd} 0.5n 0.2n 0.2n 24n 50n)
vp1b p1bsrc 0 pulse({vdd} 0 0.5n 0.2n 0.2n 24n 50n)
vst  stsrc  0 pulse(0 {vdd} {stdelay} 0.2n 0.2n {stwidth} 50n)
vpa  pasrc  0 pulse(0 {vdd} {padelay} 0.2n 0.2n {pawidth} 50n)
rp1  p1src  p1  50
rp1b p1bsrc p1b 50
rst  stsrc  st  50
rpa  pasrc  pa  50

*------------------------------------------------------------------------------
* Staircase
*------------------------------------------------------------------------------
* Six segments, one strobe a step: each input common mode of 0.8, 0.9 and
* 1.0 V sweeps the low threshold, then the high one, upward. The level moves
* 2 ns into the cycle over 1 ns, while both comparators reset.
.param steps=12 pitch=5m tfirst=0.2u force=0
.param c0=-125m c1=125m c2=-125m c3=125m c4=-125m c5=125m
.func center(s) {s < 0.5 ? c0 : s < 1.5 ? c1 : s < 2.5 ? c2 : s < 3.5 ? c3 : s < 4.5 ? c4 : c5}
.func level(k) {center(floor(k / steps)) + pitch * (k - steps * floor(k / steps) - steps / 2)}
.func common(k) {0.8 + 0.1 * floor(k / (2 * steps))}
.func index(t) {max(0, floor((t - tfirst - 2n) / 50n))}
.func previous(t) {max(0, index(t) - 1)}
.func fraction(t) {min(1, max(0, (t - tfirst - 2n) / 50n - index(t)) / 0.02)}
.func difference(t) {level(previous(t)) + fraction(t) * (level(index(t)) - level(previous(t)))}
.func commonmode(t) {common(previous(t)) + fraction(t) * (common(index(t)) - common(previous(t)))}

*------------------------------------------------------------------------------
* Forced decisions
*------------------------------------------------------------------------------
* Twelve conversions from tfirst with the pins at +0.65 V, then -0.65 V:
* forced -1, 0, +1 (then +1, 0, -1), each followed by a free conversion
* whose frcd carries the opposite of its right answer. The controls follow
* rising CLK like flip-flop outputs, 1 ns late through 100 ohm.
vfrc   frcraw   0 pwl(0 0 201.0n 0 201.2n {vdd} 251.0n {vdd} 251.2n 0 301.0n 0 301.2n {vdd} 351.0n {vdd} 351.2n 0
+ 401.0n 0 401.2n {vdd} 451.0n {vdd} 451.2n 0 501.0n 0 501.2n {vdd} 551.0n {vdd} 551.2n 0 601.0n 0 601.2n {vdd}
+ 651.0n {vdd} 651.2n 0 701.0n 0 701.2n {vdd} 751.0n {vdd} 751.2n 0)
vfrcd1 frcd1raw 0 pwl(0 0 401.0n 0 401.2n {vdd} 451.0n {vdd} 451.2n 0 501.0n 0 501.2n {vdd} 601.0n {vdd} 601.2n 0
+ 651.0n 0 651.2n {vdd} 701.0n {vdd} 701.2n 0 751.0n 0 751.2n {vdd})
vfrcd0 frcd0raw 0 pwl(0 0 301.0n 0 301.2n {vdd} 351.0n {vdd} 351.2n 0 401.0n 0 401.2n {vdd} 451.0n {vdd} 451.2n 0
+ 501.0n 0 501.2n {vdd} 701.0n {vdd} 701.2n 0 751.0n 0 751.2n {vdd})
bfrc   frcsrc   0 v = force * v(frcraw)
bfrcd1 frcd1src 0 v = force * v(frcd1raw)
bfrcd0 frcd0src 0 v = force * v(frcd0raw)
rfrc   frcsrc   frc   100
rfrcd1 frcd1src frcd1 100
rfrcd0 frcd0src frcd0 100
.func pinned(t) {t < tfirst + 302n ? 0.65 : t < tfirst + 303n ? 0.65 - 1.3 * (t - tfirst - 302n) / 1n : -0.65}

*------------------------------------------------------------------------------
* Input pins
*------------------------------------------------------------------------------
bvd vdiff 0 v = force > 0.5 ? pinned(time) : difference(time)
bvc vcm   0 v = force > 0.5 ? 0.9 : commonmode(time)
bip vipsrc 0 v = v(vcm) + 0.5 * v(vdiff)
bin vinsrc 0 v = v(vcm) - 0.5 * v(vdiff)
rip vipsrc vinp 25
rin vinsrc vinn 25

*------------------------------------------------------------------------------
* Sub-ADC with its stage-1 loads
*------------------------------------------------------------------------------
xsub vinp vinn vrefp vrefn st pa p1 p1b frc frcd1 frcd0 dh dl dup ddn dz vdd 0 subadc
cdh dh 0 5f
cdl dl 0 5f
cdup dup 0 150f
cddn ddn 0 150f
cdz  dz  0 150f

.control
set wr_singlescale
set wr_vecnames
save v(vipsrc) v(vinsrc) v(st) v(pa) v(xsub.hpg) v(xsub.hng) v(xsub.lpg) v(xsub.lng) v(dh) v(dl) v(dup) v(dz) v(ddn)

* coarse pass: 5 mV steps over 60 mV about each threshold
* The loop's 12 steps and its reads 20 ns after each strobe on the 1 ns grid
* follow the .param lines above.
tran 1n 3.8u 0 2n
linearize v(xsub.hpg) v(xsub.hng) v(xsub.lpg) v(xsub.lng)
let low = vector(6) * 0
let segment = 0
while segment < 6
  let odd = segment - 2 * floor(segment / 2)
  let step = 0
  while step < 12
    let at = 245 + 50 * (12 * segment + step)
    let high = odd * (v(xsub.hpg)[at] gt v(xsub.hng)[at]) + (1 - odd) * (v(xsub.lpg)[at] gt v(xsub.lng)[at])
    let low[segment] = low[segment] + 1 - high
    let step = step + 1
  end
  let segment = segment + 1
end
let parity = vector(6) - 2 * floor(vector(6) / 2)
let trip = 0.25 * parity - 0.125 - 30m + 5m * (low - 0.5)

* fine pass: 0.5 mV steps over 10 mV about each coarse trip point
alterparam steps = 20
alterparam pitch = 0.5m
let center = trip[0] + 0.25m
alterparam c0 = $&center
let center = trip[1] + 0.25m
alterparam c1 = $&center
let center = trip[2] + 0.25m
alterparam c2 = $&center
let center = trip[3] + 0.25m
alterparam c3 = $&center
let center = trip[4] + 0.25m
alterparam c4 = $&center
let center = trip[5] + 0.25m
alterparam c5 = $&center
reset
tran 1n 6.2u 0 2n
wrdata sacomp_wave.txt v(vipsrc) v(vinsrc) v(st) v(xsub.hpg) v(xsub.hng) v(xsub.lpg) v(xsub.lng) v(pa) v(dup) v(dz) v(ddn)

* forcing with stage-1 timing, then stage-2 timing
alterparam force = 1
reset
tran 1n 0.85u 0 2n
linearize v(dh) v(dl) v(dup) v(dz) v(ddn)
wrdata sacomp_force1.txt v(dh) v(dl) v(dup) v(dz) v(ddn)
alterparam stdelay = 49n
alterparam stwidth = 26.6n
alterparam padelay = 0.5n
alterparam pawidth = 24n
reset
tran 1n 0.85u 0 2n
linearize v(dh) v(dl) v(dup) v(dz) v(ddn)
wrdata sacomp_force2.txt v(dh) v(dl) v(dup) v(dz) v(ddn)
.endc
.end
