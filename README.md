# bobtail-pipe-adc

bobtail-pipe-adc is a 10-bit, 20 MS/s pipelined ADC on SKY130 for the column readout of an imaging
sensor. It converts a 1.0 Vpp differential input with no input SHA: eleven 1.5-bit stages and a 2-bit
flash, each stage a flip-around MDAC around a weak telescopic OTA. The gain error and the gain
variation of stages 1 and 2 (Vod = (Vid - VDASC)(G + B Vod^2)) and the shared gain of the back end are
removed by bootstrapped digital calibration through a calibration DAC built from each stage's own
capacitors. The whole circuit is hand-written SPICE on the kit's devices; the calibration engine, the
model and the drawn stage-1 core are still to come (section 5).

On a fresh machine with the kit under `$PDK_ROOT`, ngspice 45 and `signoff`, two commands do the
set-up and the work:

    bash .ci/run    # installs make, rsync and NumPy where missing, then passes the tests (make test)
    make adc        # the main job: the whole converter at tt_027C_1v80 (about 30 minutes);
                    # prints sndr_db, sfdr_db, power_mw and the Ge, Be and G it calibrated

`signoff` is a tool that the project needs, installed with the machine; only its verdict SIGNOFF
PASS, on its last line, is signed off (section 4).

## 1 Block diagram

The signal path, clocks and calibration controls are shown below.

```
 VINP/VINN -25R-+--> [stage1: mdac1_core + subadc + caldac] --> [stage2: mdac2_core + subadc + caldac]
                '--> stage-1 comparators sample the pins                         |
                                                                                 v
                 [caldac] -> [stageb: stage 3] --> [stageb] x8 (stages 4-11) --> [flash2]
 CLK ------> [clkgen] p1 p1e p2 p2e, complements, strobes so/se to every stage
 IBIAS ----> [bias] three sets of tail, load, cascode and input common-mode biases
 VREFP VREFN VCM from the bench, decoupled on chip

 raw bits DH[11:1] DL[11:1] F[2:0] ---> digital (not built yet): alignment, G/B correction,
 CAL CALSTG CALLEV CALSGN CALROT FRC FRCD <--- calibration engine
```

## 2 Results

Every figure below is from the schematic (transistor level, with junction areas and estimated wire
and plate loads); nothing is extracted yet and no model exists yet. The limits are the
specification's. Unless a row says otherwise, the figures come from the CI run of commit b6e10ea on a
clean clone (`bash .ci/run`, 2026-12-21), one column a corner; the CI run of commit cf18950 gave the
same figures.

