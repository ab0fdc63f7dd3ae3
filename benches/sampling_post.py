#------------------------------------------------------------------------------
# sampling_post.py    Spectrum of the charge held by the stage-1 front end
#------------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from benches.wave import Waves, WaveError, run_folder, supply
from model.spectrum import analyse

PERIOD     = 50e-9
FIRST      = 0.5e-6     # cycles before this are start-up
SAMPLES    = 64
SIGNAL_BIN = 31


def crossings(time, values, level, rising):
    """Times where values cross level in the given direction, interpolated."""
    above = values > level
    edges = np.nonzero(above[1:] & ~above[:-1] if rising else ~above[1:] & above[:-1])[0]
    fraction = (level - values[edges]) / (values[edges + 1] - values[edges])
    return time[edges] + fraction * (time[edges + 1] - time[edges])


def held_samples(waves, vdd):
    """Held charge in the middle of each gap between p1 falling and p2 rising."""
    falls = crossings(waves.time, waves.vectors["v(p1)"], vdd / 2, rising=False)
    rises = crossings(waves.time, waves.vectors["v(p2)"], vdd / 2, rising=True)
    falls = falls[falls > FIRST][:SAMPLES]
    if falls.size < SAMPLES:
        raise WaveError(f"only {falls.size} p1 falling edges after start-up")
    if (np.abs(falls % PERIOD - PERIOD / 2) > 5e-9).any():
        raise WaveError("p1 does not fall near falling CLK: the phases are not the ones expected")
    after = np.searchsorted(rises, falls)
    if (after >= rises.size).any():
        raise WaveError("a p1 falling edge has no p2 rising edge after it")
    gaps = rises[after] - falls
    if (gaps <= 0).any() or (gaps > 5e-9).any():
        raise WaveError("p1 and p2 do not alternate as non-overlapping phases")
    middle = falls + gaps / 2
    grid = waves.time[0] + np.rint((middle - waves.time[0]) / waves.step) * waves.step
    return waves.at("held", grid), gaps


def main():
    waves = Waves(run_folder() / "sampling_wave.txt", ["held", "v(p1)", "v(p2)"])
    held, gaps = held_samples(waves, supply())
    figures = analyse(held, SIGNAL_BIN, SAMPLES)
    print(f"hd3_dbc = {figures['hd3_dbc']:.3f}")
    print(f"sfdr_db = {figures['sfdr_db']:.3f}")
    print(f"sndr_db = {figures['sndr_db']:.3f}")
    print(f"gap_min_ns = {gaps.min() * 1e9:.4f}")


if __name__ == "__main__":
    main()
