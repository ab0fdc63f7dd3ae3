# bobtail-pipe-adc

bobtail-pipe-adc is a 10-bit, 20 MS/s pipelined ADC on SKY130 for the column readout of an imaging
sensor. It converts a 1.0 Vpp differential input with no input SHA: eleven 1.5-bit stages and a 2-bit
flash, each stage a flip-around MDAC. Stages 1 and 2 use a weak telescopic OTA whose gain error and
gain variation (Vod = (Vid - VDASC)(G + B Vod^2)) are removed by bootstrapped digital calibration
through a calibration DAC built from each stage's own capacitors; the back end keeps a strong OTA and
one shared gain. The circuit is hand-written SPICE on the kit's devices, and the stage-1 core is drawn
by a script and simulated extracted. The calibration engine RTL, the real-number model and the
datasheet are still to come (section 6).

On a fresh machine with the kit under `$PDK_ROOT`, ngspice 45 and `signoff`, two commands do the
set-up and the work:

    bash .ci/run    # installs make, rsync, NumPy and KLayout where missing, then passes the tests (make test)
    make adc        # the main job: the whole converter at tt_027C_1v80 (about 30 minutes);
                    # prints sndr_db, sfdr_db, power_mw and the Ge, Be and G it calibrated

`make unit` (about a minute) runs only the unit tests of the measurement scripts and is the quick
check after an edit. `signoff` is a tool that the project needs, installed with the machine; only its
verdict SIGNOFF PASS, on its last line, is signed off (section 4).

## 1 Block diagram

The signal path, clocks and calibration controls are shown below.

```
 VINP/VINN -25R-+--> [stage1: mdac1_core + subadc + caldac] --> [stage2: mdac2_core + subadc + caldac]
                '--> stage-1 comparators sample the pins                         |
                                                                                 v
                 [caldacb] -> [stageb: stage 3] --> [stageb_unforced] x8 (stages 4-11) --> [flash2]
 CLK ------> [clkgen] p1 p1e p2 p2e, complements, strobes so/se to every stage
 IBIAS ----> [bias] three sets of tail, load, cascode and input common-mode biases
 VREFP VREFN VCM from the bench, decoupled on chip

 raw bits DH[11:1] DL[11:1] F[2:0] ---> digital (not built yet): alignment, G/B correction,
 CAL CALSTG CALLEV CALSGN CALROT FRC FRCD <--- calibration engine
```

The table below lists the cells in `ip/`.

| Cell | Function |
|---|---|
| adc_top | the converter |
| stage1, stage2, stageb, stageb_unforced | a stage: MDAC core, sub-ADC and calibration DAC |
| mdac1_core, mdac2_core, mdacb_core | flip-around MDAC of eight unit pairs, with its OTA and SC-CMFB; mdac1_core is drawn |
| ota_weak, ota_tc | telescopic OTA with a clocked current-source tail: weak (stages 1 and 2) and strong (back end) |
| boot1 | bootstrapped input switch of stage 1, two-step turn-on |
| subadc, subadc_unforced | 1.5-bit sub-ADC around subadc_slice, with its rails: subadc (stages 1 to 3) forces after the comparators, subadc_unforced (stages 4 to 11) has no forcing |
| subadc_slice | the part that both sub-ADCs share: ladder, two StrongARM comparators, hold latches and DASC selects |
| sacomp | StrongARM comparator with a threshold pair on the ladder, untrimmed |
| flash2 | 2-bit flash after stage 11 |
| caldac, caldacb | calibration decoders of stages 1 and 2, and of stage 3 |
| clkgen | non-overlapping phases, early phases, complements and strobes |
| bias | three bias sets from IBIAS through cascoded mirrors |

## 2 Results