| Row (bench) | Limit | tt_027C_1v80 | ss_n40C_1v71 | ss_085C_1v71 | ff_n40C_1v89 |
|---|---|---|---|---|---|
| function_tt, function: SNDR after calibration (adc) | >= 56 dB | 62.09 | 58.57 | 62.47 | 62.67 |
| SNDR before calibration, G = 2 (adc, printed only) | | 56.44 | 56.58 | 55.58 | 56.19 |
| SFDR, 64 samples (adc, printed only) | model row: >= 66 dB | 70.35 | 61.96 | 67.57 | 70.43 |
| power (adc) | <= 8 mW at tt | 5.40 | 4.89 | 5.07 | 5.72 |
| Ge1 / Be1 (adc) | | 1.9915 / -0.0027 | 1.9926 / +0.0018 | 1.9915 / -0.0024 | 1.9885 / +0.0055 |
| Ge2 / Be2 (adc) | | 1.9908 / -0.0037 | 1.9932 / +0.0035 | 1.9917 / -0.0074 | 1.9917 / -0.0074 |
| shared G of stages 3 to 11 (adc) | | 1.9878 | 1.9960 | 1.9878 | 1.9878 |
| residue_err: fit error (residue) | <= 0.5 LSB (stretch 0.25) | 0.042 | 0.014 | 0.028 | 0.0036 |
| fitted g / b of stage 1 (residue) | | 1.9906 / -0.0001 | 1.9926 / -0.0004 | 1.9904 / -0.0008 | 1.9898 / -0.0003 |
| largest stage-1 residue (residue, printed only) | back end's range 500 mV | 373 mV | 374 mV | 373 mV | 373 mV |
| residue_err_mismatch: worst of 8 seeds at tt (residue; `signoff sim` of the residue bench at tt_027C_1v80 with 8 samples on 2026-12-21, OTA mismatch scaled by its fingers) | <= 0.5 LSB | 0.045 (seed 8); fitted stage offset -2.0 to +9.1 mV, largest residue 374 to 391 mV over the seeds | | | |
| pm_stage1 (loop) | >= 60 deg | 105.8 | 107.0 | 111.1 | 100.1 |
| pm_stage2 (loop) | >= 60 deg | 107.9 | 109.3 | 113.0 | 101.8 |
| pm_backend (loop) | >= 60 deg | 106.9 | 108.4 | 113.9 | 100.7 |
| pm_cmfb (loop) | >= 45 deg | 95.2 | 95.3 | 97.1 | 93.8 |
| stage-1 loop gain at DC / unity-gain frequency (loop) | | 46.5 dB / 243 MHz | 48.7 dB / 246 MHz | 46.5 dB / 222 MHz | 45.9 dB / 286 MHz |
| startup: settling after a 1 us supply ramp (startup) | <= 2 us | 0.25 | 0.40 | 0.25 | 0.15 |
| sampling HD3 / SFDR of the stage-1 front end (sampling; `make sampling` run on 2026-12-21, recorded in `doc/sampling.txt`) | none locked | -96.3 / 91.7 dB | -83.8 / 83.8 dB | -87.3 / 87.3 dB | -99.4 / 87.3 dB |
| sub-ADC worst threshold error over input common modes of 0.8 to 1.0 V (sacomp; `make sacomp`, recorded in `doc/sacomp.txt`) | block budget 10 mV | 9.5 mV | 10.0 mV | 11.0 mV | 10.0 mV |
| sub-ADC decision time at 1 mV (sacomp, `make sacomp`) | block budget 1.5 ns at ss_n40C_1v71 | 0.98 ns | 0.97 ns | 1.30 ns | 0.72 ns |
| sub-ADC comparator offset, 3 sigma of 32 comparators over 16 fixed seeds (sacomp, `make sacomp`) | block budget 45 mV | | 77.9 mV (worst -65.5 mV; one seed decides in 1.59 ns) | | |

The SNDR of an ideal 10-bit converter at -1 dBFS is 60.9 dB. Ge and Be are solved by the adc bench's
post script from codes that the converter took through its own calibration DAC with forced decisions
(design review R2); the calibration engine RTL that will do this on chip is not built yet. Each is solved from one short record, so it moves in steps of the back end's raw code (the shared G is 2 - 25/2048 at three corners). The weakest
margin is at ss_n40C_1v71, where the 64-sample SFDR is 62.0 dB (third harmonic) and the SNDR 2.6 dB
over its limit; its cause is not found yet. Power is stated at tt_027C_1v80 only; the other corners
are printed for reference.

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
which samples in p2, keeps the controls of its own conversion through its sampling instant. The raw
bits of odd stages are valid at rising CLK, those of even stages and of the flash at falling CLK. A
sample taken by stage 1 in cycle n has its stage-k bits read at (n + 1 + (k - 1)/2) clock periods and
its flash bits at n + 6.5 periods.

## 4 Verification

The project's sign-off is `signoff` (installed with the machine, read `signoff help`). It runs the
benches at the four corners of the specification, judges every locked row and the planted faults, and
its last line is the verdict: only SIGNOFF PASS is signed off. SIGNOFF OPEN means that all that failed
stands in `signoff/pending`, the one list of open items, which CI prints.

The test command is

    make test

which runs the unit tests of the measurement scripts and then `signoff run signoff/adc.toml`.
`.ci/run` installs what it needs and calls it. The benches are plain ngspice decks in `benches/`:

