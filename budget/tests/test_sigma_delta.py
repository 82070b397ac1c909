# ==============================================================================
# test_sigma_delta.py  dither pattern of each N at the TDC
# ==============================================================================
import math

import numpy as np
import pytest

from budget import sigma_delta

FINE_STEP = 0.00111          # fine step at 6.0 GHz, tt, share of f
LIMIT = 0.5e-12


def test_lfsr_is_maximal():
    state, seen = sigma_delta.LFSR_SEED, set()
    for _ in range(32767):
        seen.add(state)
        state = ((state << 1) & 0x7FFF) | (((state >> 14) ^ (state >> 13)) & 1)
    assert len(seen) == 32767 and state == sigma_delta.LFSR_SEED


def test_mean_is_level_and_half_an_lsb():
    bits = sigma_delta.dither_bits(341, 32767 * 4)
    assert np.mean(bits) == pytest.approx((341 + 0.5) / 1024, abs=2e-5)


def test_half_fraction_without_dither():
    # d alternates, so sampled every 2.5 clk_sd periods the accumulated
    # error takes 0, -1/4, -1/2, -1/4 of a load step: rms sqrt(2) / 8
    step = 1e-12
    assert sigma_delta.pattern_rms(10, 0.5, step, dither=False) == pytest.approx(step * math.sqrt(2) / 8, rel=0.01)


def test_whole_fraction_has_no_pattern():
    assert sigma_delta.pattern_rms(15, 0.0, 1e-12, dither=False) == pytest.approx(0.0, abs=1e-18)


def test_load_step_at_six_ghz():
    # one load over four 166.7 ps periods
    assert sigma_delta.load_step(15, FINE_STEP) == pytest.approx(4 * FINE_STEP / 6e9, rel=1e-12)


@pytest.mark.parametrize("ratio", range(8, 16))
@pytest.mark.parametrize("fraction", sigma_delta.test_fractions())
def test_pattern_within_half_a_picosecond(ratio, fraction):
    rms = sigma_delta.pattern_rms(ratio, fraction, sigma_delta.load_step(ratio, FINE_STEP))
    assert 0.05e-12 < rms <= LIMIT


def test_pattern_scale_at_n15():
    # about a uniform residue of one load step, 0.29 of it
    step = sigma_delta.load_step(15, FINE_STEP)
    assert sigma_delta.pattern_rms(15, 1 / 3 + 8 / 1024, step) / step == pytest.approx(0.22, abs=0.04)


def test_unequal_clock_periods_fail_the_limit():
    # the second divider cell as clock gives periods of 4, 4 and 7 cycles at N = 15
    step = sigma_delta.load_step(15, FINE_STEP)
    assert sigma_delta.pattern_rms(15, 1 / 3 + 8 / 1024, step, periods=[4, 4, 7]) > 2 * LIMIT


def test_fractions_are_k_thirds():
    assert sigma_delta.test_fractions() == pytest.approx(
        [8 / 1024, 1 / 3 - 8 / 1024, 1 / 3 + 8 / 1024, 2 / 3 - 8 / 1024, 2 / 3 + 8 / 1024, 1 - 8 / 1024])


def test_level_out_of_range_fails():
    with pytest.raises(ValueError):
        sigma_delta.dither_bits(1024, 10)
