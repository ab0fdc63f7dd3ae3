Design notes
============

Each entry is a failure met while designing, with its cause and the fix.
Figures name the run that showed them.

OTA output common mode 50 mV low
--------------------------------

The stage-1 OTA settled its output common mode at 0.85 V instead of 0.90 V
(transient of stage 1 with ideal clocks, tt_027C_1v80). The bias copies were
single devices of 2 to 6.7 um while the OTA devices were 40 to 100 um wide, so
the two sat in different width bins of the kit's models and the tail carried
about 10 % more than the loads supplied; the CMFB had to pull its gate 50 mV
off its reference. The OTA is now built from fingers of exactly the bias
copies' size (``m`` fingers), and each copy sits under its own cascode so that
it sees the drain voltage of the device it stands for. The offset fell to
6 mV.

PMOS load in triode
-------------------

The load copy in the bias cell had 0.16 V across it against a saturation
voltage of 0.21 V (operating point of the bias cell, tt_027C_1v80). The
cascode-gate diode at one sixth of the cascode's W/L did not allow for the
cascode's body effect. The diode is now 0.6/0.25 um, about one eleventh; the
load keeps 80 to 100 mV above saturation at all four corners.

Tail in triode
--------------

At 10 uA/um the tail needed 0.19 V of drain voltage and had 0.175 V. The tail
is now fingers of 5/0.5 um at 4 uA/um, and the input common mode sits 0.2 V
above ground (10 k in the bias copy).

Loop bench operating point at ss_n40C_1v71
------------------------------------------

The .ac operating point did not converge within the bench's five minutes at
ss_n40C_1v71. The DC servo that holds each OTA's output common mode through a
1 GH choke had a gain of 10, which made the Newton iteration stiff. With a
gain of 1 the servo is still accurate (the OTA's own common-mode gain is near
50 dB) and the operating point converges in 18 s.

Sampling bench read the wrong instant when the phases were swapped
------------------------------------------------------------------

A test with p1 and p2 exchanged still passed, because the gap between the
phases looked the same. The post script now also checks that p1 falls near
falling CLK.

Clock generator
---------------

The first cut's early phase and strobe edges took 0.21 ns at ss_n40C_1v71;
their drivers were enlarged. The early-phase lead was 0.22 ns at
ff_n40C_1v89 because the pull-up of the hold gate was too strong (12 um); it is
3.5 um now and the lead is 0.32 to 0.55 ns over the corners. An 8 fF wire on
the non-overlap feedback net moved the non-overlap by 0.1 ns because the
long-channel inverter drove it directly; a short-channel inverter now drives
the wire.

Calibration solve
-----------------

The solve was slow because each update returned NumPy scalars; they are plain
floats now. A spectrum bug that counted DC as noise was caught only by the
engine test at first; a direct test (a DC shift leaves SNR unchanged) was
added.

Comparator latch and trip point
-------------------------------

A StrongARM whose latch was reset low under a clocked PMOS head took more than
5 ns to decide at ss_n40C_1v71: at 1.71 V the kit's thresholds leave almost no
region where the latch NMOS and PMOS conduct together. The plain StrongARM
with one shared tail then tripped at 172, 122 and 89 mV for input common
modes of 0.8, 0.9 and 1.0 V, because the pair's gain follows its overdrive.
The comparator now has one clocked switch per side with the signal and
threshold pairs in triode below them (gain nearly independent of common
mode), an lvt PMOS cross pair (regular PMOS stalled both latch nodes near
0.7 V at ss_n40C_1v71) and weak output pull-ups. Kickback through the
threshold switches moved the sub-ADC's trip points 7 to 9 mV low; 4 um
switches, 98 fF on each threshold pin and a threshold pair 1.7 % wider fixed
it. The flash's shared taps needed 392 fF instead of 200 fF. The hold latch
took more than 4 ns to flip at ss_n40C_1v71 until its NMOS became lvt
2/0.5 um, and the select drivers' PMOS went from 8 to 10 um for a 0.24 ns
edge. The trip points still follow the input common mode: over 0.8 to
1.0 V the worst threshold error is 11.0 mV at ss_085C_1v71 and 10.0 mV at
ss_n40C_1v71 (``make sacomp``, 10 mV budget); the redundancy of +/-125 mV
absorbs it.

Comparator offset over mismatch
-------------------------------

