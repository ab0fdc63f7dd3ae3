#------------------------------------------------------------------------------
# powerup_post.py    Whole-converter settling after the supply ramp
#------------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from benches import adc_sequence as plan
from benches.startup_post import CM_BAND, CURRENT_BAND, FINAL_PERIODS, RAMP_END, VCM, period_means, settle_time
from benches.wave import Waves, WaveError, run_folder, supply
from model.pipeline import ideal_calibration, output_code, read_bits, reconstruct

CODE_BAND = 2          # LSB about the final code
NAMES = (["isupply_ma"] + [f"cm{stage}" for stage in range(1, plan.STAGES + 1)]
         + [f"v(dh{k})" for k in range(1, 12)] + [f"v(dl{k})" for k in range(1, 12)]
         + ["v(f2)", "v(f1)", "v(f0)"])


def amplified_times(stage, stop):
    """End of each amplifying phase of a stage: rising CLK for odd stages, falling for even."""
    offset = 0.0 if stage % 2 else plan.PERIOD / 2
    times = np.arange(plan.PERIOD, stop - plan.PERIOD, plan.PERIOD) + offset
    return times - 1e-9


def codes(waves, vdd, stop):
    """Raw codes (ideal gains of 2) of every conversion that ends inside the run.

    While the supply ramps, the bits sit between the logic levels of the final
    supply; such a conversion has no code and counts as not yet settled.
    """
    cycles, values = [], []
    for cycle in range(1, int(stop / plan.PERIOD)):
        times = plan.read_times(1, cycle)
        if times[plan.STAGES + 1] > stop - plan.PERIOD:
            break
        try:
            decisions = [int(read_bits(waves.at(f"v(dh{k})", times[k]), vdd)[0])
                         + int(read_bits(waves.at(f"v(dl{k})", times[k]), vdd)[0]) - 1
                         for k in range(1, plan.STAGES + 1)]
            flash = sum(int(read_bits(waves.at(f"v(f{bit})", times[plan.STAGES + 1]), vdd)[0])
                        for bit in (2, 1, 0))
            value = float(output_code(reconstruct([decisions], [flash], ideal_calibration(2.0)))[0])
        except ValueError:
            value = np.inf
        cycles.append(cycle)
        values.append(value)
    return np.array(cycles), np.array(values)


def main():
    waves = Waves(run_folder() / "powerup_wave.txt", NAMES)
    vdd, stop = supply(), waves.time[-1]
    settled = {}

    ends, current = period_means(waves, "isupply_ma")
    final = current[-FINAL_PERIODS:].mean()
    settled["supply"] = settle_time(ends, current, final, CURRENT_BAND * final)
    print(f"isupply_final_ma = {final:.4f}")

    for stage in range(1, plan.STAGES + 1):
        times = amplified_times(stage, stop)
        settled[f"cm{stage}"] = settle_time(times, waves.at(f"cm{stage}", times), VCM, CM_BAND)
    worst = max((name for name in settled if name.startswith("cm")), key=settled.get)
    print(f"cm_settle_us = {max(0.0, settled[worst] - RAMP_END) * 1e6:.4f}")
    print(f"cm_last_stage = {int(worst[2:])}")

    # a conversion is valid once every later one lies within CODE_BAND of the last
    cycles, values = codes(waves, vdd, stop)
    if cycles.size < 2 * FINAL_PERIODS:
        raise WaveError("too few conversions end inside the run")
    if not np.isfinite(values[-FINAL_PERIODS:]).all():
        raise WaveError("a bit is between logic levels at the end of the run")
    final_code = int(np.median(values[-FINAL_PERIODS:]))
    settled["code"] = settle_time(cycles * plan.PERIOD, values, final_code, CODE_BAND)
    print(f"code_final = {final_code}")
    print(f"code_settle_us = {max(0.0, settled['code'] - RAMP_END) * 1e6:.4f}")
    print(f"supply_settle_us = {max(0.0, settled['supply'] - RAMP_END) * 1e6:.4f}")


if __name__ == "__main__":
    main()