The limits are the specification's. Every figure of the table below comes from the CI run of commit
2f4a785 on a clean clone (`bash .ci/run`, 2026-12-22, 33 minutes), one column a corner, and the
converter's SNDR and SFDR among them come from noiseless transients. They hold no kT/C or amplifier
noise, which only the model's sndr row (not built yet) will add. The CI run of commit 37dd165
gave every figure the same. The residue, loop, stress and
adc benches simulate the stage-1 core as extracted from its layout (section 5); the other cells are
schematic, with junction areas and estimated wire and plate loads. The adc, loop and stress
figures equal those of the CI run of commit a3f8f81 in every printed digit; the residue and startup
figures moved with the rest of the converter's clock load that those two benches now carry.

| Row (bench) | Limit | tt_027C_1v80 | ss_n40C_1v71 | ss_085C_1v71 | ff_n40C_1v89 |
|---|---|---|---|---|---|
| function_tt, function: SNDR after calibration (adc) | >= 56 dB | 60.60 | 60.55 | 59.80 | 61.31 |
| function_stretch: the same, project goal (adc, printed only) | >= 59 dB | met | met | met | met |
| SNDR before calibration, G = 2, B = 0 (adc, printed only) | | 45.21 | 48.19 | 46.41 | 41.17 |
| SNDR and SFDR before rounding to 10 bits (adc; sfdr_unrounded_stretch, project goal >= 72 dB) | | 74.08 / 80.55 | 73.81 / 82.22 | 68.44 / 70.87 (under 72) | 75.41 / 84.00 |
| SFDR, 64 samples (adc, printed only) | model row: >= 66 dB | 70.26 | 69.80 | 69.11 | 68.79 |
| power (adc) | <= 8 mW at tt | 4.82 | 4.43 | 4.51 | 5.17 |
| Ge1 / Be1 (adc) | | 1.9621 / -0.0116 | 1.9764 / -0.0104 | 1.9700 / -0.0134 | 1.9342 / -0.0064 |
| Ge2 / Be2 (adc) | | 1.9612 / -0.0143 | 1.9727 / +0.0061 | 1.9740 / -0.0205 | 1.9363 / -0.0120 |
| shared G of stages 3 to 11 (adc) | | 1.9878 | 1.9940 | 1.9920 | 1.9878 |
| residue_err: fit error over a rising staircase (residue, extracted core) | <= 0.5 LSB (stretch 0.25) | 0.067 | 0.074 | 0.093 | 0.062 |
| fitted g / b of stage 1 (residue, extracted core) | goal: one sign, \|b\| >= 0.005 | 1.9628 / -0.0155 | 1.9763 / -0.0099 | 1.9726 / -0.0176 | 1.9348 / -0.0108 |
| fitted g2 / b2 of stage 2 over the residue bench's +/-0.25 V swing (residue) | | 1.9622 / -0.0099 | 1.9763 / -0.0057 | 1.9713 / -0.0133 | 1.9365 / -0.0061 |
| largest stage-1 residue (residue, printed only) | back end's range 500 mV | 368 mV | 371 mV | 369 mV | 363 mV |
| residue_err_mismatch: worst of 8 seeds at tt (residue, extracted core, OTA mismatch scaled by its fingers) | <= 0.5 LSB | 0.137 (seed 4); fitted stage offset -31.3 to +21.8 mV, largest residue 372 to 422 mV over the seeds (16 seeds outside CI: sigma 16.1 mV, open) | | | |
| pm_stage1 / pm_stage2 / pm_backend (loop) | >= 60 deg | 96.7 / 102.1 / 106.3 | 97.4 / 102.9 / 108.2 | 99.2 / 105.9 / 113.0 | 95.4 / 99.2 / 100.3 |
| pm_cmfb (loop) | >= 45 deg | 95.1 | 94.7 | 95.6 | 95.4 |
| stage-1 loop gain at DC / unity-gain frequency (loop) | | 35.2 dB / 68 MHz | 39.7 dB / 68 MHz | 38.3 dB / 55 MHz | 29.9 dB / 88 MHz |
| largest bias branch error against its mirror's count of input-diode units (loop) | | 1.6 % | 4.0 % | 2.8 % | 3.0 % |
| startup: settling after a 1 us supply ramp (startup) | <= 2 us | 0.2 | 0.35 | 0.25 | 0.1 |
| stress: largest thin-oxide \|Vgs\|, \|Vgd\| or \|Vds\| in steady conversion, not after a clock stop (stress; project row, section 5) | <= 1.98 V | 1.891 | 1.807 | 1.806 | 1.976 |

