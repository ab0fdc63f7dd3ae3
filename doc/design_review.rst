Design review
=============

The plan was reviewed before design by reviewers who had no part in it, and a
second reading of the plan and the specification found two more cases (C1,
C2). The table below keeps each finding with its failing case, its severity,
the fix taken and the test or run that covers it, with its status at the last
CI run. Each status names the run it comes from.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run, and status
   * - R1
     - BDIST built from seven one-sided unit steps lets a 1 mV stage offset
       enter BDIST fourteen times; Be ends at +0.082 for a true -0.031.
     - high
     - Each unit step is a pair (unit on VREFP minus the same unit on VREFN,
       decision forced to 0) and BDIST for rotation k sums the seven other
       steps. The adc bench records all eight pairs for stages 1 and 2
       (``benches/adc_sequence.py``); ``model/engine.py`` builds BDIST that
       way.
     - Engine tests on synthetic stages with a 2 mV stage offset, and with
       -12 and +12 mV, which cover the -11.0 to +11.6 mV that the residue
       bench fits over its eight seeds, pass (``tests/test_engine.py``). The
       offset and noise sweeps of the model are not built yet and stand in
       ``signoff/pending``.
   * - R2
     - Calibration decisions left to comparators that see the input pins
       put Vod beyond the back end's range and flip unit steps.
     - high
     - FRC is raised with CAL for every calibration conversion; the caldac
       passes FRC only to the stage it selects, and the subadc takes the
       forced decision at its strobe. The adc bench calibrates with the pins
       at +0.4 V differential.
     - adc bench at every corner: the solve refuses a record whose forced
       decision did not take. Model runs with moved thresholds: pending.
   * - R3
     - Nine stages leave a 0.59 mV raw step and 58.3 dB of SNR.
     - medium
     - Eleven stages and a 2-bit flash; raw step 0.15 mV.
     - Spectrum known answer (ideal 10-bit quantizer, ``tests/test_spectrum.py``)
       passes. The noise-free model check of 60.9 dB waits for the model.
   * - R4
     - Mid-rail switches have no overdrive at ss_n40C_1v71.
     - high
     - Every switch that passes 0.5 to 1.3 V is a native nfet_03v3_nvt
       with its gate at VDD, except the stage-1 input switches, which are
       bootstrapped nfet_01v8. The natives keep at least 0.44 V of overdrive
       at every level and corner swept.
     - ``make switch-sweep`` (recorded in ``doc/switch_ron.txt``): 39 of 39
       rows pass at ss_n40C_1v71, ss_085C_1v71 and ff_n40C_1v89. residue and
       loop run at ss_n40C_1v71 in every CI run.
   * - R5
     - No transistor run measured SFDR at 9.7 MHz.
     - medium
     - sampling bench of the stage-1 front end (bench source to held charge)
       at every corner; the adc bench prints its 64-sample SFDR.
     - adc in every CI run; sampling at every corner by ``make sampling``,
       recorded in ``doc/sampling.txt`` (figures in the README), since the
       sign-off runs only the benches that a row uses. The planted weaker
       bootstrap comes with the model and stands in ``signoff/pending``.
   * - R6
     - A small true B lets noise flip the sign of Be and fire restarts.
     - medium
     - 16-pair averaging per Be update, dead band, at most two restarts
       (engine RTL, not built yet); B printed by residue at every corner.
     - residue prints ``b`` at every corner in every CI run. Model seeds at
       B = -0.005 and +0.003: pending.
   * - R7
     - A 14-bit engine word stalls Ge 1.5 % low.
     - medium
     - 16-bit data word, Ge and Be with at least 20 fractional bits (RTL,
       not built yet).
     - Logic bench against a real-number engine: pending.
   * - R8
     - CI time of 33 to 60 minutes.
     - medium
     - CPU budget per bench and corner; start-up on bias, clkgen and stage 1
       only; adc at most 6.5 us simulated; circuit faults aimed at short
       benches.
     - Open. CI run of commit b6e10ea (wall time per run, benches sharing 8
       cores): adc 32.5 to 35.8 minutes at three corners and 80.0 at
       ff_n40C_1v89, residue 3.3 to 6.3, startup 5.5 to 8.6, loop under one
       minute; the whole run 85 minutes. At the fast corner the clock
       generator's edges cost about 30 % of the adc deck's Newton iterations
       and fast edges in every stage the rest. Tabled in the README; the
       budgets stand in ``signoff/pending`` (cpu_adc, cpu_short). The CI
       run of commit a3f8f81 took 68 minutes, that of commit 2f4a785 33.
   * - C1
     - Calibration controls move about 1 ns after rising CLK, which is also
       where stage 2 ends its sampling, so its level or forced decision can
       belong to the next conversion.
     - high
     - Every stage latches the controls while p1 is high and holds them
       through p2 (caldac and subadc). Controls launch on rising CLK; raw
       bits of odd stages are read at rising CLK, of even stages and the
       flash at falling CLK. The adc bench drives the controls 1 ns after
       rising CLK.
     - adc bench: stage-2 calibration records carry the forced decision
       asked for. Replaying the RTL's controls and raw bits through the
       deck waits for the RTL (pending).
   * - C2
     - The restart rule (Be changes sign and then exceeds four times its
       spread) can never fire, since a sign change is always smaller than
       that band.
     - medium
     - Not built yet. The engine must restart when Be ends any cycle,
       the first included, above a fixed positive dead band set from its
       calculated noise, at most twice; a logic bench case must force a
       restart.
     - Pending with the engine RTL and its bench.

