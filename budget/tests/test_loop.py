# ==============================================================================
# test_loop.py  closed-loop budget against a per-cycle bang-bang loop
# ==============================================================================
import numpy as np
import pytest

from budget import quantizer, spectra
from budget.loop import Loop

FINE_STEP = 0.00111          # fine step at 6.0 GHz, tt, share of f
CARRIER = 6.0e9


def linear(level, shift=6, fine_gain=FINE_STEP * CARRIER):
    model = Loop(ratio=15, fine_gain_hz=fine_gain, track_shift=shift)
    model.add_dco("dco", white_1mhz=level)
    return model


def per_cycle(level, shift=6, cycles=60000, seed=5, passes=4):
    """The loop filter and TDC of the RTL on a white DCO, Tres set to 1.5
    sigma by repeated runs, one cycle of latency from comparison to fine
    word."""
    interval = 2.5e-9
    time_gain = interval * FINE_STEP
    beta, alpha = 2.0 ** -shift, 2.0 ** -(shift + 6)
    steps = np.random.default_rng(seed).normal(0.0, spectra.white_step(level, CARRIER, interval), cycles)
    tres = 5e-12
    for _ in range(passes):
        dt, integrator, captured = 0.0, 0.0, 0
        trace = np.empty(cycles)
        for index in range(cycles):
            trace[index] = dt
            code = quantizer.code(dt, tres)
            fine = integrator - beta * captured
            integrator -= alpha * captured
            captured = code
            dt += time_gain * fine + steps[index]
        sigma = float(np.std(trace[cycles // 10:]))
        tres = 1.5 * sigma
    return sigma


def test_minus_80_ring_against_per_cycle_loop():
    sigma = linear(-80.0).sigma_dt()
    assert sigma == pytest.approx(per_cycle(-80.0), rel=0.1)
    assert sigma == pytest.approx(6.38e-12, rel=0.03)


@pytest.mark.xfail(strict=True, reason="listed miss: the design review's figure of about 10 ps for a "
                   "-80 dBc/Hz ring is not reproduced; at the RTL's tracking shift of 6 the budget and the "
                   "per-cycle loop both give 6.4 ps, and about 10 ps lies between shifts 6 and 7")
def test_minus_80_ring_about_10_ps():
    rms, parts, sigma = linear(-80.0).jitter()
    assert rms == pytest.approx(10e-12, rel=0.2)


def test_output_jitter_of_minus_80_ring():
    rms, parts, sigma = linear(-80.0).jitter()
    assert rms == pytest.approx(6.38e-12, rel=0.03)
    assert set(parts) == {"dco", "tdc_quantization"}


def test_sigma_follows_beta():
    # a white-limited bang-bang loop has sigma inversely proportional to beta
    assert linear(-80.0, shift=7).sigma_dt() / linear(-80.0, shift=6).sigma_dt() == pytest.approx(2.0, rel=0.05)


def test_sigma_follows_noise_power():
    # and proportional to the DCO's noise power
    assert linear(-77.0).sigma_dt() / linear(-80.0).sigma_dt() == pytest.approx(10 ** 0.3, rel=0.05)


def test_swapped_fine_gain_has_no_fixed_point():
    with pytest.raises(ValueError):
        linear(-80.0, fine_gain=-FINE_STEP * CARRIER).sigma_dt()


def test_reference_floor_is_low_passed():
    model = Loop(ratio=15, fine_gain_hz=FINE_STEP * CARRIER)
    model.add_dco("dco", white_1mhz=-90.0)
    model.add_reference("reference", -150.0)
    rms, parts, sigma = model.jitter()
    floor = np.sqrt(model.reference_variance())
    assert floor == pytest.approx(np.sqrt(2e-15 * 2e8) / (2 * np.pi * 4e8), rel=1e-9)
    assert parts["reference"] < 0.3 * floor


def test_loop_without_sources_fails():
    with pytest.raises(ValueError):
        Loop().sigma_dt()