| Bench | What it runs | Rows |
|---|---|---|
| adc | whole converter: calibration through its own caldac with forced decisions, then 64 samples of 9.6875 MHz at -1 dBFS | function_tt, function, power |
| residue | stage 1 loaded by the stage-2 core, 64 levels over +/-0.875 of full scale, G/B fit | residue_err, residue_err_mismatch, residue_err_stretch |
| loop | loop gains by Tian's method with the switches held at their amplifying levels | pm_stage1, pm_stage2, pm_backend, pm_cmfb |
| startup | 1 us supply ramp on bias, clkgen and stage 1 | startup |
| sampling | stage-1 front end from the bench source to the held charge (`make sampling`, not in CI: no row uses it) | none locked |
| sacomp | the sub-ADC with its stage-1 loads, input staircases of 0.5 mV steps about both thresholds at common modes of 0.8, 0.9 and 1.0 V, and 16 mismatch seeds at ss_n40C_1v71 (`make sacomp`, not in CI: no row uses it) | none locked |

`make switch-sweep` sweeps the on-resistance of every switch type at ss_n40C_1v71, ss_085C_1v71 and
ff_n40C_1v89; its last result is kept in `doc/switch_ron.txt`.

CPU time of each bench per corner, as wall time of its run in the CI run of commit b6e10ea on a
clean clone (from the times at which each run folder's deck and last file were written; every bench
shares the 8 cores with the others, ngspice on one thread, and up to three design runs of 0.3 us
adc decks and the comparator bench ran beside it), against the budgets of the architecture's
section 4:

| Bench | Budget per corner | tt_027C_1v80 | ss_n40C_1v71 | ss_085C_1v71 | ff_n40C_1v89 |
|---|---|---|---|---|---|
| adc | 15 min | 33.9 min | 35.8 min | 32.5 min | 80.0 min |
| residue | 2 min | 3.3 min (8 mismatch seeds 3.7 to 4.4 min each) | 3.5 min | 3.3 min | 6.3 min |
| loop | 2 min | 12 s | 18 s | 12 s | 54 s |
| startup | 2 min | 5.7 min | 5.8 min | 5.5 min | 8.6 min |
| sampling (`make sampling` on 2026-12-21, not in CI) | 2 min | 4.2 min | 4.5 min | 4.2 min | 6.8 min |
| sacomp (`make sacomp` on 2026-12-21, not in CI; 16 seeds at ss_n40C_1v71 took 1.5 to 2.0 min each) | 2 min | 1.6 min | 1.7 min | 1.6 min | 1.8 min |

The whole CI run took 85 minutes, planted fault included (4.4 minutes), and ended SIGNOFF OPEN with
every failed item on `signoff/pending`. The CI run of the commit before it, f4b0a57, had ended the
same way after 89 minutes but failed because the CI script did not recognise the verdict line (design
notes, "Sign-off configuration"). The adc, residue, startup and sampling benches are over budget.
Short runs of the adc deck showed that the clock generator's edges cost the fast corner about 30 % of
its Newton iterations and that more time points through fast edges in every stage cost the rest (design
notes, "Converter run time at the fast corner"); startup and sampling were not examined. The budgets
stand open in `signoff/pending`. The limits in `signoff/adc.toml` are time-outs with room over these
times.

## 5 Status

The design review and its cases are kept in `doc/design_review.rst`, the design failures met so far
in `doc/design_notes.rst`. The real-number model, the calibration engine RTL with its bench, reset
test and flow, the drawn stage-1 core and the datasheet are not built yet; they, and every locked row
they serve, stand in `signoff/pending`. So do the open budgets: the CPU time of the benches, the sub-ADC threshold error (11 mV against 10), the comparator offset under mismatch (77.9 mV 3 sigma against 45) and the stage-1 offset under mismatch (up to 9.1 mV over 8 seeds, where the model sweep of review R1 assumes 5 mV).

## 6 Tools

ngspice 45, the sky130A kit under `$PDK_ROOT`, `signoff`, Python 3.11 with NumPy and GNU make.
