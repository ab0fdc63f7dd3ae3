*------------------------------------------------------------------------------
* subadc.spice    1.5-bit sub-ADC with forcing and DASC selects
*------------------------------------------------------------------------------

.subckt subadc vinp vinn vrefp vrefn st pa p1 p1b frc frcd1 frcd0 dh dl dup ddn dz vdd vss

*------------------------------------------------------------------------------
* forcing controls
*------------------------------------------------------------------------------
* The first latches are transparent while p1 is high, the second ones while
* st is low, so the forced decision is held for the whole strobe: stage 2
* decides after p1 has reopened the first latches for the next conversion.
* Each latch closes its own feedback gate while it holds. Held dynamically,
* the storage nodes were kicked 0.15 V past the rails by the clock edges.
* Every storage and feedback node also carries 8 fF of MIM (bottom plate on
* vss). With only minimum drains and gates on it, a node was lifted 0.1 to
* 0.15 V past the rail by its driver's gate-drain charge whenever the latch
* flipped, which happens at every change of the forced code.

* frc latches
Xfrctn  frcl   p1     frc    vss  sky130_fd_pr__nfet_01v8       w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ minimum transmission gate
Xfrctp  frcl   p1b    frc    vdd  sky130_fd_pr__pfet_01v8       w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ minimum transmission gate
Xfrcip  frcb   frcl   vdd    vdd  sky130_fd_pr__pfet_01v8       w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26   ps=2.26
Xfrcin  frcb   frcl   vss    vss  sky130_fd_pr__nfet_01v8       w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
Xcfrcl  frcl   vss                sky130_fd_pr__cap_mim_m3_1 w=2 l=2                                                 $ 8 fF, see above
Xfrcfp  frcf   frcb   vdd    vdd  sky130_fd_pr__pfet_01v8       w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
Xfrcfn  frcf   frcb   vss    vss  sky130_fd_pr__nfet_01v8       w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
Xcfrcf  frcf   vss                sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xfrckn  frcl   p1b    frcf   vss  sky130_fd_pr__nfet_01v8       w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ feedback, closed while p1 is low
Xfrckp  frcl   p1     frcf   vdd  sky130_fd_pr__pfet_01v8       w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ feedback, closed while p1 is low
Xfrcsn  fsn    stb    frcb   vss  sky130_fd_pr__nfet_01v8       w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ open while st is low
Xfrcsp  fsn    st     frcb   vdd  sky130_fd_pr__pfet_01v8       w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ open while st is low
Xfrchn  fsn    st     fsb    vss  sky130_fd_pr__nfet_01v8       w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ feedback, closed while st is high
Xfrchp  fsn    stb    fsb    vdd  sky130_fd_pr__pfet_01v8       w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ feedback, closed while st is high
Xcfsn   fsn    vss                sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xfrcqp  fs     fsn    vdd    vdd  sky130_fd_pr__pfet_01v8       w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94   ps=3.94   $ drives the strobe gate and four rails
Xfrcqn  fs     fsn    vss    vss  sky130_fd_pr__nfet_01v8       w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26   ps=2.26   $ drives the strobe gate and four rails
Xfrcbp  fsb    fs     vdd    vdd  sky130_fd_pr__pfet_01v8       w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94   ps=3.94
Xfrcbn  fsb    fs     vss    vss  sky130_fd_pr__nfet_01v8       w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26   ps=2.26

