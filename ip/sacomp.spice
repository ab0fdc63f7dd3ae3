*------------------------------------------------------------------------------
* sacomp.spice    StrongARM comparator with threshold pair
*------------------------------------------------------------------------------

.subckt sacomp inp inn thp thn clk outp outn vdd vss

* triode input quad
* The split switches keep the input drains near ground, so the quad works in
* triode and its gain is set by the drain voltage rather than the common mode.
Xinp    zn     inp    vss    vss  sky130_fd_pr__nfet_01v8_lvt   w=6    l=1.25 ad=1.74   as=1.74   pd=12.58 ps=12.58  $ lvt: 0.74 V gate still in triode at ss
Xthn    zn     thn    vss    vss  sky130_fd_pr__nfet_01v8_lvt   w=6.1  l=1.25 ad=1.769  as=1.769  pd=12.78 ps=12.78  $ 1.7 % wider: offsets kickback tilt
Xinn    zp     inn    vss    vss  sky130_fd_pr__nfet_01v8_lvt   w=6    l=1.25 ad=1.74   as=1.74   pd=12.58 ps=12.58  $ area: 2 mV sigma each
Xthp    zp     thp    vss    vss  sky130_fd_pr__nfet_01v8_lvt   w=6.1  l=1.25 ad=1.769  as=1.769  pd=12.78 ps=12.78  $ matches xthn

* split tail
Xswn    dn     clk    zn     vss  sky130_fd_pr__nfet_01v8       w=8    l=0.15 ad=2.32   as=2.32   pd=16.58 ps=16.58  $ starts saturated: its mismatch sets most of the offset
Xswp    dp     clk    zp     vss  sky130_fd_pr__nfet_01v8       w=8    l=0.15 ad=2.32   as=2.32   pd=16.58 ps=16.58  $ matches xswn

* cross-coupled pairs
Xcnn    xn     xp     dn     vss  sky130_fd_pr__nfet_01v8       w=4    l=0.5  ad=1.16   as=1.16   pd=8.58  ps=8.58   $ offset gain 2.6; small to limit the charge dump
Xcnp    xp     xn     dp     vss  sky130_fd_pr__nfet_01v8       w=4    l=0.5  ad=1.16   as=1.16   pd=8.58  ps=8.58   $ matches xcnn
Xcpn    xn     xp     vdd    vdd  sky130_fd_pr__pfet_01v8_lvt   w=2    l=0.5  ad=0.58   as=0.58   pd=4.58  ps=4.58   $ lvt: overlaps nmos latch at 1.71 V, -40 C
Xcpp    xp     xn     vdd    vdd  sky130_fd_pr__pfet_01v8_lvt   w=2    l=0.5  ad=0.58   as=0.58   pd=4.58  ps=4.58   $ matches xcpn

* reset
Xrsn    xn     clk    vdd    vdd  sky130_fd_pr__pfet_01v8       w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26   $ recharges latch nodes in reset
Xrsp    xp     clk    vdd    vdd  sky130_fd_pr__pfet_01v8       w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26   $ matches xrsn

* output inverters
* Trip point set low so that the common-mode dip of xn and xp never shows.
Xopp    outp   xn     vdd    vdd  sky130_fd_pr__pfet_01v8       w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ weak pull-up: low trip point
Xopn    outp   xn     vss    vss  sky130_fd_pr__nfet_01v8       w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58   $ holds output low in reset
Xonp    outn   xp     vdd    vdd  sky130_fd_pr__pfet_01v8       w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ matches xopp
Xonn    outn   xp     vss    vss  sky130_fd_pr__nfet_01v8       w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58   $ matches xopn

.ends sacomp
