#------------------------------------------------------------------------------
# pipeline.py    Reconstruction and output coding of the pipeline
#------------------------------------------------------------------------------

from dataclasses import dataclass

import numpy as np

STAGES      = 11
BITS        = 10
CODES       = 2 ** BITS
LSB         = 2.0 / CODES
FLASH_STEP  = 0.5
DASC_STEP   = 0.5


#------------------------------------------------------------------------------
# Stage constants
#------------------------------------------------------------------------------

@dataclass(frozen=True)
class Calibration:
    """Effective gains Ge and cubic terms Be of stages 1, 2 and the back end."""

    ge1: float
    be1: float
    ge2: float
    be2: float
    gb:  float

    def gains(self):
        """Ge of stages 1 to 11 as an array."""
        return np.array([self.ge1, self.ge2] + [self.gb] * (STAGES - 2))

    def cubics(self):
        """Be of stages 1 to 11 as an array."""
        return np.array([self.be1, self.be2] + [0.0] * (STAGES - 2))


def ideal_calibration(gain=2.0):
    """Calibration of a linear pipeline with one gain everywhere."""
    return Calibration(ge1=gain, be1=0.0, ge2=gain, be2=0.0, gb=gain)


#------------------------------------------------------------------------------
# Reconstruction
#------------------------------------------------------------------------------

def flash_value(flash):
    """Value that the flash count F stands for."""
    return (np.asarray(flash, dtype=float) - 1.5) * FLASH_STEP


def stage_input(decision, residue, ge, be):
    """Stage input rebuilt from its decision and digitised residue."""
    return DASC_STEP * decision + residue / (ge + be * residue ** 2)


def back_end_value(decisions, flash, stage, calibration):
    """Value of the back end seen from a stage: its digitised residue."""
    decisions, flash = _check_conversions(decisions, flash)
    if not 1 <= stage <= STAGES:
        raise ValueError(f"stage {stage} outside 1..{STAGES}")

    gains = calibration.gains()
    cubics = calibration.cubics()
    x = flash_value(flash)
    for k in range(STAGES, stage, -1):
        x = stage_input(decisions[:, k - 1], x, gains[k - 1], cubics[k - 1])
    return x


def reconstruct(decisions, flash, calibration):
    """Converter input rebuilt from the decisions D[0..10] and flash count F."""
    decisions, flash = _check_conversions(decisions, flash)
    residue = back_end_value(decisions, flash, 1, calibration)
    return stage_input(decisions[:, 0], residue, calibration.ge1, calibration.be1)


def decisions_from_bits(high, low):
    """Stage decisions D = dh + dl - 1 from the raw comparator bits."""
    high = np.asarray(high)
    low = np.asarray(low)
    if not (np.isin(high, (0, 1)).all() and np.isin(low, (0, 1)).all()):
        raise ValueError("comparator bits must be 0 or 1")
    return high.astype(int) + low.astype(int) - 1


def _check_conversions(decisions, flash):
    """Decisions as (n, 11) and flash counts as (n,) integer arrays, checked."""
    decisions = np.atleast_2d(np.asarray(decisions))
    flash = np.atleast_1d(np.asarray(flash))
    if decisions.ndim != 2 or decisions.shape[1] != STAGES:
        raise ValueError(f"decisions must have shape (n, {STAGES})")
    if flash.shape != (decisions.shape[0],):
        raise ValueError("one flash count per conversion needed")
    if not ((decisions == -1) | (decisions == 0) | (decisions == 1)).all():
        raise ValueError("decisions must be -1, 0 or +1")
    if not ((flash >= 0) & (flash <= 3) & (flash == np.round(flash))).all():
        raise ValueError("flash count must be 0..3")
    return decisions.astype(int), flash.astype(int)


#------------------------------------------------------------------------------
# Output code
#------------------------------------------------------------------------------

def output_code(x):
    """10-bit offset-binary DOUT of a normalised value."""
    code = np.round((np.asarray(x, dtype=float) + 1.0) * (CODES / 2) - 0.5)
    return np.clip(code, 0, CODES - 1).astype(int)


def code_value(code):
    """Normalised mid-code value of DOUT."""
    return (np.asarray(code, dtype=float) + 0.5) / (CODES / 2) - 1.0


#------------------------------------------------------------------------------
# Logic levels
#------------------------------------------------------------------------------

def read_bits(voltages, vdd):
    """Bits from sampled logic voltages, refusing levels between rails."""
    voltages = np.asarray(voltages, dtype=float)
    if not vdd > 0:
        raise ValueError("supply must be positive")
    if not np.isfinite(voltages).all():
        raise ValueError("logic voltage is not finite")

    undecided = (voltages > 0.2 * vdd) & (voltages < 0.8 * vdd)
    if undecided.any():
        level = voltages[undecided].flat[0]
        raise ValueError(f"logic level {level:.3f} V is neither 0 nor 1 at VDD {vdd} V")
    return (voltages > vdd / 2).astype(int)
