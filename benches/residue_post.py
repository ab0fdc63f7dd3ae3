#------------------------------------------------------------------------------
# residue_post.py    G/B fit of the stage-1 residue bench
#------------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from benches.wave import Waves, run_folder, supply
from model.gbfit import fit_residue
from model.pipeline import decisions_from_bits, read_bits

PERIOD = 50e-9
FIRST  = 0.5e-6     # tfirst of residue.sp: level 0 is sampled in this cycle
LEVELS = 64


def main():
    waves = Waves(run_folder() / "residue_wave.txt", ["v(vipsrc)", "v(vinsrc)", "v(o1p)", "v(o1n)", "v(dh1)", "v(dl1)"])
    cycles = FIRST + PERIOD * np.arange(LEVELS)

    # level of the bench source (ahead of its 25 ohm) while sampled, then residue
    # and decision as stage 2 and the logic take them
    vid = waves.at("v(vipsrc)", cycles + PERIOD / 2) - waves.at("v(vinsrc)", cycles + PERIOD / 2)
    vod = waves.at("v(o1p)", cycles + PERIOD) - waves.at("v(o1n)", cycles + PERIOD)
    vdd = supply()
    decision = decisions_from_bits(read_bits(waves.at("v(dh1)", cycles + PERIOD), vdd),
                                   read_bits(waves.at("v(dl1)", cycles + PERIOD), vdd))

    fit = fit_residue(vid, vod, decision)
    print(f"err_lsb = {fit['err_lsb']:.5f}")
    print(f"g = {fit['g']:.6f}")
    print(f"b = {fit['b']:.6f}")
    print(f"vos_mv = {fit['vos'] * 1e3:.4f}")
    print(f"step_mv = {fit['step'] * 1e3:.4f}")
    print(f"vod_peak_mv = {np.abs(vod).max() * 1e3:.2f}")
    print(f"levels = {LEVELS}")


if __name__ == "__main__":
    main()
