#------------------------------------------------------------------------------
# test_pipeline.py    Reconstruction, output code and logic levels
#------------------------------------------------------------------------------

import unittest

import numpy as np

from model import pipeline

RAW_STEP = 0.5 / 2 ** 11


def ideal_conversions(vin):
    """Decisions and flash count of a pipeline with G = 2, B = 0 and exact thresholds."""
    v = np.asarray(vin, dtype=float)
    decisions = np.zeros((v.size, 11), dtype=int)
    for k in range(11):
        decisions[:, k] = (v > 0.25).astype(int) + (v > -0.25) - 1
        v = 2.0 * (v - 0.5 * decisions[:, k])
    return decisions, (v[:, None] > np.array([-0.5, 0.0, 0.5])).sum(axis=1)


class Reconstruction(unittest.TestCase):

    def setUp(self):
        self.vin = np.linspace(-0.999, 0.999, 4001)
        self.decisions, self.flash = ideal_conversions(self.vin)

    def test_ideal_pipeline_returns_input(self):
        x = pipeline.reconstruct(self.decisions, self.flash, pipeline.ideal_calibration(2.0))
        self.assertLessEqual(np.abs(x - self.vin).max(), RAW_STEP)

    def test_back_end_value_is_stage_residue(self):
        calibration = pipeline.ideal_calibration(2.0)
        x = pipeline.back_end_value(self.decisions, self.flash, 1, calibration)
        residue = 2.0 * (self.vin - 0.5 * self.decisions[:, 0])
        self.assertLessEqual(np.abs(x - residue).max(), 2.0 * RAW_STEP)
        x = pipeline.back_end_value(self.decisions, self.flash, 11, calibration)
        np.testing.assert_array_equal(x, (self.flash - 1.5) * 0.5)

    def test_gain_error_shows(self):
        x = pipeline.reconstruct(self.decisions, self.flash, pipeline.ideal_calibration(2.1))
        self.assertGreater(np.abs(x - self.vin).max(), 10 * RAW_STEP)

    def test_bad_decisions_fail(self):
        with self.assertRaises(ValueError):
            pipeline.reconstruct(self.decisions[:, :10], self.flash, pipeline.ideal_calibration())
        with self.assertRaises(ValueError):
            pipeline.reconstruct(2 * self.decisions, self.flash, pipeline.ideal_calibration())


class OutputCode(unittest.TestCase):

    def test_code_ends_and_middle(self):
        codes = pipeline.output_code([-1.5, -1.0, -1e-9, 1e-9, 1.0 - 1e-9, 1.5])
        np.testing.assert_array_equal(codes, [0, 0, 511, 512, 1023, 1023])

    def test_mid_code_value_within_half_lsb(self):
        x = np.linspace(-0.9999, 0.9999, 10001)
        error = pipeline.code_value(pipeline.output_code(x)) - x
        self.assertLessEqual(np.abs(error).max(), pipeline.LSB / 2 + 1e-12)
        self.assertAlmostEqual(float(pipeline.code_value(0)), -1.0 + pipeline.LSB / 2)


class LogicLevels(unittest.TestCase):

    def test_levels_read_as_bits(self):
        bits = pipeline.read_bits([0.0, 0.3, 1.5, 1.8], 1.8)
        np.testing.assert_array_equal(bits, [0, 0, 1, 1])

    def test_mid_rail_refused(self):
        for level in (0.37, 0.9, 1.43):
            with self.subTest(level=level), self.assertRaises(ValueError):
                pipeline.read_bits([0.0, level, 1.8], 1.8)

    def test_decisions_from_raw_bits(self):
        decisions = pipeline.decisions_from_bits([0, 0, 1], [0, 1, 1])
        np.testing.assert_array_equal(decisions, [-1, 0, 1])
        with self.assertRaises(ValueError):
            pipeline.decisions_from_bits([2], [0])


if __name__ == "__main__":
    unittest.main()
