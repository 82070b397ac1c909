# ==============================================================================
# test_noise_check.py  injected current check of the budget
# ==============================================================================
import math

import numpy as np
import pytest

from budget import noise_check

CARRIER = 6.0e9
PERIOD = 1.0 / CARRIER


def test_growth_of_a_random_walk():
    # edges with independent period errors of 100 fs rms
    generator = np.random.default_rng(5)
    edges = np.cumsum(PERIOD + 100e-15 * generator.standard_normal(20000))
    period, variance = noise_check.growth(edges)
    assert period == pytest.approx(PERIOD, rel=1e-4)
    assert variance == pytest.approx((100e-15) ** 2, rel=0.05)


def test_calibration_of_a_short_walk():
    bias, spread = noise_check.calibration(180, draws=500)
    assert 0.95 < bias < 1.0
    assert 0.1 < spread < 0.2


def test_budget_h2_of_a_flat_sensitivity():
    # h2 = f0^2 / 2 * s^2 * S, one-sided S
    phases = np.linspace(0.0, 1.0, 16, endpoint=False)
    sensitivity = {"ring2": (phases, np.full(16, 0.07e15 * 1e-12))}
    h2 = noise_check.budget_h2(sensitivity, CARRIER, phases, "ring2", 1e-22)
    assert h2 == pytest.approx(CARRIER ** 2 / 2.0 * (0.07e3) ** 2 * 1e-22, rel=1e-9)


def test_hold_of_a_flat_sensitivity_loses_nothing():
    phases = np.linspace(0.0, 1.0, 16, endpoint=False)
    assert noise_check.harmonic_factor(phases, np.ones(16), 1e-12, CARRIER) == pytest.approx(1.0)


def test_hold_of_a_sine_sensitivity():
    # the first harmonic alone sees sinc^2(f0 T_hold)
    phases = np.linspace(0.0, 1.0, 64, endpoint=False)
    values = np.sin(2.0 * math.pi * phases)
    hold = 0.2 * PERIOD
    assert noise_check.harmonic_factor(phases, values, hold, CARRIER) == pytest.approx(np.sinc(0.2) ** 2, rel=1e-3)


def test_held_values_take_one_sample_an_interval():
    times = np.linspace(0.0, 10e-12, 41)
    values = np.floor(times / 1e-12)
    middle, samples = noise_check.held_values(times, values, 1e-12, 2e-12)
    assert middle[0] == pytest.approx(2.5e-12)
    assert list(samples) == [2, 3, 4, 5, 6, 7, 8, 9]


def test_predicted_error_adds_each_charge_one_edge_later():
    edges = np.arange(6) * PERIOD
    phases = np.linspace(0.0, 1.0, 8, endpoint=False)
    values = np.full(8, 2.0)
    error = noise_check.predicted_error(edges, np.array([0.5 * PERIOD, 2.25 * PERIOD]), np.array([1.0, -3.0]),
                                        phases, values)
    assert list(error) == [0.0, 0.0, 2.0, 2.0, -4.0, -4.0]


# ------------------------------------------------------------------------------
# Noise of one device group
# ------------------------------------------------------------------------------
# A device between ring1 and ring2 with flat delays per charge of +1.5e3 and
# -0.5e3 s/C and unit draws of amplitude +-2 A held 1 ps gives
#   h2 = f0^2 / 2 * 2 * 1e-12 * ((1.5e3 + 0.5e3) * 2)^2 = 5.76e14 Hz

def flat_plan(signs=(1, -1)):
    phases = [0.0, 0.25, 0.5, 0.75]
    return {"group": "ring", "scale": 1.0, "hold_s": 1e-12, "delay_s": 1e-9, "period_s": PERIOD,
            "frozen_edge_s": 0.7e-9, "phases": phases, "devices": ["n.xdco.ncorep2"],
            "sources": [{"device": "n.xdco.ncorep2", "node": "ring1", "amplitude": [2.0 * signs[0]] * 4},
                        {"device": "n.xdco.ncorep2", "node": "ring2", "amplitude": [2.0 * signs[1]] * 4}]}


def flat_sensitivity():
    phases = np.linspace(0.0, 1.0, 8, endpoint=False)
    return {"ring1": (phases, np.full(8, 1.5e3)), "ring2": (phases, np.full(8, -0.5e3))}


def test_expected_h2_of_a_device_between_two_nodes():
    plain, held = noise_check.expected_h2(flat_plan(), flat_sensitivity(), CARRIER, 1e-12)
    assert plain["n.xdco.ncorep2"] == pytest.approx(5.76e14, rel=1e-9)
    assert held["n.xdco.ncorep2"] == pytest.approx(5.76e14, rel=1e-9)


def test_expected_h2_with_one_sign_reads_the_sum():
    plain, _ = noise_check.expected_h2(flat_plan((1, 1)), flat_sensitivity(), CARRIER, 1e-12)
    assert plain["n.xdco.ncorep2"] == pytest.approx(5.76e14 / 4.0, rel=1e-9)


def test_plan_deck_wraps_each_table():
    deck = noise_check.plan_deck(flat_plan())
    lines = deck.splitlines()
    assert lines[0].startswith("bphase_check phase_check 0 v=(time-7.")
    assert lines[1] == "vgroup_0 group_0 0 dc 0 trrandom(2 1.000000e-12 1.000000e-09 1 0)"
    assert lines[2].startswith("binject_0_ring1 0 xdco.ring1 i=v(group_0)*pwl(v(phase_check), -0.250000,2.000000e+00, ")
    assert lines[3].endswith("1.000000,-2.000000e+00)")
    assert noise_check.plan_vectors(flat_plan()) == ["v(group_0)"]


def test_plan_injecting_into_a_node_without_kicks_fails():
    sensitivity = flat_sensitivity()
    del sensitivity["ring2"]
    with pytest.raises(ValueError, match="no kicks"):
        noise_check.expected_h2(flat_plan(), sensitivity, CARRIER, 1e-12)


def test_matched_mean_of_a_flat_source():
    # unit draws of charge 1e-18 C every hold, delay 1e3 s/C, 2000 periods of
    # four holds: the walk gains 4 * (1e-15 s)^2 a period
    edges = np.arange(2001) * PERIOD
    middle = (np.arange(8000) + 0.5) * PERIOD / 4
    phases = np.linspace(0.0, 1.0, 8, endpoint=False)
    sources = [("a", np.full(middle.size, 1e-18), phases, np.full(8, 1e3))]
    h2 = noise_check.matched_mean(edges, middle, sources, PERIOD, 1.0, CARRIER, draws=20)
    assert h2 == pytest.approx(4 * 1e-30 / PERIOD * CARRIER ** 2, rel=0.05)
