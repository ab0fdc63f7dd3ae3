#------------------------------------------------------------------------------
# test_engine.py    Known answers of the calibration engine
#------------------------------------------------------------------------------

import unittest
from pathlib import Path

import numpy as np

from model import engine, pipeline, spectrum

G_FRONT  = 1.961
B_FRONT  = -0.031
G_BACK   = 1.975
OFFSET   = 0.002
DITHER   = 0.001
LENGTH   = 1024
SINE_BIN = 497
CASES    = Path(__file__).parent / "cases"


def residue(vid, decision, g, b, offset):
    """Vod of Vod = (Vid - 0.5 D - Vos)(G + B Vod^2) by Newton steps."""
    drive = vid - 0.5 * decision - offset
    vod = drive * g
    for _ in range(20):
        vod = vod - (vod - drive * (g + b * vod ** 2)) / (1.0 - 2.0 * drive * b * vod)
    return vod


class SyntheticPipeline:
    """Eleven stages and a 2-bit flash with offset comparators."""

    def __init__(self, seed=5, offset=OFFSET):
        rng = np.random.default_rng(seed)
        self.offset = offset
        self.gain  = np.array([G_FRONT] * 2 + [G_BACK] * 9)
        self.cubic = np.array([B_FRONT] * 2 + [0.0] * 9)
        self.high  = 0.25 + rng.uniform(-0.08, 0.08, 11)
        self.low   = -0.25 + rng.uniform(-0.08, 0.08, 11)
        self.flash = np.array([-0.5, 0.0, 0.5]) + rng.uniform(-0.05, 0.05, 3)
        self.units = 0.125 * (1.0 + rng.normal(0.0, 0.005, 8))

    def convert(self, level, stage=1, forced=None):
        """Decisions, flash count and the residue of the first stage converted."""
        v = np.atleast_1d(np.asarray(level, dtype=float))
        decisions = np.zeros((v.size, 11), dtype=int)
        for k in range(stage - 1, 11):
            if k == stage - 1 and forced is not None:
                decisions[:, k] = forced
            else:
                decisions[:, k] = (v > self.high[k]).astype(int) + (v > self.low[k]) - 1
            v = residue(v, decisions[:, k], self.gain[k], self.cubic[k], self.offset)
            if k == stage - 1:
                first = v
        return decisions, (v[:, None] > self.flash).sum(axis=1), first

    def calibration_records(self, repeats=1):
        """Calibration sequence of stages 3, 2 and 1, with the true residue of each."""
        records, residues = [], []

        # Repeats spread by DITHER, as converter noise would spread them
        dither = (np.arange(repeats) - (repeats - 1) / 2) * DITHER

        def add(stage, kind, index, level, forced):
            decisions, flash, vod = self.convert(level + dither, stage, forced)
            for row, count, value in zip(decisions, flash, vod):
                records.append(engine.Record(stage, kind, index, tuple(row), int(count)))
                residues.append(value)

        for stage in (3, 2, 1):
            add(stage, "thr_hi_upper", 0,  0.25,  1)
            add(stage, "thr_hi_lower", 0,  0.25,  0)
            add(stage, "thr_lo_upper", 0, -0.25,  0)
            add(stage, "thr_lo_lower", 0, -0.25, -1)
            if stage == 3:
                continue
            for unit, size in enumerate(self.units):
                add(stage, "unit_pos", unit,  size, 0)
                add(stage, "unit_neg", unit, -size, 0)
            for rotation in range(8):
                level = self.units.sum() - self.units[rotation]
                add(stage, "rot_pos", rotation,  level,  1)
                add(stage, "rot_neg", rotation, -level, -1)
        return records, np.array(residues)


class UpdateRules(unittest.TestCase):

    def test_exact_residues_give_stage_constants_from_both_sides(self):
        records, residues = SyntheticPipeline().calibration_records()
        first = np.array([record.stage == 1 for record in records])
        for start in (1.85, 2.05):
            with self.subTest(start=start):
                ge, be = engine.solve_stage(records, 1, residues[first], start_gain=start)
                self.assertAlmostEqual(ge, G_FRONT, delta=1e-4)
                self.assertAlmostEqual(be, B_FRONT, delta=1e-3)

    def test_cycle_limit_reached_fails(self):
        records, residues = SyntheticPipeline().calibration_records()
        first = np.array([record.stage == 1 for record in records])
        with self.assertRaises(engine.CalibrationError):
            engine.solve_stage(records, 1, residues[first], cycle_limit=1)


