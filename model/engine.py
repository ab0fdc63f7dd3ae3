#------------------------------------------------------------------------------
# engine.py    Foreground solve of Ge and Be from calibration records
#------------------------------------------------------------------------------

from collections import defaultdict
from collections.abc import Mapping
from dataclasses import replace
from typing import NamedTuple

import numpy as np

from model.pipeline import (STAGES, back_end_value, ideal_calibration, output_code,
                            reconstruct, stage_input)

MU_GAIN        = 2.0 ** -5
MU_CUBIC       = 2.0 ** -5
GAIN_UPDATES   = 1024
CUBIC_UPDATES  = 256
UNITS          = 8
START_GAIN     = 1.9
START_CUBIC    = 0.0
CYCLE_LIMIT    = 64
TOLERANCE      = 1e-9

FORCED_DECISION = {
    "thr_hi_upper":  1,
    "thr_hi_lower":  0,
    "thr_lo_upper":  0,
    "thr_lo_lower": -1,
    "unit_pos":      0,
    "unit_neg":      0,
    "rot_pos":       1,
    "rot_neg":      -1,
}


class CalibrationError(ValueError):
    """Calibration records that cannot give Ge and Be."""


class Record(NamedTuple):
    """One recorded conversion of the calibration sequence."""

    stage:     int
    kind:      str
    index:     int
    decisions: tuple
    flash:     int


#------------------------------------------------------------------------------
# Records
#------------------------------------------------------------------------------

def read_records(path):
    """Records from a text file: stage kind index D1..D11 F per line."""
    records = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split("#")[0].split()
            if not fields:
                continue
            if len(fields) != 3 + STAGES + 1:
                raise CalibrationError(f"{path}:{number}: expected {STAGES + 4} fields")
            stage, kind, index, *decisions, flash = fields
            records.append(Record(int(stage), kind, int(index),
                                  tuple(int(d) for d in decisions), int(flash)))
    return records


def _check_records(records):
    """Records as Record tuples, with stage, kind and length checked."""
    checked = []
    for record in records:
        record = Record(**record) if isinstance(record, Mapping) else Record(*record)
        if record.stage not in (1, 2, 3):
            raise CalibrationError(f"stage {record.stage} is not calibrated")
        if record.kind not in FORCED_DECISION:
            raise CalibrationError(f"unknown record kind {record.kind!r}")
        if len(record.decisions) != STAGES:
            raise CalibrationError(f"{record.kind} {record.index}: {STAGES} decisions needed")
        checked.append(record)
    return checked


def _stage_records(records, stage):
    """Checked records of one stage, in order."""
    return [record for record in _check_records(records) if record.stage == stage]


def _conversions(records, stage):
    """Decision and flash arrays of the records of one stage."""
    rows = _stage_records(records, stage)
    decisions = np.array([record.decisions for record in rows], dtype=int).reshape(-1, STAGES)
    flash = np.array([record.flash for record in rows], dtype=int)
    return decisions, flash


class _StageRecords:
    """Records of one stage under calibration, grouped by kind and index."""

    def __init__(self, records, stage):
        rows = _stage_records(records, stage)
        self.stage = stage
        self.forced = np.array([record.decisions[stage - 1] for record in rows], dtype=int)
        self.groups = defaultdict(list)
        for row, record in enumerate(rows):
            if record.decisions[stage - 1] != FORCED_DECISION[record.kind]:
                raise CalibrationError(f"stage {stage} {record.kind} {record.index}: decision "
                                       f"is not {FORCED_DECISION[record.kind]:+d}")
            self.groups[record.kind, record.index].append(row)

    def indices(self, kind):
        """Indices recorded for a kind."""
        return sorted({index for group_kind, index in self.groups if group_kind == kind})

    def pairs(self, upper_kind, lower_kind, index):
        """Rows of upper and lower conversions of one index, matched in order."""
        upper = self.groups.get((upper_kind, index), [])
        lower = self.groups.get((lower_kind, index), [])
        if not upper or len(upper) != len(lower):
            raise CalibrationError(f"stage {self.stage}: {upper_kind} and {lower_kind} "
                                   f"of index {index} do not pair up")
        return list(zip(upper, lower))

    def all_pairs(self, upper_kind, lower_kind):
        """Rows of upper and lower conversions over all indices."""
        indices = sorted(set(self.indices(upper_kind) + self.indices(lower_kind)))
        if not indices:
            raise CalibrationError(f"stage {self.stage}: no {upper_kind} records")
        return [pair for index in indices for pair in self.pairs(upper_kind, lower_kind, index)]


#------------------------------------------------------------------------------
# Update loops
#------------------------------------------------------------------------------

