# ==============================================================================
# quantizer.py  2-bit mid-rise TDC under Gaussian input
# ==============================================================================
"""The TDC gives codes -3, -1, +1, +3 with thresholds at -Tres, 0 and +Tres.
For a Gaussian input of rms sigma its Bussgang gain and the variance of the
code left over are closed forms in r = Tres / sigma."""

import math


def gain(sigma, tres):
    """Codes per second of time error, E[d code / d dt]."""
    ratio = tres / sigma
    return 2.0 / (sigma * math.sqrt(2.0 * math.pi)) * (1.0 + 2.0 * math.exp(-ratio ** 2 / 2.0))


def code_power(sigma, tres):
    """E[code^2]: 1 inside +-Tres and 9 outside."""
    outside = math.erfc(tres / (sigma * math.sqrt(2.0)))
    return 1.0 + 8.0 * outside


def residue_variance(sigma, tres):
    """Variance of the code not explained by the linear gain, in codes^2."""
    return code_power(sigma, tres) - (gain(sigma, tres) * sigma) ** 2


def flag_rate(sigma, tres):
    """Share of samples beyond the one-sided flag at 2 Tres."""
    return 0.5 * math.erfc(2.0 * tres / (sigma * math.sqrt(2.0)))


def code(dt, tres):
    """TDC code for a time error dt, positive when the DCO is late."""
    if dt >= 0:
        return 3 if dt > tres else 1
    return -3 if dt < -tres else -1