Over 16 fixed seeds at ss_n40C_1v71 the sub-ADC comparators show 77.9 mV of
offset at 3 sigma (0.9 V common mode, ``make sacomp``), against the 45 mV
budget and the 35 to 41 mV that runs of the comparator alone had given while
designing. The spread grows with the common mode, from a sigma of 16 mV at
0.8 V to 37 mV at 1.0 V. Design runs that removed the mismatch of one device
group at a time (seeds 1 to 3) put about 25 of the 26 mV sigma on the split
tail switches: each starts in saturation, with its drain precharged high and
its source near ground, so its threshold error acts as a second input. The
latch pairs add about 7 mV and the input quad about 3 mV. Switches of 12/0.3
um and a threshold pair of 5.75 um gave 25.3 mV at 3 sigma, 7.0 and 6.5 mV
of threshold error at ss_n40C_1v71 and ss_085C_1v71 and 0.98 ns at 1 mV in
the worst seed (comparator bench with its 50 ohm strobe), but they add about
0.41 pF to each strobe, which the clock generator's strobe drivers are not
sized for. The comparator is unchanged until those drivers and a converter
run follow; the budget stands open on the pending list. At reltol = 1e-3 a
mismatched latch decided out of order up to 6 mV from its trip point, so the
comparator bench runs at 1e-4; the converter benches keep 1e-3, where a
decision that close to a threshold falls inside the redundancy.

OTA mismatch drawn for one finger
---------------------------------

The OTA's finger arrays were written with m alone. The kit draws one
threshold error for each instance and scales it by its mult parameter only,
so every array carried the sigma of a single finger, four times too much in
stage 1. Each array now carries mult as well. Nominal runs are unchanged
(loop bench at tt_027C_1v80, the same phase margins to five digits). Over
the residue bench's 8 seeds at tt_027C_1v80 the fitted stage-1 offset went
from -8.1 to +36.6 mV down to -2.0 to +9.1 mV, and the largest residue from
446 to 391 mV; the worst fit error is 0.045 LSB.

Forced decision taken from the next conversion
----------------------------------------------

With a first sub-ADC written for a speed trial, stage 2's calibration records
carried the forced decision of the following cycle (adc deck, tt_027C_1v80):
the forced set and reset of its hold latches stayed open for the whole strobe
and saw the control latches reopen in p1. The sub-ADC now forces through the
comparators' threshold pins, which a StrongARM reads only from the rising
strobe until its latch has decided, so later moves of frc and frcd cannot
reach dh and dl.

Pipeline common mode at start-up
--------------------------------

From the operating point ngspice finds, where every CMFB node floats, the
back-end stages' output common mode sat at VDD for twelve cycles and then
swung down to 0.25 V (adc deck, tt_027C_1v80, first 0.7 us). A stage whose
input common mode is far off loses its summing-node common mode, its pair
turns off and its output goes to the rail, which the next stage repeats. The
converter benches start each OTA's output at VCM and its CMFB node at a
typical level (.ic), and the stages settle within eight cycles; the power-up
itself is what the startup bench shows, on stage 1.

Simulator tolerances
--------------------

With reltol = 2e-3 the adc deck gave 57.1 dB and a Be of +0.087 for stage 2;
with reltol = 1e-3 it gave 61.4 dB and +0.022 (tt_027C_1v80, same circuit).
A residue run at reltol = 1e-3 and trtol = 15 showed 0.2 mV of scatter on
the input pins, which made the fit error 0.56 LSB; reading the level of the
bench source ahead of its 25 ohm instead, the error is 0.12 LSB at those
settings and 0.013 LSB with the default trtol. The benches use trapezoidal
integration with reltol = 1e-3; only the adc deck keeps trtol = 15 for run
time.

Converter run time at the fast corner
-------------------------------------

The adc deck took about 75 minutes at ff_n40C_1v89 against 27 to 31 at the
other corners (design runs with ``signoff sim``). Short runs of 0.6 us showed
9.1 Newton iterations a time point at ff_n40C_1v89 against 4.7 at
tt_027C_1v80, and the clock generator alone, from the residue bench, gave
7.5 against 4.2: its large output drivers switch in a few picoseconds at the
fast corner and Newton needs many steps through each edge. Device bypass
saved a fifth but changed decisions; gear integration and the default trtol
saved about 30 % at ff_n40C_1v89 but cost 50 to 65 % at tt_027C_1v80; xmu,
cshunt and a longer iteration limit changed nothing. The deck is unchanged
and its limit is 120 minutes; the 15-minute budget stays open on the
pending list. A clock generator whose output stages are sized for the real
switch loads only, with slower internal edges, is the next thing to try.

A second round of 0.3 us runs at ff_n40C_1v89 separated the clock generator
from its loads. With the generator replaced by ideal pulse sources of 80 ps
edges (a diagnostic deck, not kept) the converter took 8328 Newton iterations
against 11807, 4.8 a time point against 9.7; what remains comes from more time
points through the fast corner's edges in every stage. Breakpoint marks
(pulse sources tied to no node, with edges 0.5 to 1.9 ns after each CLK
edge) saved 26 % of the iterations at ff_n40C_1v89 but added 29 % at
tt_027C_1v80, and were not kept. A clock generator that cost nothing would
still leave the fast corner at about 70 % of its time and every corner above
15 minutes, so the budget needs fewer back-end devices or fewer time points
and stays open.