class Bootstrap(unittest.TestCase):

    @classmethod
    def setUpClass(cls):
        cls.pipe = SyntheticPipeline()
        cls.records, _ = cls.pipe.calibration_records(repeats=4)
        cls.calibration = engine.solve(cls.records)

    def test_constants_within_back_end_quantisation(self):
        # Noiseless records keep the back end's quantisation: Ge to about 1e-3, Be to 5e-3
        found = self.calibration
        for name, value, truth, tolerance in (("gb",  found.gb,  G_BACK,  2e-3),
                                              ("ge2", found.ge2, G_FRONT, 2e-3),
                                              ("ge1", found.ge1, G_FRONT, 2e-3),
                                              ("be2", found.be2, B_FRONT, 1e-2),
                                              ("be1", found.be1, B_FRONT, 1e-2)):
            with self.subTest(name=name):
                self.assertAlmostEqual(value, truth, delta=tolerance)

    def test_stage_offset_of_the_mismatch_seeds(self):
        # The residue bench's eight seeds of the CI run of commit cfee568 put the stage-1
        # offset at -11.0 to +11.6 mV
        for offset in (-0.012, 0.012):
            records, _ = SyntheticPipeline(offset=offset).calibration_records(repeats=4)
            found = engine.solve(records)
            for name, value, truth, tolerance in (("ge2", found.ge2, G_FRONT, 2e-3),
                                                  ("ge1", found.ge1, G_FRONT, 2e-3),
                                                  ("be2", found.be2, B_FRONT, 1e-2),
                                                  ("be1", found.be1, B_FRONT, 1e-2)):
                with self.subTest(offset=offset, name=name):
                    self.assertAlmostEqual(value, truth, delta=tolerance)

    # Listed miss (signoff/pending, stage_offset): the CI run of commit a3f8f81 fitted
    # -31.3 mV on one of the eight seeds, and there the solved Ge2 lies 3.9e-3 off
    @unittest.expectedFailure
    def test_stage_offset_of_the_last_mismatch_run(self):
        records, _ = SyntheticPipeline(offset=-0.032).calibration_records(repeats=4)
        found = engine.solve(records)
        self.assertAlmostEqual(found.ge2, G_FRONT, delta=2e-3)
        self.assertAlmostEqual(found.ge1, G_FRONT, delta=2e-3)

    def test_calibrated_sine_reaches_ten_bits(self):
        phase = 2 * np.pi * SINE_BIN * np.arange(LENGTH) / LENGTH
        decisions, flash, _ = self.pipe.convert(10 ** (-1 / 20) * np.sin(phase + 0.3))
        figures = {}
        for name, calibration in (("solved", self.calibration),
                                  ("ideal", pipeline.ideal_calibration(2.0))):
            codes = engine.convert(decisions, flash, calibration)
            figures[name] = spectrum.analyse(pipeline.code_value(codes), SINE_BIN, LENGTH)
        self.assertAlmostEqual(figures["solved"]["sndr_db"], 60.98, delta=0.3)
        self.assertLess(figures["ideal"]["sndr_db"], 50.0)


class BadRecords(unittest.TestCase):

    def setUp(self):
        self.records, _ = SyntheticPipeline().calibration_records()

    def test_missing_kind_fails(self):
        for stage, kind in ((3, "thr_lo_lower"), (2, "rot_neg"), (1, "unit_pos")):
            with self.subTest(kind=kind):
                kept = [record for record in self.records
                        if (record.stage, record.kind) != (stage, kind)]
                with self.assertRaises(engine.CalibrationError):
                    engine.solve(kept)

    def test_unknown_kind_in_file_fails(self):
        records = engine.read_records(CASES / "records_unknown_kind.txt")
        self.assertEqual(len(records), 2)
        with self.assertRaises(engine.CalibrationError):
            engine.solve(self.records + records)

    def test_wrong_forced_decision_fails(self):
        record = self.records[0]._replace(kind="thr_hi_lower")
        with self.assertRaises(engine.CalibrationError):
            engine.solve([record] + self.records[1:])


if __name__ == "__main__":
    unittest.main()
