# ==============================================================================
# spectra.py  phase-noise units and band integrals
# ==============================================================================
"""Spectra are one-sided.  L(f) is the single-sideband phase noise in 1/Hz,
S_phi = 2 L in rad^2/Hz, and a time-error spectrum S_t = S_phi / (2 pi f0)^2
in s^2/Hz."""

import math

import numpy as np

BOLTZMANN = 1.380649e-23


def dbc(level):
    return 10.0 ** (level / 10.0)


def to_dbc(value):
    return 10.0 * math.log10(value)


def time_psd(phase_noise, carrier):
    """Time-error PSD in s^2/Hz from L(f) in 1/Hz at a carrier in Hz."""
    return 2.0 * np.asarray(phase_noise) / (2.0 * math.pi * carrier) ** 2


def log_grid(low, high, points_per_decade=400):
    decades = math.log10(high / low)
    return np.logspace(math.log10(low), math.log10(high), int(decades * points_per_decade) + 1)


def integrate(frequencies, psd):
    """Band power of a PSD sampled on a grid, by trapezoids in log f, so
    that power laws over decades keep their accuracy."""
    frequencies = np.asarray(frequencies, dtype=float)
    psd = np.asarray(psd, dtype=float)
    if frequencies.shape != psd.shape or frequencies.size < 2:
        raise ValueError("frequencies and PSD must be equal arrays of two points or more")
    if np.any(np.diff(frequencies) <= 0) or frequencies[0] <= 0:
        raise ValueError("frequencies must be positive and increasing")
    if not np.all(np.isfinite(psd)) or np.any(psd < 0):
        raise ValueError("PSD must be finite and not negative")
    weighted = psd * frequencies
    return float(np.sum(0.5 * (weighted[1:] + weighted[:-1]) * np.diff(np.log(frequencies))))


def rms_jitter(frequencies, time_spectrum):
    """rms time error in s of a time-error PSD over its grid."""
    return math.sqrt(integrate(frequencies, time_spectrum))


# ------------------------------------------------------------------------------
# Per-cycle draws
# ------------------------------------------------------------------------------

def white_step(level_1mhz, carrier, interval):
    """rms growth in s of the free-running time error over one interval for
    L(f) = h / f^2, with h = L(1 MHz) * (1 MHz)^2 in Hz.

    The time error is a Wiener process whose one-sided PSD is
    2 h / ((2 pi f0)^2 f^2), so its variance grows as h / f0^2 a second
    and one interval T adds sigma^2 = h T / f0^2."""
    coefficient = dbc(level_1mhz) * 1e12
    return math.sqrt(coefficient * interval / carrier ** 2)
