*------------------------------------------------------------------------------
* caldac.spice    Calibration level and rotation decoder
*------------------------------------------------------------------------------
* Level code lev1 lev0: 00 all units at VCM, 01 unit rot alone, 10 units rot
* and rot xor 1, 11 all units but rot. The chosen units go to the signed bus,
* the others to VCM, only while ps is high and the stage is selected.
* The controls are latched while p1 is high, so a stage that samples in p2
* keeps them through its sampling instant at the next rising clock.
* id1/id0 (and complements) are tied by the parent to the stage's code.

.subckt caldac cal frc stg1 stg0 id1 id1b id0 id0b lev1 lev0 sgnin rot2 rot1 rot0
+ p1 p1b ps psb sgn sgnb pin pinb frco sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7
+ zer0 zer1 zer2 zer3 zer4 zer5 zer6 zer7 vdd vss

* stage select
xis1 stg1 stg1b vdd vss cd_inv
xis0 stg0 stg0b vdd vss cd_inv
xm1  stg1 stg1b m1 id1 id1b vdd vss cd_mux
xm0  stg0 stg0b m0 id0 id0b vdd vss cd_mux
xen  cal m1 m0 enb vdd vss cd_nand3
xeni enb en vdd vss cd_inv
xfr  frc m1 m0 frb vdd vss cd_nand3
xfri frb frco vdd vss cd_inv

* control latches
xlc en    p1 p1b cq  cqb  vdd vss cd_latch
xl1 lev1  p1 p1b l1q l1qb vdd vss cd_latch
xl0 lev0  p1 p1b l0q l0qb vdd vss cd_latch
xls sgnin p1 p1b sgn sgnb vdd vss cd_latchx
xr2 rot2  p1 p1b r2q r2qb vdd vss cd_latch
xr1 rot1  p1 p1b r1q r1qb vdd vss cd_latch
xr0 rot0  p1 p1b r0q r0qb vdd vss cd_latch

* phase gating
xpc ps cq  pcalb vdd vss cd_nand2
xpi ps cqb pinb  vdd vss cd_nand2
xpd pinb pin vdd vss cd_invx

* level lines
xl7  l1q l0q l7b vdd vss cd_nand2
xl7i l7b l7 vdd vss cd_inv
xxor l1q l0qb l1qb l0q xb vdd vss cd_aoi22
xxi  xb x vdd vss cd_inv
xa   pcalb xb  la  vdd vss cd_norx
xb   pcalb l7b lb  vdd vss cd_norx
xaz  pcalb x   laz vdd vss cd_norx
xbz  pcalb l7  lbz vdd vss cd_norx

* pair option of level 10
xl2  l1q l0qb l2b vdd vss cd_nand2
xu1  r0qb l2b u1 vdd vss cd_nand2
xu0  r0q  l2b u0 vdd vss cd_nand2

* units
xd0 r2qb r1qb u0 la lb laz lbz sel0 zer0 vdd vss cd_unit
xd1 r2qb r1qb u1 la lb laz lbz sel1 zer1 vdd vss cd_unit
xd2 r2qb r1q  u0 la lb laz lbz sel2 zer2 vdd vss cd_unit
xd3 r2qb r1q  u1 la lb laz lbz sel3 zer3 vdd vss cd_unit
xd4 r2q  r1qb u0 la lb laz lbz sel4 zer4 vdd vss cd_unit
xd5 r2q  r1qb u1 la lb laz lbz sel5 zer5 vdd vss cd_unit
xd6 r2q  r1q  u0 la lb laz lbz sel6 zer6 vdd vss cd_unit
xd7 r2q  r1q  u1 la lb laz lbz sel7 zer7 vdd vss cd_unit

* wire estimates
cwla la  vss 20f
cwlb lb  vss 20f
cwlaz laz vss 20f
cwlbz lbz vss 20f
.ends caldac

*------------------------------------------------------------------------------
* Cells of the decoder
*------------------------------------------------------------------------------
* unit: decode, then route la/lb to sel and laz/lbz to zer
.subckt cd_unit a b c la lb laz lbz sel zer vdd vss
xn   a b c hitb vdd vss cd_nand3
xi   hitb hit vdd vss cd_inv
xs1n sel hit  la  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ pass gates: the line drivers do the work
xs1p sel hitb la  vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xs2n sel hitb lb  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xs2p sel hit  lb  vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xz1n zer hit  laz vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xz1p zer hitb laz vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xz2n zer hitb lbz vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xz2p zer hit  lbz vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
.ends cd_unit

* transparent while g is high; dynamic store, held at most half a period
.subckt cd_latch d g gb q qb vdd vss
xtn d g  s vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xtp d gb s vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xi1 s qb vdd vss cd_inv
xi2 qb q vdd vss cd_inv
.ends cd_latch

* as cd_latch, with outputs that drive the sign switches
.subckt cd_latchx d g gb q qb vdd vss
xtn d g  s vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xtp d gb s vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xi1 s qb vdd vss cd_invx
xi2 qb q vdd vss cd_invx
.ends cd_latchx

* 2:1 select by a tied code: y = t ? a : ab
.subckt cd_mux a ab y t tb vdd vss
xan y t  a  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xap y tb a  vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xbn y tb ab vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xbp y t  ab vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
.ends cd_mux

.subckt cd_inv a y vdd vss
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
.ends cd_inv

.subckt cd_invx a y vdd vss
xn y a vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 200 fF of switch gates in 0.2 ns
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends cd_invx

.subckt cd_nand2 a b y vdd vss
xn1 y a m   vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xn2 m b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xp1 y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xp2 y b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
.ends cd_nand2

.subckt cd_nand3 a b c y vdd vss
xn1 y  a m1  vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
xn2 m1 b m2  vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
xn3 m2 c vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
xp1 y  a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xp2 y  b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xp3 y  c vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
.ends cd_nand3

* drives up to seven units' switch gates through the pass gates
.subckt cd_norx a b y vdd vss
xn1 y a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn2 y b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp1 y a m   vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ series pair, 0.3 ns into 200 fF
xp2 m b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends cd_norx

* y = !(a b + c d)
.subckt cd_aoi22 a b c d y vdd vss
xn1 y  a m1  vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xn2 m1 b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xn3 y  c m2  vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xn4 m2 d vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xp1 y  a m3  vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xp2 y  b m3  vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xp3 m3 c vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xp4 m3 d vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
.ends cd_aoi22