The SNDR of an ideal 10-bit converter sampling this 64-sample record is printed as sndr_ideal
(60.96 dB). Ge and Be are solved by the adc bench's post script from codes that the converter took
through its own calibration DAC with forced decisions, against 0.65 V of the opposite sign on the
input pins; the calibration engine RTL that will do this on chip is not built yet. Each is solved from
one short record, so it moves in steps of the back end's raw code, and Be in steps that are seven
times coarser. Be1 lies within 0.0044 of the residue bench's b at every corner; Be2 lies up to 0.015
from stage 2's b2 of `make residue2`, and even takes the wrong sign at ss_n40C_1v71. The converged
reference (`make adc-reference`, section 2.2) puts the deck's own numerical uncertainty on Be at
0.002, so what remains is the records' quantisation; it stands open in `signoff/pending`. The
unrounded SFDR at ss_085C_1v71 is set by the third harmonic, which the 0.0042 between Be1 and the
fitted b there predicts. The uncalibrated SNDR takes G = 2 and B = 0 for every stage. Power is stated
at tt_027C_1v80 only; the other corners are printed for reference. The stage-2 bias set runs at
24 uA a finger since the CI run of commit cfee568, which added 0.08 mW at tt_027C_1v80.

### 2.1 Stage-1 core, schematic against extracted

The residue bench fits g, b and the offset of stage 1 over 64 levels within +/-0.875 of full scale,
loaded by the stage-2 core and its sub-ADC. The table below sets the schematic core beside the extracted core of the CI run of commit cfee568, before the forcing-logic stress fix and the stage-2 bias set. The schematic
figures are `signoff sim signoff/adc.toml residue --schematic --samples 0` runs: at tt_027C_1v80 and
ff_n40C_1v89 on the commit of the CI run (runs res_sch2), at the two ss corners on commit 46e7523,
whose stage-1 core is the same but whose sub-ADC and clock generator predate their stress fixes.

| Corner | err (LSB), schematic / extracted | g | b | offset (mV) |
|---|---|---|---|---|
| tt_027C_1v80 | 0.101 / 0.070 | 1.9668 / 1.9629 | -0.0119 / -0.0157 | -0.01 / -0.16 |
| ss_n40C_1v71 | 0.043 / 0.072 | 1.9790 / 1.9764 | -0.0078 / -0.0097 | 0.00 / -0.12 |
| ss_085C_1v71 | 0.100 / 0.070 | 1.9758 / 1.9727 | -0.0137 / -0.0177 | 0.00 / -0.13 |
| ff_n40C_1v89 | 0.036 / 0.060 | 1.9405 / 1.9348 | -0.0065 / -0.0105 | 0.00 / -0.20 |

### 2.2 Records made outside CI

These runs were made outside CI on 2026-12-21 and 2026-12-22; each names its make target and the
commit whose circuit it ran, and each record in `doc/` says what generated it. Every one ran on the
schematic cells with the stage-1 core extracted, except where it says schematic.

