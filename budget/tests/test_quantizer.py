# ==============================================================================
# test_quantizer.py  gain and residue of the 2-bit mid-rise TDC
# ==============================================================================
import math

import numpy as np
import pytest

from budget import quantizer


def sampled(sigma, tres, count=400000, seed=11):
    rng = np.random.default_rng(seed)
    dt = rng.normal(0.0, sigma, count)
    codes = np.where(dt >= 0, np.where(dt > tres, 3, 1), np.where(dt < -tres, -3, -1))
    return dt, codes


def test_gain_at_one_and_a_half_sigma():
    sigma = 2.5e-12
    assert quantizer.gain(sigma, 1.5 * sigma) * sigma == pytest.approx(
        2 / math.sqrt(2 * math.pi) * (1 + 2 * math.exp(-1.125)), rel=1e-12)
    dt, codes = sampled(sigma, 1.5 * sigma)
    assert quantizer.gain(sigma, 1.5 * sigma) == pytest.approx(np.mean(dt * codes) / sigma ** 2, rel=0.01)


def test_residue_against_samples():
    sigma = 2.5e-12
    dt, codes = sampled(sigma, 1.5 * sigma)
    residue = codes - quantizer.gain(sigma, 1.5 * sigma) * dt
    assert quantizer.residue_variance(sigma, 1.5 * sigma) == pytest.approx(np.var(residue), rel=0.02)
    assert quantizer.residue_variance(sigma, 1.5 * sigma) == pytest.approx(0.3365, abs=0.001)


def test_flag_rate_at_three_sigma():
    assert quantizer.flag_rate(1.0, 1.5) == pytest.approx(0.0013499, rel=1e-3)


@pytest.mark.parametrize("dt, expected", [(-5.0, -3), (-1.0, -1), (0.5, 1), (2.5, 3), (0.0, 1)])
def test_code_signs(dt, expected):
    assert quantizer.code(dt, 2.0) == expected
