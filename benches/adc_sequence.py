#------------------------------------------------------------------------------
# adc_sequence.py    Clock plan and calibration sequence of the adc bench
#------------------------------------------------------------------------------
"""Cycle plan of the adc bench, shared by the deck's control sources and its post script.

Run as a script it writes benches/adc_controls.spice, the generated PWL sources
of the calibration controls.
"""

import sys
from pathlib import Path
from typing import NamedTuple

PERIOD          = 50e-9             # 20 MS/s, rising CLK at n * PERIOD
LAUNCH          = 1.0e-9            # controls follow rising CLK like flip-flop outputs
EDGE            = 0.2e-9
SETTLE_CYCLES   = 10                # bias and CMFB start-up, conversions unused
SINE_START      = 57                # cycle where the input leaves +0.4 V for the sine
FIRST_SAMPLE    = 58
SAMPLES         = 64
SIGNAL_BIN      = 31                # 31/64 x 20 MHz = 9.6875 MHz
STOP            = 6.4e-6
HOLD_DIFF       = 0.4               # V differential while calibrating
AMPLITUDE       = 0.25 * 10 ** (-1 / 20)   # V per side, -1 dBFS of 1.0 Vpp differential
FREQUENCY       = SIGNAL_BIN / SAMPLES / PERIOD
STAGES          = 11

PINS = ("CAL", "CALSTG1", "CALSTG0", "CALLEV1", "CALLEV0", "CALSGN",
        "CALROT2", "CALROT1", "CALROT0", "FRC", "FRCD1", "FRCD0")

STAGE_CODE      = {1: 1, 2: 2, 3: 3}
LEVEL_CODE      = {"unit": 1, "pair": 2, "seven": 3}
FORCED_BITS     = {1: (1, 1), 0: (0, 1), -1: (0, 0)}


class Conversion(NamedTuple):
    """One calibration conversion: stage, record kind, unit or rotation, level, sign, rotation, D."""

    stage:    int
    kind:     str
    index:    int
    level:    str
    positive: bool
    rotation: int
    decision: int


#------------------------------------------------------------------------------
# Calibration sequence
#------------------------------------------------------------------------------

def _thresholds(stage, pair_rotation):
    return [Conversion(stage, "thr_hi_upper", 0, "pair", True,  pair_rotation,  1),
            Conversion(stage, "thr_hi_lower", 0, "pair", True,  pair_rotation,  0),
            Conversion(stage, "thr_lo_upper", 0, "pair", False, pair_rotation,  0),
            Conversion(stage, "thr_lo_lower", 0, "pair", False, pair_rotation, -1)]


def _full(stage):
    steps = []
    for unit in range(8):
        steps += [Conversion(stage, "unit_pos", unit, "unit", True,  unit, 0),
                  Conversion(stage, "unit_neg", unit, "unit", False, unit, 0)]
    rotation = [Conversion(stage, "rot_pos", 0, "seven", True,  0,  1),
                Conversion(stage, "rot_neg", 0, "seven", False, 0, -1)]
    return _thresholds(stage, 0) + steps + rotation


def calibration():
    """Shared gain on stage 3 (units 4 and 5), then stage 2, then stage 1."""
    return _thresholds(3, 4) + _full(2) + _full(1)


def calibration_cycles():
    """{cycle: Conversion} of the calibration sequence."""
    return {SETTLE_CYCLES + number: conversion for number, conversion in enumerate(calibration())}


#------------------------------------------------------------------------------
# When each stage's bits of a conversion are read
#------------------------------------------------------------------------------

def sample_half_cycle(stage, cycle):
    """Half-cycle in which the stage samples a conversion started in this cycle (p1 is even)."""
    return 2 * cycle + (stage - 1) % 2


def read_times(stage, cycle):
    """Times to read DH/DL of stages stage..11 and F for a conversion that stage samples in cycle.

    A stage decides at the end of its sampling half-cycle and holds the bits
    through the next one, so they are read at the end of that next one: odd
    stages at rising CLK, even stages and the flash at falling CLK.
    """
    first = sample_half_cycle(stage, cycle)
    return {later: (first + later - stage + 2) * PERIOD / 2 for later in range(stage, STAGES + 2)}


def input_times(cycle):
    """Times to read the bits of a normal conversion started in this cycle, stage 1 to the flash."""
    return read_times(1, cycle)


#------------------------------------------------------------------------------
# Control sources
#------------------------------------------------------------------------------

def control_bits(conversion):
    """Pin levels of one calibration conversion."""
    if conversion is None:
        return dict.fromkeys(PINS, 0)
    stage, level = STAGE_CODE[conversion.stage], LEVEL_CODE[conversion.level]
    high, low = FORCED_BITS[conversion.decision]
    return {"CAL": 1, "CALSTG1": stage >> 1, "CALSTG0": stage & 1,
            "CALLEV1": level >> 1, "CALLEV0": level & 1, "CALSGN": int(conversion.positive),
            "CALROT2": conversion.rotation >> 2 & 1, "CALROT1": conversion.rotation >> 1 & 1,
            "CALROT0": conversion.rotation & 1,
            "FRC": 1, "FRCD1": high, "FRCD0": low}


def pwl_points(pin):
    """PWL corners of one control pin, moving LAUNCH after rising CLK."""
    cycles = calibration_cycles()
    last = max(cycles) + 2
    points, level = [(0.0, 0)], 0
    for cycle in range(last):
        wanted = control_bits(cycles.get(cycle))[pin]
        if wanted != level:
            start = cycle * PERIOD + LAUNCH
            points += [(start, level), (start + EDGE, wanted)]
            level = wanted
    return points


def write_controls(path):
    lines = ["* adc_controls.spice    Calibration control sources of the adc bench",
             "* Generated by benches/adc_sequence.py from its calibration sequence; do not edit.",
             "* Each pin is driven like a flip-flop output: 100 ohm, 0.2 ns edges, 1 ns after",
             "* rising CLK."]
    for pin in PINS:
        corners = " ".join(f"{time * 1e9:.2f}n {'{vdd}' if level else '0'}" for time, level in pwl_points(pin))
        lines += [f"vc_{pin.lower()} dc_{pin.lower()} 0 pwl({corners})",
                  f"rc_{pin.lower()} dc_{pin.lower()} {pin} 100"]
    Path(path).write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    write_controls(sys.argv[1] if len(sys.argv) > 1 else Path(__file__).with_name("adc_controls.spice"))