| Run | Result |
|---|---|
| `make adc-reference` (`doc/adc_reference.txt`, commit 18c7edf) | the CI deck at ss_n40C_1v71 lies 0.047 LSB rms (0.13 LSB at most) from the converged deck (reltol 1e-4, trtol 7) sample by sample, and 0.040 LSB rms on the calibration records, which is 0.002 of uncertainty on Be; SNDR 60.23 against 60.34 dB, unrounded SFDR 73.9 against 73.6 dB; Be1 -0.0081 in both, Be2 -0.0016 against +0.0002 |
| `make powerup` (`doc/powerup.txt` by `make powerup-doc`, commit 7146896, before the forcing-logic stress fix) | the whole converter from a 1 us supply ramp without initial conditions: at ss_n40C_1v71 every stage's common mode within 20 mV of VCM 0.67 us after the ramp and the code within 2 LSB after 0.1 us; at ff_n40C_1v89 stages 1 and 2 settle within 8 mV, but stages 3 to 11 settle by 1.8 us to 0.926 to 0.933 V, 26 to 33 mV over VCM, so the record gives no settle time there (open) |
| `make crossings` (`doc/crossings.txt`, commit f91c066) | every row met at ff_085C_1v71, ss_n40C_1v71 with low passives and ff_n40C_1v89 with high passives: residue 0.057 to 0.081 LSB, phase margins 94.4 to 107.6 deg, startup 0.1 to 0.4 us, stress 1.786 to 1.975 V, comparator threshold error 2.0 to 3.5 mV and decision 0.66 to 0.99 ns; largest bias branch error 4.8 % (ff_085C_1v71) |
| `make residue2` (`doc/residue2.txt`, commit 7146896, schematic) | stage 2 over its full swing into stage 3 with its bias set at 24 uA a finger: error 0.027 to 0.064 LSB, g2 1.937 to 1.977, b2 -0.0057 to -0.0187 |
| whole converter at ff_n40C_1v89 and ss_n40C_1v71 before CI (`signoff sim` of the adc bench, run check, commit f91c066) | ss_n40C_1v71: SNDR 60.55 dB, unrounded 73.8 / 82.2 dB, uncalibrated 48.2 dB, power 4.43 mW, Be2 +0.0061 against the fit's -0.0088 |
| `make adc-mismatch` (`doc/adc_mismatch.txt`, run on commit 341c296) | SNDR 60.60 dB nominal, 58.81 and 61.36 dB with seeds 1 and 2 (uncalibrated 45.2, 43.9 and 44.9 dB); every calibration record solved; the stage-2 and stage-3 inputs stay within 0.78 to 0.84 and 0.54 to 0.66 of full scale, inside the redundancy (before the stress fix and the stage-2 bias set, on commit 9be1d2e: 60.55, 59.47 and 61.59 dB) |
| `make sacomp` (`doc/sacomp.txt`, run on commit 341c296) | threshold error 2.0 to 2.5 mV at the four corners (budget 10 mV), decision at 1 mV in 0.63 to 1.02 ns (1.5 ns), offset 19.1 mV 3 sigma over 32 comparators of 16 seeds at ss_n40C_1v71 (45 mV; 15.4 mV on commit 3d86502, before the forcing-logic stress fix), decision up to 1.10 ns over the seeds, every forced decision held against +/-0.65 V on the pins |
| `make sampling` (`doc/sampling.txt`, an earlier commit, before the weak amplifier and boost changes) | stage-1 front end HD3 -83.8 to -99.4 dBc, SFDR 83.8 to 91.7 dB; not rerun since |
| `make switch-sweep` (`doc/switch_ron.txt`, 2026-12-20) | switch on-resistance over its levels at three corners |

## 3 Interface

The table below lists the ports of adc_top.

| Port | Direction | Function |
|---|---|---|
| VINP, VINN | in | Differential input, 1.0 Vpp full scale about VCM |
| CLK | in | 20 MHz clock; p1 (odd stages sample) follows CLK high |
| IBIAS | in | 20 uA bench current into the chip |
| VREFP, VREFN, VCM | in | 1.15 V, 0.65 V and 0.9 V from the bench, decoupled on chip |
| CAL, CALSTG[1:0] | in | Calibration mode; stage code 01 stage 1, 10 stage 2, 11 stage 3 |
| CALLEV[1:0] | in | 00 all units at VCM, 01 one unit (1/8), 10 a pair (2/8), 11 seven units (7/8) |
| CALSGN, CALROT[2:0] | in | Sign of the level; the unit, the pair or the rotated unit |
| FRC, FRCD[1:0] | in | Forced decision, FRCD = (DH, DL): 11 is +1, 01 is 0, 00 is -1 |
| DH[11:1], DL[11:1] | out | Raw decisions, D = DH + DL - 1 |
| F[2:0] | out | Thermometer code of the 2-bit flash |
| VDD, VSS | supply | 1.71 to 1.89 V |