Review of the first landing
---------------------------

The landed converter was then read and measured as at a design review, and a
review of the plan for the drawn core found five more cases (P1 to P5). The
table below keeps the cases with their fixes and covering runs; L11, L12, L14,
P2 and P4 concern the calibration engine and the model, which are not built
yet, and stand in ``signoff/pending``. P1 merged with L13 and L14.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run, and status
   * - L1
     - The stage-1 boost circuit put 2.37 V on xmz and 2.00 V on xmc at
       ff_n40C_1v89: its bottom plate floated 0.52 V under ground while the
       charge moved to the switch gates. No bottom-plate estimate.
     - high
     - Two-step turn-on: xmd holds the plate at ground for about 0.6 ns,
       then xmj and xmq tie it to the input; 10 fF on ctl.
     - ``stress`` bench, a row of the project's configuration at 1.98 V,
       every corner: met at all four in the CI runs of commits a3f8f81 and 2f4a785 (1.891,
       1.807, 1.806 and 1.976 V), after the forcing latches of the sub-ADC
       were loaded and their stack nodes tied (design notes).
   * - L2
     - The comparator was a triode split-tail latch with a 1.7 % wider
       threshold pair, not an untrimmed StrongARM; 77.9 mV 3 sigma offset.
     - high
     - StrongARM with a clocked current-source tail under each pair
       (input and threshold pair on the ladder, native devices in
       saturation), both node pairs precharged, no trim.
     - ``make sacomp`` (``doc/sacomp.txt``, run on commit 341c296): offset 19.1 mV 3 sigma over 16 seeds, threshold error 2.0 to 2.5 mV, decision at 1 mV in 0.63 to 1.02 ns at the corners and up to 1.10 ns over the seeds, forced decisions held against +/-0.65 V; all met (15.4 mV on commit 3d86502, before the forcing-logic stress fix).
   * - L3
     - The next stage's sub-ADC was missing from the residue, loop and
       startup loads.
     - medium
     - The next stage's sub-ADC is on every load of those benches.
     - residue, loop and startup at every corner in CI.
   * - L4
     - Clock, strobe, reference and bias nets carried no wire estimates;
       drivers sized for other loads.
     - medium
     - Per-net estimates in clkgen and adc_top; drivers resized to the
       measured load.
     - Edges at ss_n40C_1v71 in the clock generator's section of the
       README: at ss_n40C_1v71 edges 101 to 164 ps, non-overlap 1.18 ns and leads 0.54 and 0.56 ns on a clock deck with the converter's load lumped; met.
   * - L5
     - Size comments contradicted the switch on-resistance table; xdp and
       xdn had a narrower device's junction areas.
     - low
     - Comments mended from ``doc/switch_ron.txt``; junction areas of the
       w=16 devices.
     - Reading of mdac1_core and mdacb_core.
   * - L6
     - The bias cell's nmos mirrors were simple mirrors; one branch carried
       17.7 uA instead of 20 at ss_n40C_1v71.
     - medium
     - Low-voltage cascoded mirrors; the pmos cascode gate from a cascode
       copy over a triode device.
     - loop bench prints each branch current's error at every corner:
       against its set's count of input-diode units, largest error 1.6 to
       4.0 % at the four corners in the CI runs of commits a3f8f81 and 2f4a785 (4.8 % at
       the crossing ff_085C_1v71).
   * - L7
     - Start-up was shown for stage 1 into an ideal capacitor; the adc
       bench starts every OTA from .ic.
     - medium
     - startup bench loaded by the stage-2 core and its sub-ADC;
       whole-converter power-up bench without .ic.
     - startup in CI; ``make powerup`` at ss_n40C_1v71 and ff_n40C_1v89
       (``doc/powerup.txt``): the whole converter from the ramp without .ic
       settles every stage's common mode within 0.67 us and the code within
       0.1 us at ss_n40C_1v71; at ff_n40C_1v89 the back end settles 26 to
       33 mV over VCM, outside the record's 20 mV band, which stands in
       ``signoff/pending``.
   * - L8
     - The weakest corner's loss: 10-bit rounding of a record with 32
       levels, a Be1 of the wrong sign from single records, and the deck's
       numerical floor.
     - medium
     - Input phase offset of pi/128 (64 distinct levels); unrounded SNDR and
       SFDR printed; converged reference run; calibration records against
       inputs beyond full scale.
     - ``make adc-reference`` (``doc/adc_reference.txt``, ss_n40C_1v71): the
       CI deck lies 0.047 LSB rms (0.13 LSB at most) from the converged deck
       sample by sample, and its records put 0.002 of uncertainty on Be;
       SNDR 60.23 against 60.34 dB. Be1 lies within that of the residue fit;
       Be2 lies 0.005 from the stage-2 fit, a step of the back end's
       quantisation of single records, which stands in ``signoff/pending``.
       Phase offset, 64 levels and unrounded figures in every CI run.
   * - L9
     - The spectrum accepted a wrong signal bin and a non-coherent tone.
     - medium
     - Both refused: the largest bin must be the signal bin, and a fit that
       may scale the sine by time must not remove half of the residual.
     - ``tests/test_spectrum.py``: wrong bin, 31.001 cycles in 64 at three
       phases, coherent records at three phases.
   * - L10
     - The fast corner's run time sat in Newton failures after each clock
       edge; no solver option helped.
     - medium
     - The adc bench runs its work as decks side by side from one settle
       snapshot; clock drivers sized to the load.
     - CI time in the README: 33 minutes for the whole CI run of commit
       2f4a785 (68 for commit a3f8f81), the adc bench 20 to 34 minutes a
       corner, its decks only on cores that no other simulator holds; the
       run-time budgets stand open in ``signoff/pending``.
   * - L13
     - The stage-1 and stage-2 amplifiers were too strong for the
       calibration (b of -0.0001 to -0.0008).
     - high
     - ota_weak: loop gain 30 to 39 dB, nmos cascode gate from a replica on
       VREFN.
     - residue prints g and b of stage 1 at every corner, ``make
       residue2`` stage 2's over its full swing: stage 1 g 1.935 to 1.976 and b -0.0099 to -0.0176 at the four corners (extracted, CI run of commit 2f4a785); stage 2 b2 -0.0057 to -0.0187 (``doc/residue2.txt``) with its bias set at 24 uA a finger; uncalibrated and calibrated SNDR side by side in the README.
   * - L15
     - A forced decision was beaten by an input beyond full scale (the
       forcing moved the threshold pins).
     - high
     - The sub-ADC forces after the comparators; the adc bench takes every
       calibration record against 0.65 V of the opposite sign on the pins.
     - adc at every corner in CI: a record whose forced decision did not
       take fails the solve. Every calibration record held at the four corners in the CI runs of commits a3f8f81 and 2f4a785.
   * - P3
     - A fault planted in the stage-1 schematic does nothing once the
       residue bench simulates the extracted core.
     - high
     - thin_oxide_feedback_switch patches the layout script too and
       rebuilds the layout; the layout fault builds only the GDS.
     - Both faults in CI, now both in the stage-1 core's configuration:
       both caught in the CI runs of commits a3f8f81 and 2f4a785 (residue_err and LVS).
   * - P5
     - A deck holding the whole sine record takes 46 to 52 minutes at
       ff_n40C_1v89.
     - medium
     - The sine record in two decks, the calibration in two more, all from
       one snapshot; configurations side by side.
     - CI time in the README: 33 minutes for the whole CI run of commit
       2f4a785 (68 for commit a3f8f81), the adc bench 20 to 34 minutes a
       corner, its decks only on cores that no other simulator holds; the
       run-time budgets stand open in ``signoff/pending``.
   * - D1
     - The README gave noiseless SNDR, steady-conversion stress and
       rising-staircase residue figures without those conditions.
     - low
     - Sections 2, 4 and 5 now state each condition.
     - No new run; the clock restart stands open in ``signoff/pending``.
