* sampling.sp    Stage-1 front end: charge held at a 9.6875 MHz, -1 dBFS input

.param amp=0.222815 fin=9.6875meg
.options klu method=trap reltol=1e-3
.include stage1_fixture.spice

bip vipsrc 0 v = 0.9 + amp * sin(6.283185307 * fin * time)
bin vinsrc 0 v = 0.9 - amp * sin(6.283185307 * fin * time)
rip vipsrc vinp 25
rin vinsrc vinn 25

.tran 20p 3.75u 0 2n

.control
set wr_singlescale
set wr_vecnames
save v(p1) v(p2) v(tp1) v(tn1)
+ v(xs1.xu0p.bot) v(xs1.xu1p.bot) v(xs1.xu2p.bot) v(xs1.xu3p.bot) v(xs1.xu4p.bot) v(xs1.xu5p.bot) v(xs1.xu6p.bot) v(xs1.xu7p.bot)
+ v(xs1.xu0n.bot) v(xs1.xu1n.bot) v(xs1.xu2n.bot) v(xs1.xu3n.bot) v(xs1.xu4n.bot) v(xs1.xu5n.bot) v(xs1.xu6n.bot) v(xs1.xu7n.bot)
run

* differential charge on the sixteen units over one unit capacitance
let held = (v(xs1.xu0p.bot) + v(xs1.xu1p.bot) + v(xs1.xu2p.bot) + v(xs1.xu3p.bot) + v(xs1.xu4p.bot) + v(xs1.xu5p.bot) + v(xs1.xu6p.bot) + v(xs1.xu7p.bot)) - 8 * v(tp1)
+ - (v(xs1.xu0n.bot) + v(xs1.xu1n.bot) + v(xs1.xu2n.bot) + v(xs1.xu3n.bot) + v(xs1.xu4n.bot) + v(xs1.xu5n.bot) + v(xs1.xu6n.bot) + v(xs1.xu7n.bot)) + 8 * v(tn1)
linearize held v(p1) v(p2)
wrdata sampling_wave.txt held v(p1) v(p2)
.endc
.end
