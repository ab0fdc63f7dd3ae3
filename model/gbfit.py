#------------------------------------------------------------------------------
# gbfit.py    Fit of G, B, offset and DASC step to residues
#------------------------------------------------------------------------------

import numpy as np

VREF            = 0.5
INPUT_LSB       = 1.0 / 1024
MINIMUM_POINTS  = 8
ITERATION_LIMIT = 100
NEWTON_STEPS    = 60
TOLERANCE       = 1e-12


class FitError(ValueError):
    """Residue data that cannot be fitted."""


#------------------------------------------------------------------------------
# Stage model in volts
#------------------------------------------------------------------------------

def residue(vid, decision, g, b, vos, step):
    """Vod solving Vod = (Vid - D step - Vos)(G + B (Vod/Vref)^2)."""
    drive = np.asarray(vid, dtype=float) - np.asarray(decision) * step - vos
    vod = drive * g
    for _ in range(NEWTON_STEPS):
        error = vod - drive * (g + b * (vod / VREF) ** 2)
        slope = 1.0 - 2.0 * drive * b * vod / VREF ** 2
        vod = vod - error / slope
        if np.all(np.abs(error) < 1e-14):
            break
    if not np.isfinite(vod).all():
        raise FitError("stage model has no residue for these parameters")
    return vod


def _jacobian(vid, decision, vod, g, b, vos, step):
    """Derivatives of the implicit Vod by G, B, Vos and step."""
    drive = vid - decision * step - vos
    gain = g + b * (vod / VREF) ** 2
    slope = 1.0 - 2.0 * drive * b * vod / VREF ** 2
    columns = [drive, drive * (vod / VREF) ** 2, -gain, -decision * gain]
    return np.column_stack(columns) / slope[:, None]


#------------------------------------------------------------------------------
# Fit
#------------------------------------------------------------------------------

def _check_points(vid, vod, decision):
    """Flat float arrays, with lengths, values and counts per decision checked."""
    vid, vod, decision = (np.asarray(values, dtype=float).ravel()
                          for values in (vid, vod, decision))
    if not vid.size == vod.size == decision.size:
        raise FitError("Vid, Vod and D must have the same length")
    if not (np.isfinite(vid).all() and np.isfinite(vod).all()):
        raise FitError("Vid or Vod is not finite")
    if not np.isin(decision, (-1, 0, 1)).all():
        raise FitError("decisions must be -1, 0 or +1")
    for value in (-1, 0, 1):
        count = int(np.sum(decision == value))
        if count < MINIMUM_POINTS:
            raise FitError(f"{count} points with D = {value:+d}, {MINIMUM_POINTS} needed")
    return vid, vod, decision


def _linear_start(vid, vod, decision):
    """Starting G, B = 0, Vos and step from a straight-line fit."""
    columns = np.column_stack([vid, decision, np.ones_like(vid)])
    slope, decision_term, constant = np.linalg.lstsq(columns, vod, rcond=None)[0]
    return np.array([slope, 0.0, -constant / slope, -decision_term / slope])


def fit_residue(vid, vod, decision):
    """G, B, Vos (V), DASC step (V) and worst fit error (input LSB) of a stage."""
    vid, vod, decision = _check_points(vid, vod, decision)

    # Gauss-Newton on the output error
    parameters = _linear_start(vid, vod, decision)
    for _ in range(ITERATION_LIMIT):
        fitted = residue(vid, decision, *parameters)
        jacobian = _jacobian(vid, decision, fitted, *parameters)
        change = np.linalg.lstsq(jacobian, vod - fitted, rcond=None)[0]
        parameters = parameters + change
        if np.all(np.abs(change) <= TOLERANCE * (1.0 + np.abs(parameters))):
            break
    else:
        raise FitError(f"fit not converged in {ITERATION_LIMIT} iterations")

    g, b, vos, step = parameters
    error = np.abs(vod - residue(vid, decision, *parameters))
    return {
        "g":       float(g),
        "b":       float(b),
        "vos":     float(vos),
        "step":    float(step),
        "err_lsb": float(error.max() / g / INPUT_LSB),
    }