* d1 latches
Xd1tn   d1l    p1     frcd1  vss  sky130_fd_pr__nfet_01v8       w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ minimum transmission gate
Xd1tp   d1l    p1b    frcd1  vdd  sky130_fd_pr__pfet_01v8       w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ minimum transmission gate
Xd1ip   d1b    d1l    vdd    vdd  sky130_fd_pr__pfet_01v8       w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26   ps=2.26
Xd1in   d1b    d1l    vss    vss  sky130_fd_pr__nfet_01v8       w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
Xcd1l   d1l    vss                sky130_fd_pr__cap_mim_m3_1 w=2 l=2                                                 $ 8 fF, see above
Xd1fp   d1f    d1b    vdd    vdd  sky130_fd_pr__pfet_01v8       w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
Xd1fn   d1f    d1b    vss    vss  sky130_fd_pr__nfet_01v8       w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
Xcd1f   d1f    vss                sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xd1kn   d1l    p1b    d1f    vss  sky130_fd_pr__nfet_01v8       w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ feedback, closed while p1 is low
Xd1kp   d1l    p1     d1f    vdd  sky130_fd_pr__pfet_01v8       w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ feedback, closed while p1 is low
Xd1sn   d1sn   stb    d1b    vss  sky130_fd_pr__nfet_01v8       w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ open while st is low
Xd1sp   d1sn   st     d1b    vdd  sky130_fd_pr__pfet_01v8       w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ open while st is low
Xd1hn   d1sn   st     d1sb   vss  sky130_fd_pr__nfet_01v8       w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ feedback, closed while st is high
Xd1hp   d1sn   stb    d1sb   vdd  sky130_fd_pr__pfet_01v8       w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ feedback, closed while st is high
Xcd1sn  d1sn   vss                sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xd1qp   d1s    d1sn   vdd    vdd  sky130_fd_pr__pfet_01v8       w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94   ps=3.94   $ its gate holds d1sn against the strobe's kick
Xd1qn   d1s    d1sn   vss    vss  sky130_fd_pr__nfet_01v8       w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26   ps=2.26   $ its gate holds d1sn against the strobe's kick
Xd1bp   d1sb   d1s    vdd    vdd  sky130_fd_pr__pfet_01v8       w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26   ps=2.26
Xd1bn   d1sb   d1s    vss    vss  sky130_fd_pr__nfet_01v8       w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
Xcd1sb  d1sb   vss                sky130_fd_pr__cap_mim_m3_1 w=2 l=2

* d0 latches
Xd0tn   d0l    p1     frcd0  vss  sky130_fd_pr__nfet_01v8       w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ minimum transmission gate
Xd0tp   d0l    p1b    frcd0  vdd  sky130_fd_pr__pfet_01v8       w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ minimum transmission gate
Xd0ip   d0b    d0l    vdd    vdd  sky130_fd_pr__pfet_01v8       w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26   ps=2.26
Xd0in   d0b    d0l    vss    vss  sky130_fd_pr__nfet_01v8       w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
Xcd0l   d0l    vss                sky130_fd_pr__cap_mim_m3_1 w=2 l=2                                                 $ 8 fF, see above
Xd0fp   d0f    d0b    vdd    vdd  sky130_fd_pr__pfet_01v8       w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
Xd0fn   d0f    d0b    vss    vss  sky130_fd_pr__nfet_01v8       w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
Xcd0f   d0f    vss                sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xd0kn   d0l    p1b    d0f    vss  sky130_fd_pr__nfet_01v8       w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ feedback, closed while p1 is low
Xd0kp   d0l    p1     d0f    vdd  sky130_fd_pr__pfet_01v8       w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ feedback, closed while p1 is low
Xd0sn   d0sn   stb    d0b    vss  sky130_fd_pr__nfet_01v8       w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ open while st is low
Xd0sp   d0sn   st     d0b    vdd  sky130_fd_pr__pfet_01v8       w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ open while st is low
Xd0hn   d0sn   st     d0sb   vss  sky130_fd_pr__nfet_01v8       w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ feedback, closed while st is high
Xd0hp   d0sn   stb    d0sb   vdd  sky130_fd_pr__pfet_01v8       w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ feedback, closed while st is high
Xcd0sn  d0sn   vss                sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xd0qp   d0s    d0sn   vdd    vdd  sky130_fd_pr__pfet_01v8       w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94   ps=3.94   $ its gate holds d0sn against the strobe's kick
Xd0qn   d0s    d0sn   vss    vss  sky130_fd_pr__nfet_01v8       w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26   ps=2.26   $ its gate holds d0sn against the strobe's kick
Xd0bp   d0sb   d0s    vdd    vdd  sky130_fd_pr__pfet_01v8       w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26   ps=2.26
Xd0bn   d0sb   d0s    vss    vss  sky130_fd_pr__nfet_01v8       w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
Xcd0sb  d0sb   vss                sky130_fd_pr__cap_mim_m3_1 w=2 l=2

