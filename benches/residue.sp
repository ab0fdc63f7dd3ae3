* residue.sp    Stage-1 residue over +/-0.875 of full scale, 64 levels

.options klu method=trap reltol=1e-3
.include stage1_fixture.spice

* staircase: level n from 35 ns into cycle n-1 to 35 ns into cycle n, 1 ns edges
.param tfirst=0.5u
bvd vdiff 0 v = -0.4375 + 0.875 / 63 * max(0, min(63, floor((time - tfirst + 15n) / 50n)
+ - 1 + min(1, ((time - tfirst + 15n) / 50n - floor((time - tfirst + 15n) / 50n)) / 0.02)))
bip vipsrc 0 v = 0.9 + 0.5 * v(vdiff)
bin vinsrc 0 v = 0.9 - 0.5 * v(vdiff)
rip vipsrc vinp 25
rin vinsrc vinn 25

.tran 25n 3.75u 0 2n

.control
set wr_singlescale
set wr_vecnames
save v(vipsrc) v(vinsrc) v(o1p) v(o1n) v(dh1) v(dl1) v(o2p) v(o2n) v(dh2) v(dl2)
run
rusage traniter tranpoints rejected trantime
linearize v(vipsrc) v(vinsrc) v(o1p) v(o1n) v(dh1) v(dl1) v(o2p) v(o2n) v(dh2) v(dl2)
wrdata residue_wave.txt v(vipsrc) v(vinsrc) v(o1p) v(o1n) v(dh1) v(dl1) v(o2p) v(o2n) v(dh2) v(dl2)
.endc
.end