class _Sequence:
    """Row pairs driving the Ge and Be updates of one stage."""

    def __init__(self, data, with_cubic):
        high = data.all_pairs("thr_hi_upper", "thr_hi_lower")
        low = data.all_pairs("thr_lo_upper", "thr_lo_lower")
        self.gain = [high[(j // 2) % len(high)] if j % 2 == 0 else low[(j // 2) % len(low)]
                     for j in range(GAIN_UPDATES)]
        if not with_cubic:
            return

        # Unit steps, averaged over repeats
        if sorted(set(data.indices("unit_pos") + data.indices("unit_neg"))) != list(range(UNITS)):
            raise CalibrationError(f"stage {data.stage}: records of units 0..{UNITS - 1} needed")
        units = [(unit, *pair) for unit in range(UNITS)
                 for pair in data.pairs("unit_pos", "unit_neg", unit)]
        self.unit, self.unit_positive, self.unit_negative = map(np.array, zip(*units))
        self.unit_count = np.bincount(self.unit, minlength=UNITS)

        # Rotations
        rotations = sorted(set(data.indices("rot_pos") + data.indices("rot_neg")))
        if not rotations or not set(rotations) <= set(range(UNITS)):
            raise CalibrationError(f"stage {data.stage}: rotations of units 0..{UNITS - 1} needed")
        self.rotation = [(index, *pair) for index in rotations
                         for pair in data.pairs("rot_pos", "rot_neg", index)]

    def steps(self, vid):
        """Unit steps Vid(+) - Vid(-) of the eight units."""
        differences = vid[self.unit_positive] - vid[self.unit_negative]
        return np.bincount(self.unit, differences, minlength=UNITS) / self.unit_count


def _gain_updates(forced, sequence, residues, ge, be):
    """Ge[j+1] = Ge[j] - mu_g (D1 - D0) over one cycle of threshold pairs."""
    forced = forced.tolist()
    for upper, lower in sequence.gain:
        x = residues(ge)
        d1 = stage_input(forced[upper], float(x[upper]), ge, be)
        d0 = stage_input(forced[lower], float(x[lower]), ge, be)
        ge = ge - MU_GAIN * (d1 - d0)
    return ge


def _cubic_updates(forced, sequence, x, ge, be):
    """Be[j+1] = Be[j] + mu_b (D3 - D2 - BDIST_k) over one cycle of rotations."""
    for j in range(CUBIC_UPDATES):
        rotation, positive, negative = sequence.rotation[j % len(sequence.rotation)]
        vid = stage_input(forced, x, ge, be)
        steps = sequence.steps(vid)
        bdist = steps.sum() - steps[rotation]
        be = be + MU_CUBIC * float(vid[positive] - vid[negative] - bdist)
    return be


def solve_stage(records, stage, residues, start_gain=START_GAIN, start_cubic=START_CUBIC,
                with_cubic=True, cycle_limit=CYCLE_LIMIT, tolerance=TOLERANCE):
    """Ge and Be of one stage from its records and their digitised residues."""
    data = _StageRecords(records, stage)
    sequence = _Sequence(data, with_cubic)
    if not callable(residues):
        fixed = np.asarray(residues, dtype=float)

        def residues(gain):
            return fixed

    if np.shape(residues(start_gain)) != data.forced.shape:
        raise CalibrationError(f"stage {stage}: one residue per record needed")

    ge, be = start_gain, (start_cubic if with_cubic else 0.0)
    for _ in range(cycle_limit):
        previous = (ge, be)
        ge = _gain_updates(data.forced, sequence, residues, ge, be)
        if with_cubic:
            be = _cubic_updates(data.forced, sequence, residues(ge), ge, be)
        if not (np.isfinite(ge) and np.isfinite(be)):
            raise CalibrationError(f"stage {stage}: estimates diverged")
        if max(abs(ge - previous[0]), abs(be - previous[1])) < tolerance:
            return float(ge), float(be)
    raise CalibrationError(f"stage {stage}: not converged in {cycle_limit} cycles "
                           f"(Ge {ge:.6f}, Be {be:.6f})")


#------------------------------------------------------------------------------
# Bootstrapped solve
#------------------------------------------------------------------------------

def solve(records, start_gain=START_GAIN, start_cubic=START_CUBIC,
          cycle_limit=CYCLE_LIMIT, tolerance=TOLERANCE):
    """Gb, then Ge and Be of stage 2, then of stage 1, from calibration records."""
    records = _check_records(records)
    options = dict(start_gain=start_gain, start_cubic=start_cubic,
                   cycle_limit=cycle_limit, tolerance=tolerance)

    # Back end, seen from stage 3 with the Gb being solved
    decisions, flash = _conversions(records, 3)
    gb, _ = solve_stage(records, 3,
                        lambda gain: back_end_value(decisions, flash, 3, ideal_calibration(gain)),
                        with_cubic=False, **options)

    # Stage 2 on the solved back end
    known = ideal_calibration(gb)
    ge2, be2 = solve_stage(records, 2, back_end_value(*_conversions(records, 2), 2, known),
                           **options)

    # Stage 1 on solved stage 2 and back end
    known = replace(known, ge2=ge2, be2=be2)
    ge1, be1 = solve_stage(records, 1, back_end_value(*_conversions(records, 1), 1, known),
                           **options)

    return replace(known, ge1=ge1, be1=be1)


def convert(decisions, flash, calibration):
    """DOUT of recorded conversions with the solved calibration."""
    return output_code(reconstruct(decisions, flash, calibration))