* strobe inverse
Xstbp   stb    st     vdd    vdd  sky130_fd_pr__pfet_01v8       w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26   ps=2.26
Xstbn   stb    st     vss    vss  sky130_fd_pr__nfet_01v8       w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42

*------------------------------------------------------------------------------
* strobe gating
*------------------------------------------------------------------------------
* A forced conversion leaves both comparators in reset, so their outputs stay
* low and only the forced rails below can move. While forcing, sgm is tied to
* vss whenever st is low. Left floating there, it was pushed to -0.21 V by the
* strobe's fall and took 2.1 V across xsgn1 at the next rise. The tie's
* clocked device sits below a device on fs: on sgm itself, its gate charge
* moved the comparators' strobe enough to shift the decision time at 1 mV by
* 8 to 12 ps.
Xsgn1   stlb   st     sgm    vss  sky130_fd_pr__nfet_01v8       w=2    l=0.15 ad=0.58   as=0.58   pd=4.58   ps=4.58   $ series pair
Xsgn2   sgm    fsb    vss    vss  sky130_fd_pr__nfet_01v8       w=2    l=0.15 ad=0.58   as=0.58   pd=4.58   ps=4.58   $ series pair
Xsgnh1  sgm    fs     sgh    vss  sky130_fd_pr__nfet_01v8       w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ holds sgm while forcing and st is low
Xsgnh2  sgh    stb    vss    vss  sky130_fd_pr__nfet_01v8       w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ clocked device at the foot, away from sgm
Xsgp1   stlb   st     vdd    vdd  sky130_fd_pr__pfet_01v8       w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58   ps=3.58
Xsgp2   stlb   fsb    vdd    vdd  sky130_fd_pr__pfet_01v8       w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58   ps=3.58

*------------------------------------------------------------------------------
* decision rails
*------------------------------------------------------------------------------
* Each rail is its comparator output or, in a forced conversion, the strobe
* with the held code: AOI21, active low, then an inverter for the selects.
* The strobe device sits at the foot of the forced stack, and its drain is
* tied to vss while the rail is not forced, as is the stack node of the forced
* enable. With the strobe device on top, its source floated at vss after a
* decision and the falling strobe pushed it 0.5 V below vss.
* The forced enable and its NAND output carry 8 fF each, and the enable
* inverter is 1.68/0.84. When the held code changes at the strobe's fall, the
* rail and its stack node rise under the enable's 2 um of gate just as the
* NAND switches; on minimum devices that lifted hpf 0.12 V over vdd.

* hp rail
Xhpfn1  hpfb   fs     hpfm   vss  sky130_fd_pr__nfet_01v8       w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ forced enable, static in a conversion
Xhpfn2  hpfm   d1s    vss    vss  sky130_fd_pr__nfet_01v8       w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
Xhpfnh  hpfm   fsb    vss    vss  sky130_fd_pr__nfet_01v8       w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ holds hpfm while not forcing
Xhpfp1  hpfb   d1s    vdd    vdd  sky130_fd_pr__pfet_01v8       w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
Xhpfp2  hpfb   fs     vdd    vdd  sky130_fd_pr__pfet_01v8       w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
Xchpfb  hpfb   vss                sky130_fd_pr__cap_mim_m3_1 w=2 l=2                                                 $ 8 fF, see above
Xhpfip  hpf    hpfb   vdd    vdd  sky130_fd_pr__pfet_01v8       w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94   ps=3.94
Xhpfin  hpf    hpfb   vss    vss  sky130_fd_pr__nfet_01v8       w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26   ps=2.26
Xchpf   hpf    vss                sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xhpn1   hpgb   hpf    hpm1   vss  sky130_fd_pr__nfet_01v8       w=1    l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58   $ forced path, not timed
Xhpn2   hpm1   st     vss    vss  sky130_fd_pr__nfet_01v8       w=1    l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58   $ strobe at the foot
Xhpnh   hpm1   hpfb   vss    vss  sky130_fd_pr__nfet_01v8       w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ holds the foot while not forced
Xhpnd   hpgb   hp     vss    vss  sky130_fd_pr__nfet_01v8       w=1    l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58   $ decision path: one device
Xhpp1   hpm3   st     vdd    vdd  sky130_fd_pr__pfet_01v8       w=1    l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58
Xhpp2   hpm3   hpf    vdd    vdd  sky130_fd_pr__pfet_01v8       w=1    l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58
Xhppd   hpgb   hp     hpm3   vdd  sky130_fd_pr__pfet_01v8       w=2    l=0.15 ad=0.58   as=0.58   pd=4.58   ps=4.58
Xhpip   hpg    hpgb   vdd    vdd  sky130_fd_pr__pfet_01v8       w=2    l=0.15 ad=0.58   as=0.58   pd=4.58   ps=4.58   $ drives two select inputs
Xhpin   hpg    hpgb   vss    vss  sky130_fd_pr__nfet_01v8       w=1    l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58   $ drives two select inputs