Controls are launched on rising CLK and every stage latches them while p1 is high, so that stage 2,
which samples in p2, keeps the controls of its own conversion through its sampling instant. A forced
decision is taken after the comparators, so it holds whatever the input pins carry. The raw bits of odd
stages are valid at rising CLK, those of even stages and of the flash at falling CLK. A sample taken
by stage 1 in cycle n has its stage-k bits read at (n + 1 + (k - 1)/2) clock periods and its flash
bits at n + 6.5 periods.

### 3.1 Clocks

The clock generator's edges, non-overlap and early-phase lead are measured on a deck of the clock
generator alone with the converter's load on each net lumped from the whole converter's charge per
edge (10 ps steps; p1b at 127 fF after its trunk was cut to stage 3). The budgets are the
architecture's: non-overlap at least 0.5 ns, early phase 0.3 to 0.6 ns, edges at most 0.2 ns.

| Figure | ss_n40C_1v71 | ff_n40C_1v89 |
|---|---|---|
| edges 10-90 %, rise/fall: p1, p1b (ps) | 151/108, 160/106 | 101/76, 108/75 |
| edges: p1e, p2, p2b, p2e (ps) | 146/115, 158/116, 148/101, 143/109 | 99/85, 106/82, 101/74, 97/78 |
| edges: strobes so, se (ps) | 164/122, 156/127 | 113/84, 107/88 |
| non-overlap p1 to p2, p2 to p1 (ns) | 1.18, 1.19 | 0.56, 0.56 |
| early lead of p1e, p2e (ns) | 0.54, 0.56 | 0.31, 0.32 |
| strobe after the early phase falls: so, se (ps) | 126, 119 | 74, 70 |

The pin stubs p1eb and p2eb drive no stage and rise in 410 ps at ss_n40C_1v71.

## 4 Verification

The project's sign-off is `signoff` (installed with the machine, read `signoff help`). It runs the
benches at the four corners of the specification, judges every locked row and the planted faults, and
its last line is the verdict: only SIGNOFF PASS is signed off. SIGNOFF OPEN means that all that failed
stands in `signoff/pending`, the one list of open items, which CI prints.

The test command is

    make test

which runs the unit tests of the measurement scripts (`make unit`), draws and extracts the stage-1
core (`make layout`), and then runs the two configurations side by side: `signoff/mdac1_core.toml`
(the drawn core: DRC in KLayout and Magic, LVS, extraction and its extracted residue row) and
`signoff/adc.toml` (the converter). `.ci/run` installs what it needs and calls it. The benches are
plain ngspice decks in `benches/`, and adc is a command bench (`benches/adc_run.py`):

