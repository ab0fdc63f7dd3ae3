#------------------------------------------------------------------------------
# adc_post.py    Calibration solve and spectrum of the adc bench
#------------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from benches import adc_sequence as plan
from benches.wave import Waves, run_folder, supply
from model.engine import Record, convert, solve
from model.pipeline import decisions_from_bits, ideal_calibration, read_bits
from model.spectrum import analyse

BITS = [f"v(dh{k})" for k in range(1, 12)] + [f"v(dl{k})" for k in range(1, 12)] + ["v(f2)", "v(f1)", "v(f0)"]


def conversion_bits(waves, vdd, stage, cycle):
    """Decisions of stages 1..11 (0 ahead of the stage) and flash count of one conversion."""
    times = plan.read_times(stage, cycle)
    decisions = [0] * plan.STAGES
    for later in range(stage, plan.STAGES + 1):
        high = read_bits(waves.at(f"v(dh{later})", times[later]), vdd)[0]
        low = read_bits(waves.at(f"v(dl{later})", times[later]), vdd)[0]
        decisions[later - 1] = int(decisions_from_bits(high, low))
    flash_time = times[plan.STAGES + 1]
    flash = sum(int(read_bits(waves.at(name, flash_time), vdd)[0]) for name in ("v(f2)", "v(f1)", "v(f0)"))
    return decisions, flash


def main():
    waves = Waves(run_folder() / "adc_bits.txt", BITS)
    vdd = supply()

    # calibration records, as each stage under calibration took them
    records = []
    for cycle, conversion in sorted(plan.calibration_cycles().items()):
        decisions, flash = conversion_bits(waves, vdd, conversion.stage, cycle)
        records.append(Record(conversion.stage, conversion.kind, conversion.index, tuple(decisions), flash))
    calibration = solve(records)

    # sine record
    cycles = range(plan.FIRST_SAMPLE, plan.FIRST_SAMPLE + plan.SAMPLES)
    conversions = [conversion_bits(waves, vdd, 1, cycle) for cycle in cycles]
    decisions = np.array([bits for bits, _ in conversions])
    flash = np.array([count for _, count in conversions])

    corrected = analyse(convert(decisions, flash, calibration), plan.SIGNAL_BIN, plan.SAMPLES)
    raw = analyse(convert(decisions, flash, ideal_calibration(2.0)), plan.SIGNAL_BIN, plan.SAMPLES)

    print(f"sndr_db = {corrected['sndr_db']:.3f}")
    print(f"sfdr_db = {corrected['sfdr_db']:.3f}")
    print(f"hd3_dbc = {corrected['hd3_dbc']:.3f}")
    print(f"sndr_uncal_db = {raw['sndr_db']:.3f}")
    print(f"ge1 = {calibration.ge1:.6f}")
    print(f"be1 = {calibration.be1:.6f}")
    print(f"ge2 = {calibration.ge2:.6f}")
    print(f"be2 = {calibration.be2:.6f}")
    print(f"gb = {calibration.gb:.6f}")


if __name__ == "__main__":
    main()