* hn rail
Xhnfn1  hnfb   fs     hnfm   vss  sky130_fd_pr__nfet_01v8       w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ forced enable, static in a conversion
Xhnfn2  hnfm   d1sb   vss    vss  sky130_fd_pr__nfet_01v8       w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
Xhnfnh  hnfm   fsb    vss    vss  sky130_fd_pr__nfet_01v8       w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ holds hnfm while not forcing
Xhnfp1  hnfb   d1sb   vdd    vdd  sky130_fd_pr__pfet_01v8       w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
Xhnfp2  hnfb   fs     vdd    vdd  sky130_fd_pr__pfet_01v8       w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
Xchnfb  hnfb   vss                sky130_fd_pr__cap_mim_m3_1 w=2 l=2                                                 $ 8 fF, see above
Xhnfip  hnf    hnfb   vdd    vdd  sky130_fd_pr__pfet_01v8       w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94   ps=3.94
Xhnfin  hnf    hnfb   vss    vss  sky130_fd_pr__nfet_01v8       w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26   ps=2.26
Xchnf   hnf    vss                sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xhnn1   hngb   hnf    hnm1   vss  sky130_fd_pr__nfet_01v8       w=1    l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58   $ forced path, not timed
Xhnn2   hnm1   st     vss    vss  sky130_fd_pr__nfet_01v8       w=1    l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58   $ strobe at the foot
Xhnnh   hnm1   hnfb   vss    vss  sky130_fd_pr__nfet_01v8       w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ holds the foot while not forced
Xhnnd   hngb   hn     vss    vss  sky130_fd_pr__nfet_01v8       w=1    l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58   $ decision path: one device
Xhnp1   hnm3   st     vdd    vdd  sky130_fd_pr__pfet_01v8       w=1    l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58
Xhnp2   hnm3   hnf    vdd    vdd  sky130_fd_pr__pfet_01v8       w=1    l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58
Xhnpd   hngb   hn     hnm3   vdd  sky130_fd_pr__pfet_01v8       w=2    l=0.15 ad=0.58   as=0.58   pd=4.58   ps=4.58
Xhnip   hng    hngb   vdd    vdd  sky130_fd_pr__pfet_01v8       w=2    l=0.15 ad=0.58   as=0.58   pd=4.58   ps=4.58   $ drives two select inputs
Xhnin   hng    hngb   vss    vss  sky130_fd_pr__nfet_01v8       w=1    l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58   $ drives two select inputs

