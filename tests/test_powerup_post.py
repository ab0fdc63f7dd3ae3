#------------------------------------------------------------------------------
# test_powerup_post.py    Known answers of the whole-converter power-up
#------------------------------------------------------------------------------

import os
import re
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

from benches import adc_sequence as plan, powerup_post

ROOT = Path(__file__).resolve().parents[1]
VDD  = 1.8
STEP = 1e-9
STOP = 4e-6
TAU  = 100e-9


def write_run(folder, slow_stage=7, code_start=2.0e-6, garble=False, mid_bits=False, late_bit=False):
    """A power-up where stage slow_stage settles last (by 3 tau) and bits move until code_start."""
    time = np.arange(0, int(round(STOP / STEP)) + 1) * STEP
    after = np.clip(time - powerup_post.RAMP_END, 0, None)
    columns = {"isupply_ma": 3.0 * (1 - np.exp(-after / TAU))}
    for stage in range(1, plan.STAGES + 1):
        tau = 3 * TAU if stage == slow_stage else TAU
        columns[f"cm{stage}"] = 0.9 + 0.4 * np.exp(-after / tau)

    # every decision +1 from code_start on, 0 before it
    for k in range(1, 12):
        columns[f"v(dh{k})"] = np.where(time >= code_start, VDD, 0.0)
        columns[f"v(dl{k})"] = np.full(time.size, VDD)
    for bit in (2, 1, 0):
        columns[f"v(f{bit})"] = np.full(time.size, VDD)

    # every bit between logic levels until code_start, or a flash bit stuck there at the end
    if mid_bits:
        for name in columns:
            if name.startswith("v("):
                columns[name] = np.where(time >= code_start, columns[name], 0.5 * VDD)
    if late_bit:
        columns["v(f1)"][time > STOP - 10 * plan.PERIOD] = 0.5 * VDD
    if garble:
        columns["cm3"][time > STOP - 10 * plan.PERIOD] = 1.5
    names = list(columns)
    rows = [" time " + " ".join(names)]
    table = np.column_stack([time] + [columns[name] for name in names])
    rows += [" ".join(f"{value:.9e}" for value in row) for row in table]
    (Path(folder) / "powerup_wave.txt").write_text("\n".join(rows) + "\n")


def run(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD=str(VDD))
    done = subprocess.run([sys.executable, str(ROOT / "benches/powerup_post.py")], capture_output=True,
                          text=True, env=environment, cwd=ROOT)
    return done.returncode, {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", done.stdout)}


class Powerup(unittest.TestCase):

    def test_slowest_stage_and_code_settle(self):
        with tempfile.TemporaryDirectory() as folder:
            write_run(folder)
            code, figures = run(folder)
        self.assertEqual(code, 0)
        # 0.4 V into 20 mV takes ln(20) tau; the slow stage has three tau
        self.assertAlmostEqual(figures["cm_settle_us"], 3 * TAU * np.log(20) * 1e6, delta=0.06)
        self.assertEqual(figures["cm_last_stage"], 7)
        self.assertEqual(figures["code_final"], 1023)
        # the first conversion whose stage-1 bits are read after code_start is sampled a period earlier
        self.assertAlmostEqual(figures["code_settle_us"], 0.95, delta=0.01)

    def test_bits_between_levels_count_as_unsettled(self):
        with tempfile.TemporaryDirectory() as folder:
            write_run(folder, code_start=1.5e-6, mid_bits=True)
            code, figures = run(folder)
        self.assertEqual(code, 0)
        self.assertEqual(figures["code_final"], 1023)
        self.assertAlmostEqual(figures["code_settle_us"], 0.45, delta=0.01)

    def test_unsettled_run_fails(self):
        # a common mode still moving, or a flash bit between logic levels, at the end
        for case, missing in (({"garble": True}, "cm_settle_us"), ({"late_bit": True}, "code_final")):
            with self.subTest(case=case), tempfile.TemporaryDirectory() as folder:
                write_run(folder, **case)
                code, figures = run(folder)
                self.assertNotEqual(code, 0)
                self.assertNotIn(missing, figures)


if __name__ == "__main__":
    unittest.main()