Sign-off configuration
----------------------

Two project goals bounded figures that only a bench prints (the largest
stage-1 residue and the sampling HD3); the sign-off measures goals only on
the figures of its rows, so both would have failed, and the sampling bench is
not run at all when no row uses it. The goals were removed; the residue bench
still prints the largest residue, and ``make sampling`` records the sampling
bench at every corner. The CI run of commit cf18950 then failed on one item:
the pending list held a row for the model's stretch SNDR row, which gates
nothing and so never fails; the row was removed.

The CI script compared the whole verdict line of the sign-off with the bare
words SIGNOFF OPEN, but the line goes on with the design's name and a summary
of the groups. The CI run of commit f4b0a57 therefore failed after 89 minutes
although every failed item stood on the pending list. The script now matches
the verdict word at the start of the line.

Whole-converter bench split into decks
--------------------------------------

One deck that held settling, calibration and the sine record took 80 minutes
at ff_n40C_1v89. The adc bench is now a command that runs a settle deck (the
operating point from the OTA start points, then ten cycles), takes every
node's voltage at its last point, 3 ns before a rising CLK, and starts four
decks from it with ``uic``: the calibration of stages 3 and 2, the
calibration of stage 1, and two halves of the sine record, each led in by two
stage-1 calibration conversions and the change to conversion. A restart from
such a snapshot at tt_027C_1v80 matched a continuous run to 43 uV on the
stage-1 output (0.02 LSB at the input) in its first cycle and to 1 uV after
five, with the same raw bits. The body nodes inside the kit's devices cannot
take an initial condition and start at zero; they charge within the first
time points.

The first restart failed with KLU's "the needed element doesn't exist in the
matrix" and "out of memory": a node driven only by a voltage source and read
only by behavioural sources had no diagonal element for its initial
condition. The held input level now reaches the sources through 1 kOhm and
1 pF.

Each whole-converter ngspice holds about 1.5 GB, almost all of it the kit's
model cards copied into every device instance, so four corners of five decks
each would not fit in 23 GB. The decks of every corner share one pool of
slots under ``build/adc_slots`` sized from the machine's memory (eleven here),
and a corner starts its longest decks first.

Forced decisions beaten by the input pins
-----------------------------------------

With the calibration records taken against inputs beyond full scale (each
forced decision faces 0.65 V differential of the other sign on the pins), the
sub-ADC that forced through its threshold pins gave 34 wrong decisions in 52
records at tt_027C_1v80: every stage-2 and stage-3 record and the forced +1
and -1 of stage 1. The sub-ADC now forces after the comparators, and the same
records all hold.

Extracted core merged by fingers
--------------------------------

Magic extracts each finger of the drawn core as its own device (321 MOSFETs
against 111 in the schematic), and the residue bench took 6.4 minutes on that
netlist against 4.0 on one with the parallel fingers merged (tt_027C_1v80,
both under the same load), with the same figures to 0.0001 LSB. ``make
layout`` now merges the fingers of Magic's netlist (``layout/merge_fingers.py``,
m and mult equal to the finger count, junction areas kept) and both
configurations simulate that netlist. A first try ran the merge on the output
of ``signoff extract`` of the sign-off configuration, which then already
returned the merged netlist; the extraction for the merge now comes from
``layout/extract.toml``, which names no merged netlist. Because the layout
fault breaks the match on purpose, its build makes only the GDS.

Settle deck's operating point
-----------------------------

The settle deck holds each OTA's outputs and CMFB node at their working
levels (.ic) while ngspice finds the operating point, because the free
operating point leaves the back-end stages at a rail, from where ten cycles
do not bring them back (a deck started from the free point and one with the
OTA outputs and CMFB nodes set by hand both still had stages 9 and 11 at
1.89 V after ten cycles at ff_n40C_1v89). The held operating point itself
took 607 s at ff_n40C_1v89 through dynamic and then true gmin stepping. With
every other node given the free operating point as its first Newton guess
(.nodeset) it took 26 s, after 99 s for the free one, and the snapshot ten
cycles later agreed with the original to a few millivolts on every stage's
common mode.

Weak residue amplifier in stages 1 and 2
----------------------------------------

