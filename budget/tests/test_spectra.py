# ==============================================================================
# test_spectra.py  band integrals and unit conversions
# ==============================================================================
import math

import numpy as np
import pytest

from budget import spectra


def test_lorentzian_band():
    level, pole = 3e-24, 2e6
    grid = spectra.log_grid(1e4, 2e8)
    exact = level * pole * (math.atan(2e8 / pole) - math.atan(1e4 / pole))
    assert spectra.integrate(grid, level / (1.0 + (grid / pole) ** 2)) == pytest.approx(exact, rel=1e-4)


def test_inverse_square_band():
    h = 1e4
    grid = spectra.log_grid(1e4, 2e8)
    assert spectra.integrate(grid, h / grid ** 2) == pytest.approx(h * (1 / 1e4 - 1 / 2e8), rel=1e-4)


def test_time_psd_of_minus_80():
    # 2 L / (2 pi f0)^2 at 1 MHz from 6 GHz
    assert spectra.time_psd(1e-8, 6e9) == pytest.approx(2e-8 / (2 * math.pi * 6e9) ** 2, rel=1e-12)


def test_white_step_minus_80():
    # h = 1e-8 * 1e12 = 1e4 Hz, sigma^2 = h T / f0^2 over 2.5 ns
    assert spectra.white_step(-80.0, 6e9, 2.5e-9) == pytest.approx(math.sqrt(1e4 * 2.5e-9) / 6e9, rel=1e-12)
    assert spectra.white_step(-80.0, 6e9, 2.5e-9) == pytest.approx(0.8333e-12, rel=1e-3)


def test_white_step_matches_its_spectrum():
    # a random walk of sigma^2 a cycle has 2 sigma^2 fref / (2 pi f)^2 at low f
    sigma = spectra.white_step(-90.0, 6e9, 2.5e-9)
    assert 2 * sigma ** 2 * 400e6 / (2 * math.pi * 1e5) ** 2 == pytest.approx(
        spectra.time_psd(spectra.dbc(-90.0) * (1e6 / 1e5) ** 2, 6e9), rel=1e-9)


@pytest.mark.parametrize("frequencies, psd", [
    ([1.0, 2.0, 3.0], [1.0, float("nan"), 1.0]),
    ([1.0, 2.0, 3.0], [1.0, -1.0, 1.0]),
    ([1.0, 3.0, 2.0], [1.0, 1.0, 1.0]),
    ([0.0, 1.0], [1.0, 1.0]),
    ([1.0, 2.0], [1.0]),
])
def test_integrate_refuses_bad_input(frequencies, psd):
    with pytest.raises(ValueError):
        spectra.integrate(np.array(frequencies), np.array(psd))