| Bench | What it runs | Rows |
|---|---|---|
| adc | whole converter: a settle deck to a snapshot, then four decks side by side from it (stage-3 and stage-2 calibration; stage-1 calibration; two halves of 64 samples of 9.6875 MHz at -1 dBFS, each led in by two stage-1 calibration conversions), noiseless transients with no kT/C or amplifier noise, which only the model's sndr row (not built yet) will add | function_tt, function, power, function_stretch, sfdr_unrounded_stretch |
| residue | stage 1 loaded by the stage-2 core and its sub-ADC, the other stages' clock load lumped (`benches/clock_load.spice`), a rising staircase of 64 levels over +/-0.875 of full scale, G/B fit | residue_err, residue_err_mismatch, residue_err_stretch, and mdac1_core's extracted row |
| loop | loop gains by Tian's method with the switches held at their amplifying levels, each loaded by the next stage's sub-ADC; bias branch currents | pm_stage1, pm_stage2, pm_backend, pm_cmfb |
| startup | 1 us supply ramp on bias, clkgen, stage 1 and the stage-2 core with its sub-ADC, the other stages' clock load lumped | startup |
| stress | stage 1 converting a full-scale 9.7 MHz input into stage 2 for 210 ns, the other stages' clock load lumped; largest \|Vgs\|, \|Vgd\| and \|Vds\| of every thin-oxide device in the stage-1 core, the sub-ADCs of stages 1 and 2 and the clock generator | stress (project row, 1.98 V) |
| sampling | stage-1 front end from the bench source to the held charge (`make sampling`) | none locked |
| sacomp | the sub-ADC with its stage-1 loads, staircases about both thresholds at common modes of 0.8, 0.9 and 1.0 V, forced decisions against +/-0.65 V on the pins, 16 seeds at ss_n40C_1v71 (`make sacomp`) | none locked |
| residue2 | stage 2 over its full swing into the stage-3 load (`make residue2`) | none locked |
| powerup | whole converter from a 1 us supply ramp without initial conditions (`make powerup`) | none locked |

Longer runs are make targets whose results are kept in `doc/`: `make adc-mismatch` (the converter with
two fixed mismatch seeds at tt_027C_1v80), `make adc-reference` (the CI deck against a converged deck at
ss_n40C_1v71), `make crossings` (each block's shortest benches at the crossings ff_085C_1v71,
ss_n40C_1v71 with low passives and ff_n40C_1v89 with high passives), `make powerup` (with `make
powerup-doc`, which reads its waves again), `make residue2`,
`make sampling`, `make sacomp` and `make switch-sweep`.

`model/` holds the project's Python measurement and reference code: the spectrum (`spectrum.py`), the
G/B fit (`gbfit.py`), the calibration solve that the adc bench uses until the RTL exists
(`engine.py`) and the reconstruction of the output code from the raw bits (`pipeline.py`). Each has unit tests in
`tests/`. Planted faults are patches in `tests/faults/`, applied by signoff to a copy.

