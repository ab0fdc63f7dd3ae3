#------------------------------------------------------------------------------
# spectrum.py    Dynamic figures of a coherent sine record
#------------------------------------------------------------------------------

from math import gcd

import numpy as np

HARMONICS = 9


def _decibels(ratio):
    """Power ratio in dB."""
    with np.errstate(divide="ignore"):
        return float(10.0 * np.log10(ratio))


def _check_record(samples, signal_bin, length):
    """Record as a float array, with length, values and bin checked."""
    if samples is None:
        raise ValueError("no record given")
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 1 or samples.size == 0:
        raise ValueError("record must be a non-empty list of samples")
    if samples.size != length:
        raise ValueError(f"record holds {samples.size} samples, {length} expected")
    if not np.isfinite(samples).all():
        raise ValueError("record holds non-finite samples")
    if not 0 < signal_bin < length / 2 or gcd(signal_bin, length) != 1:
        raise ValueError(f"bin {signal_bin} is not coherent with {length} samples")
    return samples


def folded_bin(harmonic, signal_bin, length):
    """Bin of a harmonic folded into the first Nyquist zone."""
    position = (harmonic * signal_bin) % length
    return min(position, length - position)


def one_sided_power(samples):
    """Power per bin from DC to Nyquist, summing to the mean square."""
    length = samples.size
    power = np.abs(np.fft.rfft(samples)) ** 2 / length ** 2
    power[1:(length + 1) // 2] *= 2.0
    return power


def analyse(samples, signal_bin, length):
    """SNDR, SFDR, SNR, THD and HD3 of a coherent record without window."""
    samples = _check_record(samples, signal_bin, length)
    power = one_sided_power(samples)

    # Signal, harmonics and the rest
    signal = power[signal_bin]
    if not signal > 0:
        raise ValueError("record holds no signal at the input bin")
    third = folded_bin(3, signal_bin, length)
    harmonic_bins = {folded_bin(order, signal_bin, length) for order in range(2, HARMONICS + 1)}
    harmonic_bins -= {0, signal_bin}
    harmonics = power[sorted(harmonic_bins)].sum()
    noise_bins = np.ones(power.size, dtype=bool)
    noise_bins[[0, signal_bin, *harmonic_bins]] = False
    noise = power[noise_bins].sum()

    # Largest bin other than DC and the signal
    spur = np.delete(power, [0, signal_bin]).max()

    return {
        "sndr_db": _decibels(signal / (noise + harmonics)),
        "sfdr_db": _decibels(signal / spur),
        "snr_db":  _decibels(signal / noise),
        "thd_db":  _decibels(harmonics / signal),
        "hd3_dbc": _decibels(power[third] / signal),
    }