The strong OTA left B at -0.0001 to -0.0008 per normalised Vod squared, too
small for the calibration to measure. Shorter channels alone cut the loop gain
to 27 dB but left B near -0.001, because the cascoded output drooped only 3 %
at full swing. Cascode gates lifted from the bias cell gave larger B, but it
spread tenfold over the corners: the droop edge moved with the poly resistor's
corner and with vdsat. Stages 1 and 2 now use ota_weak, a telescopic OTA whose
nmos cascode gate comes from a replica diode on VREFN, so the nmos cascodes
leave saturation about 0.15 to 0.2 V under VCM at every corner. A short load
(6.67/0.15 um) and pmos cascode (6.67/0.18 um) set a loop gain of 30 to 39 dB.
A pmos replica on VREFP was tried as well and dropped: at ss_n40C_1v71 it left
its current sink 0.05 V of headroom. Copies of the short load had to be full
fingers under a cascode copy, because a narrower copy sat in another model bin
and the load current follows its drain voltage.

Boost circuit
-------------

At turn-on the bottom plate of the boost capacitor floated while xmt moved
its charge onto the switch gates, and was pulled 0.5 V under ground, which put
2.37 V on xmz. Tying the plate to the input at once lifted the top plate 2.1 V
over the still uncharged gate. Turn-on now has two steps: xmd holds the plate
at ground for about 0.6 ns (20 k poly into 40 fF behind an inverter) while
the gate charges, then xmj and xmq tie it to the input. A long-channel delay
inverter was tried first; its gate-drain capacitance coupled clk 0.3 V past
the rails. A 10 fF capacitor on ctl keeps clk's edge from kicking it over
vdd. The stress deck uses gear integration, because trapezoidal integration
rang on ctl.

Cascoded bias mirrors
---------------------

The nmos mirrors are low-voltage cascodes: the input diode's cascode gate sits
0.15 V over its mirror gate (7.5 k), so the mirror drains sit at 0.12 to
0.16 V. The pmos cascode gate comes from a cascode copy over a triode device
instead of a small diode, which had left xn3 0.2 V at ss_n40C_1v71. Every
branch is within 3 % of the input diode's current at every corner (loop
bench); the largest error is the weak sets' tail-gate branch.

Loop bench operating point with sub-ADC loads
---------------------------------------------

With the next stage's sub-ADC on every load, the loop bench's operating point
at ss_n40C_1v71 failed every stepping method, because some nodes of the
sub-ADC in reset are held only by leakage. A 10 GOhm shunt on every node
(rshunt) fixes it; the phase margins at tt_027C_1v80 moved by under 0.03
degrees.

Stage-2 residue figures
-----------------------

