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

Each figure below comes from the CI run named in its column, on the schematic (transistor level, with
junction areas and estimated wire and plate loads); nothing is extracted yet and no model exists yet.
The limits are the specification's.

RESULTS-TABLE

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

`make switch-sweep` sweeps the on-resistance of every switch type at ss_n40C_1v71, ss_085C_1v71 and
ff_n40C_1v89; its last result is kept in `doc/switch_ron.txt`.

CPU-TABLE

## 5 Status

The design review and its cases are kept in `doc/design_review.rst`, the design failures met so far
in `doc/design_notes.rst`. The real-number model, the calibration engine RTL with its bench, reset
test and flow, the drawn stage-1 core and the datasheet are not built yet; they, and every locked row
they serve, stand in `signoff/pending`.

## 6 Tools

ngspice 45, the sky130A kit under `$PDK_ROOT`, `signoff`, Python 3.11 with NumPy and GNU make.
