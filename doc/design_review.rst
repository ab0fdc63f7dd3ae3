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
     - Engine tests on synthetic stages with a 1 mV stage offset pass
       (``tests/test_engine.py``). The offset and noise sweeps of the model
       are not built yet and stand in ``signoff/pending``.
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
       budgets stand in ``signoff/pending`` (cpu_adc, cpu_short).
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