Left to its own decisions, stage 2 swings only +/-0.25 V in the residue bench,
and its fitted b reads low (-0.0035 at ss_n40C_1v71). Forcing stage 2's
decision from the level its input would have made it swing +/-0.35 V and gave
b2 of -0.0061 to -0.0145 over the corners, but in the mismatch seeds the
comparator offsets flipped stage 1's decision near its thresholds, so stage 2
got the wrong forced sign there and its swing disturbed stage 1's settling
(one seed's fit error rose to 0.111 LSB). The forcing was removed; a
full-swing fit of stage 2 needs a deck that drives stage 2 directly.

Boost gates coupled past the oxide limit in the drawn core
----------------------------------------------------------

In the stress bench at ff_n40C_1v89 the extracted stage-1 core reached
1.995 V on the boost circuit's recharge device (xmc) at the first turn-on after
the operating point, where the schematic gave 1.965 V (runs stress_ff1 and
stress_ff_sch). The met2 bus of the switch gates ran beside the pinb bus for
the whole boost row (5.7 fF), so the falling pinb pulled the gates 85 mV under
ground just as the top plate was lifted 24 mV over the supply. A 23 fF ctl
capacitor instead of 10 fF changed nothing (1.999 V, run stress_ff2).
Reordering the row's strips moved the coupling to other nets: ctl next to pin
rose to 1.961 V (2.024 V on xmt, stress_ff3), and cs next to pin gave 1.997 V
on the delay inverter (stress_ff4). A free track on each side of the pin and
pinb buses gave 1.9795 V (stress_ff5); two free tracks on each side bring the
gate-to-pinb coupling to 1.9 fF and the first turn-on to 1.972 V, with 1.94 V
in the later cycles (stress_ff6, extracted).

Thin-oxide stress in the sub-ADC and the clock generator
--------------------------------------------------------

The first stress bench gave 2.28 V at ff_n40C_1v89 in the sub-ADC, and the
clock generator, which the bench did not yet check, swung its busy nodes from
-0.72 to 2.64 V. The deck also drove only stages 1 and 2 from the clock
generator, whose outputs then switched in 30 ps and rang 0.14 V over the
supply; it now carries the trunk estimates and the other stages' clock load,
lumped from the converter's charge per edge.

- The long-channel busy inverter coupled the phase edge through its own gate
  capacitance onto a node with almost no load. A short inverter into a 52 fF
  MIM capacitor now sets the non-overlap delay, and the busy inverters are
  2.5/5 um, because the faster busy edge let the enable gate's 10 um pfet kick
  busy1 to -0.12 V. Swapping that gate's series pfets instead left their
  middle node floating, and it was kicked to 2.06 V.
- In the rails of the forced sub-ADC the strobe device sat on top of the
  forced stack, and after a decision the falling strobe pushed its floating
  source 0.5 V under ground. The strobe device is now at the foot of the
  stack, the held code and fs are combined first into a static enable, and an
  nfet ties the foot to ground while the rail is not forced. The enable's own
  stack node was pushed 0.16 V under ground at every exit from calibration;
  the fs device is now on top and an nfet on fsb holds the node.
- The stack node of each NAND hold latch floated once its feedback device
  turned off and was pushed 0.35 V under ground. An nfet gated by the rail's
  inverted output ties it to ground while that rail is low. A ratioed latch
  without stacks was tried first, but at ss_n40C_1v71 its keeper won and the
  bits stopped at 0.64 V.
- The forcing latches held their nodes dynamically and the clock edges kicked
  them 0.15 V past the rails. Each latch now closes a feedback gate while it
  holds, and the inverters after it are larger.
- In reset the comparator's rising latch node coupled through the cross nfet
  onto the other node, 0.13 V over the supply. A larger precharge helped
  little, because it also speeds the rising node. A 0.42 um pfet now equalizes
  the two nodes in reset, which costs 21 ps of decision time at ff_n40C_1v89
  and 3 ps at ss_n40C_1v71 and moves no trip point.

With these the sub-ADC reached 1.969 V and the clock generator 1.950 V at
ff_n40C_1v89 (stress bench, stage-1 core extracted), before the back end moved
to the unforced sub-ADC (next entries).

Back-end sub-ADC without forcing
--------------------------------

The whole-converter bench took about 24 s of CPU per clock cycle at
tt_027C_1v80 (run adc_tt1) and 48 s at ff_n40C_1v89 (run adc_ff1). Every stage
carried the forcing latches, the strobe inverse, the gated strobe and the AOI31
rails, which only the calibrated stages 1 to 3 use. Stages 4 to 11 now use
subadc_unforced inside stageb_unforced: each rail is an inverter built from the
two decision devices of the forced rail, the strobe passes two inverters, and
the ladder, comparators, hold latches and DASC selects are those of subadc.
Each of the eight stages loses 58 MOSFETs and 29 nets (3078 to 2646 MOSFETs in
the converter), and the p1b trunk now ends at stage 3. On a clock-generator
deck with every sub-ADC on its strobe trunk, the comparators' strobe in stages
4 to 11 rose within 5.5 ps of before at ss_n40C_1v71 and 3.1 ps at
ff_n40C_1v89, and the DASC selects switched within 1 ps. At tt_027C_1v80 the
decks took 18 to 23 % less CPU per clock cycle, with 2 to 3 % fewer Newton
iterations, so the saving is in the cost of each iteration. The SNDR was
60.50 dB against 60.41 dB, Ge and G came out equal and Be moved by under 1e-5;
read under one calibration, the samples of the two runs differ by 0.034 LSB rms
and 0.14 LSB at most.

Sub-ADC stress after the shorter p1b trunk
------------------------------------------

With stages 4 to 11 on the unforced sub-ADC, the p1b trunk ends at stage 3 and
its load fell from about 337 to 127 fF. The stress bench, whose lumped clock
loads follow the converter, then gave 2.015 V at ff_n40C_1v89 in the sub-ADCs
of stages 1 and 2 (run stress_ff8), against 1.969 V with the longer trunk. The
p1b net is now driven less stiffly, so it bounces 37 mV over the supply when
p1 rises beside it and falls about 40 ps ahead of p1, and the latch and rail
nodes of the sub-ADC are kicked about 0.11 V past the rails while their
transmission gates open. Three p1b drivers were tried at ff_n40C_1v89: 7/19 um
gave 2.0165 V (stress_ff9), 5/13 um 2.0022 V (stress_ff10) and 4.4/11.4 um
2.0162 V (stress_ff11); the edges and skews of a lumped clock deck did not
predict the order. The 5/13 um driver stays, with p1b edges of 160/106 ps at
ss_n40C_1v71 and 108/75 ps at ff_n40C_1v89, and the row stands open.

Short benches queued behind the converter in CI
-----------------------------------------------

The first CI run of this layout of the benches ran the converter configuration
with six benches at once. The four adc corners held four of them for the whole
run while their decks waited for the memory slots, so the residue seeds, loop,
startup and stress benches ran two at a time; 38 minutes in, only the four
residue corners had finished, and the run was on course for about 115 minutes.
Eleven decks on eight cores also left under 2 GB of memory free. The decks now
take at most one slot a core (eight) and the configuration runs ten benches at
once, so the short benches run beside the decks in the memory the ninth to
eleventh decks held.

Fast corner's decks started last
--------------------------------

In the CI run of commit cfee568 the converter took 74 minutes at ff_n40C_1v89
against 39 to 61 at the other corners, and the planted fault's residue reruns
added 14 minutes after every bench had finished. The fast corner settles
last (13 minutes against 7), so the other corners' twelve decks had taken the
eight slots by the time its four were written, and they waited until 20:11 to
start. Its decks cost twice the Newton iterations a cycle of the typical
corner's, so they set the end of the run. The slot pool now starts the longest
deck first over every corner: each adc bench lists the expected cost of its
decks (cycles times the corner's iterations a cycle against tt_027C_1v80) from
the moment it starts, and a deck waits while a longer one elsewhere would
find no slot. The thin-oxide fault moved to the stage-1 core's configuration,
which runs its four corners at once, so its reruns overlap the converter's
decks instead of following them.

Sub-ADC cells repeated line for line
------------------------------------

The unforced sub-ADC of stages 4 to 11 repeated the ladder, tap decoupling,
comparators, hold latches and DASC selects of the forced one, and the hold
latches' tie-downs had to be copied by hand. The shared part is now one cell,
``subadc_slice``, which both sub-ADCs instantiate; each keeps its own rails
and strobe path. Flattened, the converter is the same before and after (3473
elements on 1414 nets, equal in nets, models and parameters once the slice's
instance name is taken out of the paths), and the stress bench gave the same
2.0022 V at ff_n40C_1v89.

Forcing logic lifted past the supply
------------------------------------

With the stress deck's clock loads renewed for the converter with stages 4 to
11 unforced (p2 44 % heavier, so and se 14 % lighter), the bench gave 2.014 V
at ff_n40C_1v89, all of it in the forcing logic of stage 2's sub-ADC. The
operating point leaves the forcing latches set and the first conversions clear
them, as every change of FRC or FRCD does in calibration. The feedback node of
each latch carried only two minimum drains, and when its inverter's input rose
in 30 ps the gate-drain charge lifted it 0.11 V over the supply. Removing a
feedback device made it worse and wider inverters helped little, because the
coupling grows with the drive. Each storage and feedback node of the forcing
latches, each forced enable and its NAND output now carry an 8 fF MIM
capacitor, and the enable inverters are 1.68/0.84 um. A replay deck of stage
2's sub-ADC with FRC and FRCD stepped also found the gated strobe's stack node
floating while forcing, pushed to -0.21 V by the strobe's fall; it is tied to
ground while the strobe is low through an nfet on fs with the clocked nfet
below it. A clocked tie on the node itself had moved the decision at 1 mV by
8 ps at ss_n40C_1v71. The row now gives 1.976 V at ff_n40C_1v89 on the
stage-1 core and 1.971 V in the sub-ADC, where what remains is on the decision
path (the rails' Miller bump and the comparator's latch nodes). The sacomp
bench keeps its trip points, with the decision at 1 mV at 1.022 ns at
ss_n40C_1v71 (1.019 ns before) and 0.627 ns at ff_n40C_1v89 (0.636 ns).

Newton failures at the fast corner
----------------------------------

Copies of the sine0 deck of the CI run of commit cfee568, cut to 0.3 us from
the settle snapshot, took 9913 Newton iterations at ff_n40C_1v89 and 5502 at
tt_027C_1v80 for about the same number of time points (1169 and 1127), so the
fast corner spends its extra time in failed points: about 45 failures against
7, each cutting the step by eight and costing about 110 iterations. A failure
comes where a node switches in 7 to 70 ps after the step has grown to 50 to
120 ps: the strobe buffers of the even sub-ADCs and of the flash as se rises,
the SC-CMFB nodes of the stages that start amplifying as p1 rises, and the
rail gates and hold latches of the sub-ADCs about 0.5 ns after their strobe
falls. The clock generator is not the cause: with its outputs replaced by
behavioural sources of the same delays and edges the deck took 10051
iterations, and with edges 1.5 times slower 10442, so it is unchanged (the
earlier diagnostic with pulse sources is not reproduced on today's circuit;
pulse corners are breakpoints, and that deck took 11313).

Stage-2 b short of the calibration's sizing
-------------------------------------------

``make residue2`` gave b2 of -0.0049 at ff_n40C_1v89, 2 % short of the
\|B\| >= 0.005 for which the calibration records are sized. A stage-2 bias set
at 17 uA a finger made it smaller (-0.0045 at ff_n40C_1v89), because the
weaker pair's higher output resistance raises the loop gain; at 24 uA, from a
mirror 4.8 um wide against the 4 um input diode, it reached -0.0060, but that
mirror, of another width than the diode, read 3.7 % high and the set's branches
up to 7.0 % off their target at ff_n40C_1v89. The input diode and every set's
nmos mirrors are now built of 0.8 um units (five for 20 uA, six for stage 2's
24 uA), the loop bench scales each set's branch error by its unit count, and
the branches stay within 3.0 % at ff_n40C_1v89. ``make residue2`` now gives b2
of -0.0057 to -0.0187 over the corners with the fit error at 0.027 to 0.064
LSB, and the loop keeps 99 deg at ff_n40C_1v89.

The sub-ADC's rail gates were the only failures that a small change removed
without moving a bit: 10 fF of MIM on each rail and its inverse in both
sub-ADCs cut the iterations of the short deck by 16.9 % at ff_n40C_1v89 (9880
to 8209) and by 0.6 % at tt_027C_1v80, with every sampled decision the same,
but only 10 % of the CPU (228 to 205 s). It also moved the decision at 1 mV
from 1.02 to 1.16 ns at ss_n40C_1v71 and took 1.2 mV from the stress row's
margin at ff_n40C_1v89, for about two minutes of CI, so it was not kept.

Residue deck's time
-------------------

A 1.5 us copy of the residue deck at tt_027C_1v80 (run prof/res_tt) took 176
time points a clock cycle, 136 of them in the 3 ns after the two clock edges
and about one a nanosecond in between. Its lead-in of ten cycles before the
first level cannot be cut: in the CI run of commit cfee568 the stage-1 output
common mode was still moving by 1 to 2 mV a cycle at 0.5 us at ss_n40C_1v71
(0.884 to 0.885 V) and the held residue by 0.04 mV a cycle, as the SC-CMFB
settles from its initial condition.

CI scheduling after the fault moved
-----------------------------------

With the longest decks started first over every corner and the thin-oxide
fault run by the stage-1 core's configuration beside the decks, the whole CI
run of commit a3f8f81 took 68 minutes against 88. The stage-1 core's
configuration finished its rows and both faults after 59 minutes, and the four
converter corners ended within six minutes of each other (61.6 to 67.5
minutes), so the run is now bound by the CPU of all its benches on eight
cores rather than by their order.

Stage offset over the seeds
---------------------------

The residue bench's eight mismatch seeds at tt_027C_1v80 fitted a stage-1
offset of -31.3 to +21.7 mV (sigma 16.4 mV) in the CI run of commit a3f8f81,
against -11.0 to +11.6 mV (7.4 mV) in that of commit cfee568. The devices
added to the bias cell (the unit mirrors) and the sub-ADC (latch capacitors and
ties) moved each seed's draws, so the eight seeds are a new sample. Sixteen
seeds of each netlist (``signoff sim`` of the residue bench with
``--samples 16``) settle it: the present netlist (run res_seeds) gave -31.3 to
+24.3 mV with a sigma of 16.1 mV, and the netlist of commit cfee568 (run
seeds16; the fit read 15 of its 16 samples) gave
-23.7 to +24.1 mV with a sigma of 12.3 mV. The two sigmas differ by no more
than sixteen draws explain (variance ratio 1.7, about 15 % by chance), so the
narrow spread of commit cfee568 was a low draw of eight seeds and the offset is
about 12 to 16 mV sigma in both netlists. A copy of the residue bench that
also wrote the stage-1 OTA's summing nodes (run resvos, the same 8 seeds at
tt_027C_1v80, figures equal to CI) shows where it sits: fitted at zero output,
the summing nodes differ by -20.4 to +29.0 mV over the seeds, and the stage
offset is -1.07 times that difference with a correlation of 1.000. The offset
is therefore the OTA's input-referred offset seen through the stage's feedback
factor; whether the input pair (six fingers of 1.33 by 0.15 um a side in
stage 1) or the loads carry most of it has not been split out. The fitted b spread from -0.047 to -0.0063 over the present
netlist's seeds and the fit error stays at 0.146 LSB at most. The
Python engine keeps Ge within 2e-3 up to +/-12 mV, but at -32 mV its Ge2 lies
3.9e-3 off, which stands as a listed miss of its tests.

CI scheduling over the cores
----------------------------

The CI run of commit a3f8f81 took 68 minutes, although the work of its
benches, timed one at a time, is far less: a tt_027C_1v80 residue run takes
about 2.4 minutes alone (from a 1.5 us copy that took 62 s, scaled to the
full deck) and took 12.5 minutes in that CI run, and the adc bench at
tt_027C_1v80 took 10 minutes alone (run adc_tt, ``signoff sim`` of the adc
bench, the four decks side by side) against 67.5 minutes in CI. Both
configurations ran up to thirteen benches and eight converter decks at once on
eight cores. Two design runs on copies of decks showed what the sharing costs
(run load17 and run load8: eight 0.25 us copies of the tt_027C_1v80 sine0 deck
from its snapshot and nine 1.5 us copies of the residue deck at
tt_027C_1v80). All seventeen at once took 1344 s of CPU; the same seventeen,
at most eight at a time, took 1032 s, 23 % less. Alone, a sine0 copy took
52 s and a residue copy 62 s; eight sine0 copies at once took 65 s each, so
the decks' own memory traffic costs about a quarter and the sharing of cores
about as much again.

The adc bench's slot pool now starts a calibration or sine deck only on a core
that no other ngspice holds (counted from the process table, a core free for
two seconds, since signoff starts its next short bench at once), the guess and
settle decks excepted, and the configurations run with fewer benches at once
(the converter's with seven, four of them the adc corners, the stage-1 core's
with one), so that the short benches and the decks seldom share cores (a
short bench that signoff starts after a deck has taken the last free core
still shares one). The pool counts the cores before it locks a slot, so a
corner that waits for a core to stay free holds no slot from the others.
With that change the CI run of commit f7524cd took 37 minutes, every figure
the same; the adc bench took 36.8, 36.9, 36.7 and 22.7 minutes at the four
corners, against 33.6, 32.7, 33.1 and 20.3 before. Whether those few minutes
come from the change or from the spread between runs was not measured.
The CI runs of commits 37dd165 and 2f4a785 took 35 and 33 minutes against 68,
with every figure as before where the circuit and benches had not changed
(the raw bits of the four tt_027C_1v80 decks of run adc_tt were identical
before and after the change). The fast corner's decks now end after about 20
minutes and the other corners' after about 33. The stage-1 core's
configuration still runs two residue decks at a time beside the converter's
decks, so those share cores for a while and take up to 8.6 minutes.

Clock generator unloaded in the residue and startup benches
-----------------------------------------------------------

The residue and startup benches drove the clock generator with stages 1 and 2
alone, while the stress bench already carried the rest of the converter's
clock load as lumped capacitors. Unloaded, the generator's edges are far
faster than any stage sees in the converter. Both benches now carry the stress
bench's lumps. Full residue runs with them (run resl, ``signoff sim`` at three
corners) moved the figures by little: fit error 0.068 to 0.066 LSB at
tt_027C_1v80, 0.071 to 0.074 at ss_n40C_1v71 and 0.067 to 0.062 at
ff_n40C_1v89, g by 1e-4 and b by at most 3e-4 (against the CI run of commit
a3f8f81). On 1.5 us copies of the residue deck (runs prof tt and prof ff) the
lumps cut the Newton iterations by 20 % at ff_n40C_1v89 and added 5.5 % at
tt_027C_1v80.