The table below gives each bench's wall time per corner in the CI run of commit 2f4a785 on a clean clone
(from the start of signoff's command to the last write of its log; the adc bench's time includes its
decks' waits for a core). Every bench runs ngspice on one thread. The configurations run side by side,
the converter's with up to seven benches at once (four of them the adc corners) and the stage-1 core's
with one. The converter's calibration and sine decks start only on a core that no other ngspice holds,
longest deck first over every corner (`benches/adc_run.py`), so the fast corner, which settles last,
finds its cores kept, and the decks seldom share a core with the short benches: the same decks shared among seventeen at
once took 30 % more CPU than eight at a time (design notes). The budgets are the architecture's
section 4.

| Bench | Budget per corner | tt_027C_1v80 | ss_n40C_1v71 | ss_085C_1v71 | ff_n40C_1v89 |
|---|---|---|---|---|---|
| adc (settle, then four decks as cores free) | 15 min | 33.6 min | 32.7 min | 33.1 min | 20.3 min |
| residue, converter configuration (8 seeds at tt: 2.8 to 3.9 min each) | 2 min | 3.6 min | 4.1 min | 3.5 min | 4.2 min |
| residue, stage-1 core configuration | 2 min | 3.5 min | 6.8 min | 3.2 min | 8.1 min |
| residue, thin-oxide fault of the stage-1 core configuration | 2 min | 2.9 min | 6.1 min | 3.1 min | 8.6 min |
| loop | 2 min | 0.4 min | 0.4 min | 0.4 min | 0.5 min |
| startup | 2 min | 2.5 min | 2.6 min | 2.4 min | 2.7 min |
| stress | 2 min | 0.5 min | 0.4 min | 0.6 min | 0.7 min |

The whole CI run took 33 minutes, the planted faults included (35 minutes in the CI run of commit
37dd165 and 68 minutes in that of commit
a3f8f81, when the two configurations ran up to thirteen benches beside eight converter decks), and
ended with SIGNOFF PASS for the stage-1 core and SIGNOFF OPEN for the converter, every failed item on
`signoff/pending`. The stage-1 core's configuration ended after 30 minutes; its residue runs, two at a
time beside the converter's decks, share cores with them, which stretches the slowest to 8 minutes. Alone, the adc bench takes
10 minutes at tt_027C_1v80 (run adc_tt of the design notes). The fast corner's decks now run first and
end after 20 minutes; the other corners' decks wait for them and for the short benches. The run-time
budgets of section 4 stand open in `signoff/pending`; the limits in the configurations are time-outs
with room over these times.

## 5 Stage-1 core layout

`layout/mdac1_core.py` draws mdac1_core with klayout.db, and `make layout` writes
`build/layout/mdac1_core.gds` and the picture below. The 16 unit capacitors stand in a
common-centroid array of MIM capacitors inside a ring of dummies, with both sides' top plates routed
alike on met5 and each unit's bottom-plate switches in the row beside it. The OTA's input pair and
loads are interdigitated in common centroid to the right of the array, with the SC-CMFB under them,
and each side's boost circuit lies in its own row below the array. The extracted netlist has its
parallel fingers merged (`layout/merge_fingers.py`) before simulation; junction areas are kept.

![stage-1 core](doc/mdac1_core.png)

The drawn core passes DRC in KLayout and Magic and matches its schematic in LVS (`signoff run
signoff/mdac1_core.toml`); it covers 24779 um2. The extracted summing nodes carry about 120 fF each,
the boost top plates 35 fF. Extraction moves stage 1's g down by 0.0026 to 0.0057, its b by -0.0019 to
-0.0040 and its offset by -0.12 to -0.20 mV (section 2.1, CI run of commit cfee568); the extracted fit
error is 0.062 to 0.093 LSB in the CI run of commit 2f4a785, within the 0.25 LSB goal.

The boost rows keep two free tracks on each side of the pin and pinb buses, because the buses' coupling
took the boost switch's gate 1.995 V from its source at the stress bench's first turn-on at
ff_n40C_1v89 (design notes). With those tracks the extracted core stays under 1.98 V in steady
conversion (the stress row's largest, 1.976 V at ff_n40C_1v89 in the CI run of commit 2f4a785), which
is all that the stress bench covers: its clock runs from its first edge with the stage outputs held
near VCM. The first turn-on after the converter's clock has been stopped is not held. The stopped clock
leaves the SC-CMFB unrefreshed, the stage-1 output common mode drifts up, and the first p1e pushes the
floating bottom plates of the Cf units over the supply while the input switches' boosted gates are
still low. That takes a stage-1 unit input switch past 1.98 V at ss_n40C_1v71 and the boost recharge
device past it at ff_n40C_1v89. No bench of the project runs a clock restart, and the case stands open
in `signoff/pending`.

## 6 Status

The design review and its cases are kept in `doc/design_review.rst`, the design failures met so far
in `doc/design_notes.rst`. The calibration engine RTL, the real-number model, their
rows, the logic bench, the flow and the datasheet are not built yet; they, and every locked row they
serve, stand in `signoff/pending`. So do the open figures of this circuit: the stage-1 offset under
mismatch (up to 31.3 mV over 8 seeds), the calibration records' quantisation of Be, the back end's
common mode after power-up at ff_n40C_1v89, the thin-oxide stress at the first turn-on after a clock
stop, the unrounded SFDR goal at ss_085C_1v71 and the benches' run-time budgets. The whole CI run
took 33 minutes (CI run of commit 2f4a785) and 37 minutes after the slot pool was changed to count the
cores before it locks a slot (CI run of commit f7524cd, every figure the same).

## 7 Tools

ngspice 45, the sky130A kit under `$PDK_ROOT`, Magic and Netgen, `signoff`, Python 3.11 with NumPy and
the klayout module, and GNU make.
