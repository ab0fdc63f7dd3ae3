#------------------------------------------------------------------------------
# test_gbfit.py    Known answers of the residue fit
#------------------------------------------------------------------------------

import unittest

import numpy as np

from model import gbfit

G         = 1.961
B         = -0.031
VOS       = 0.002
STEP      = 0.251
INPUT_LSB = 0.977e-3


def residue_points(b=B, points=120):
    """Vid, exact Vod of Vod = (Vid - D step - Vos)(G + B (Vod/0.5)^2) and D, in volts."""
    vid = np.linspace(-0.5, 0.5, points)
    decision = np.where(vid > 0.125, 1, np.where(vid < -0.125, -1, 0))
    drive = vid - decision * STEP - VOS
    vod = drive * G
    for _ in range(20):
        error = vod - drive * (G + b * (vod / 0.5) ** 2)
        vod = vod - error / (1.0 - 2.0 * drive * b * vod / 0.5 ** 2)
    return vid, vod, decision


class KnownAnswers(unittest.TestCase):

    def test_exact_residues_give_parameters(self):
        fit = gbfit.fit_residue(*residue_points())
        self.assertAlmostEqual(fit["g"], G, delta=1e-6)
        self.assertAlmostEqual(fit["b"], B, delta=1e-6)
        self.assertAlmostEqual(fit["vos"], VOS, delta=1e-8)
        self.assertAlmostEqual(fit["step"], STEP, delta=1e-8)
        self.assertLess(fit["err_lsb"], 0.01)

    def test_half_lsb_bump_reads_half_lsb(self):
        vid, vod, decision = residue_points()
        vod[60] += 0.5 * INPUT_LSB * G
        self.assertAlmostEqual(gbfit.fit_residue(vid, vod, decision)["err_lsb"], 0.5, delta=0.05)

    def test_sign_of_b_kept(self):
        for b in (B, -B):
            with self.subTest(b=b):
                self.assertAlmostEqual(gbfit.fit_residue(*residue_points(b))["b"], b, delta=1e-6)


class BadPoints(unittest.TestCase):

    def test_too_few_points_fail(self):
        vid, vod, decision = residue_points()
        upper = np.flatnonzero(decision == 1)
        kept = np.setdiff1d(np.arange(vid.size), upper[7:])
        with self.assertRaises(gbfit.FitError):
            gbfit.fit_residue(vid[kept], vod[kept], decision[kept])

    def test_mismatched_or_bad_input_fails(self):
        vid, vod, decision = residue_points()
        broken = vod.copy()
        broken[3] = np.inf
        for name, arguments in (("length", (vid, vod[:-1], decision)),
                                ("not finite", (vid, broken, decision)),
                                ("decision", (vid, vod, 2 * decision))):
            with self.subTest(name=name), self.assertRaises(gbfit.FitError):
                gbfit.fit_residue(*arguments)


if __name__ == "__main__":
    unittest.main()