Eight rotations in the calibration records
------------------------------------------

Be is solved from single records, and in the CI run of commit 37dd165 Be1
lay 0.0005 to 0.0044 from the residue bench's b over the corners (0.0042 at
ss_085C_1v71, where the unrounded SFDR misses its 72 dB goal). A trial took
the rotation pair of all eight units instead of unit 0 alone in both
calibration decks (run adc_rot_ss085, ``signoff sim`` of the adc bench at
ss_085C_1v71): Be1 moved from -0.0134 to -0.0143 (0.0032 from the fit
-0.0176), the SNDR from 59.80 to 60.16 dB and the unrounded SFDR from 70.87 to
71.75 dB, still under the goal, and Be2 did not move in its sixth digit. In a
transient without noise the eight rotations meet near-equal units, so the back
end gives them the same codes and the average removes little of the
quantisation. The calibration decks grew from 32 and 28 to 47 and 42 cycles,
about a fifth more of the adc bench's CPU, and the trial was not kept.

Back-end common mode over VCM
-----------------------------

``make powerup`` left stages 3 to 11 at 26 to 33 mV over VCM at
ff_n40C_1v89. The settle snapshots of the CI run of commit 37dd165 show the
same in the settled converter at every corner: 3 ns before a rising CLK, at
the end of the odd stages' amplifying phase, stages 3 to 11 sit 11 to 13 mV
over VCM at ss_n40C_1v71, 20 to 23 mV at tt_027C_1v80 and 22 to 25 mV at
ff_n40C_1v89, while each back-end vcmfb lies within 4 mV of the tail bias
vbn that the refresh capacitors take as reference. The loads and the tail are
therefore balanced, and the offset is not a current error that the CMFB's
quarter of the tail has to make up. Copies of the tt_027C_1v80 settle deck
with the back-end OTA edited (runs cmdiag A to C) gave +20 to +23 mV as
drawn, +12 to +15 mV with refresh switches of 0.42 um instead of 1 um, and
+16 to +20 mV with refresh capacitors of twice the area, and +10 to +13 mV
with both (run cmdiag D): the refresh switches' charge carries about half of
the offset. No change was kept, since each moves every back-end figure, and
the rest of the offset has not been traced.