* lp rail
Xlpfn1  lpfb   fs     lpfm   vss  sky130_fd_pr__nfet_01v8       w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ forced enable, static in a conversion
Xlpfn2  lpfm   d0s    vss    vss  sky130_fd_pr__nfet_01v8       w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
Xlpfnh  lpfm   fsb    vss    vss  sky130_fd_pr__nfet_01v8       w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ holds lpfm while not forcing
Xlpfp1  lpfb   d0s    vdd    vdd  sky130_fd_pr__pfet_01v8       w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
Xlpfp2  lpfb   fs     vdd    vdd  sky130_fd_pr__pfet_01v8       w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
Xclpfb  lpfb   vss                sky130_fd_pr__cap_mim_m3_1 w=2 l=2                                                 $ 8 fF, see above
Xlpfip  lpf    lpfb   vdd    vdd  sky130_fd_pr__pfet_01v8       w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94   ps=3.94
Xlpfin  lpf    lpfb   vss    vss  sky130_fd_pr__nfet_01v8       w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26   ps=2.26
Xclpf   lpf    vss                sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xlpn1   lpgb   lpf    lpm1   vss  sky130_fd_pr__nfet_01v8       w=1    l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58   $ forced path, not timed
Xlpn2   lpm1   st     vss    vss  sky130_fd_pr__nfet_01v8       w=1    l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58   $ strobe at the foot
Xlpnh   lpm1   lpfb   vss    vss  sky130_fd_pr__nfet_01v8       w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ holds the foot while not forced
Xlpnd   lpgb   lp     vss    vss  sky130_fd_pr__nfet_01v8       w=1    l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58   $ decision path: one device
Xlpp1   lpm3   st     vdd    vdd  sky130_fd_pr__pfet_01v8       w=1    l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58
Xlpp2   lpm3   lpf    vdd    vdd  sky130_fd_pr__pfet_01v8       w=1    l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58
Xlppd   lpgb   lp     lpm3   vdd  sky130_fd_pr__pfet_01v8       w=2    l=0.15 ad=0.58   as=0.58   pd=4.58   ps=4.58
Xlpip   lpg    lpgb   vdd    vdd  sky130_fd_pr__pfet_01v8       w=2    l=0.15 ad=0.58   as=0.58   pd=4.58   ps=4.58   $ drives two select inputs
Xlpin   lpg    lpgb   vss    vss  sky130_fd_pr__nfet_01v8       w=1    l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58   $ drives two select inputs

* ln rail
Xlnfn1  lnfb   fs     lnfm   vss  sky130_fd_pr__nfet_01v8       w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ forced enable, static in a conversion
Xlnfn2  lnfm   d0sb   vss    vss  sky130_fd_pr__nfet_01v8       w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
Xlnfnh  lnfm   fsb    vss    vss  sky130_fd_pr__nfet_01v8       w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ holds lnfm while not forcing
Xlnfp1  lnfb   d0sb   vdd    vdd  sky130_fd_pr__pfet_01v8       w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
Xlnfp2  lnfb   fs     vdd    vdd  sky130_fd_pr__pfet_01v8       w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
Xclnfb  lnfb   vss                sky130_fd_pr__cap_mim_m3_1 w=2 l=2                                                 $ 8 fF, see above
Xlnfip  lnf    lnfb   vdd    vdd  sky130_fd_pr__pfet_01v8       w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94   ps=3.94
Xlnfin  lnf    lnfb   vss    vss  sky130_fd_pr__nfet_01v8       w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26   ps=2.26
Xclnf   lnf    vss                sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xlnn1   lngb   lnf    lnm1   vss  sky130_fd_pr__nfet_01v8       w=1    l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58   $ forced path, not timed
Xlnn2   lnm1   st     vss    vss  sky130_fd_pr__nfet_01v8       w=1    l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58   $ strobe at the foot
Xlnnh   lnm1   lnfb   vss    vss  sky130_fd_pr__nfet_01v8       w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ holds the foot while not forced
Xlnnd   lngb   ln     vss    vss  sky130_fd_pr__nfet_01v8       w=1    l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58   $ decision path: one device
Xlnp1   lnm3   st     vdd    vdd  sky130_fd_pr__pfet_01v8       w=1    l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58
Xlnp2   lnm3   lnf    vdd    vdd  sky130_fd_pr__pfet_01v8       w=1    l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58
Xlnpd   lngb   ln     lnm3   vdd  sky130_fd_pr__pfet_01v8       w=2    l=0.15 ad=0.58   as=0.58   pd=4.58   ps=4.58
Xlnip   lng    lngb   vdd    vdd  sky130_fd_pr__pfet_01v8       w=2    l=0.15 ad=0.58   as=0.58   pd=4.58   ps=4.58   $ drives two select inputs
Xlnin   lng    lngb   vss    vss  sky130_fd_pr__nfet_01v8       w=1    l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58   $ drives two select inputs

*------------------------------------------------------------------------------
* ladder, comparators, hold latches and DASC selects
*------------------------------------------------------------------------------

Xslice  vinp   vinn   vrefp  vrefn  stlb   pa     hp     hn     lp     ln     hpgb   hngb   lpgb   lngb
+       hpg    hng    lpg    lng    dh     dl     dup    ddn    dz     vdd    vss    subadc_slice

.ends subadc
