# ==============================================================================
# test_phase_noise.py  ISF and device noise into L(f)
# ==============================================================================
import math
import os

import numpy as np
import pytest

from budget import phase_noise

CARRIER = 6e9
PERIOD = 1 / CARRIER


def devices_of(white, flicker, node="ring1", name="n.xdco.ncoren1", points=12):
    return {name: {node: (np.full(points, white), np.full(points, flicker))}}


def test_white_against_hajimiri():
    # L = Gamma_rms^2 i^2 / (2 qmax^2 (2 pi f)^2) for a flat Gamma
    qmax, flat, white = 200e-15, 0.7, 1e-22
    phases = np.arange(12) / 12
    sensitivity = {"ring1": (phases, np.full(12, -flat * PERIOD / (2 * math.pi * qmax)))}
    groups = phase_noise.by_source(phases, devices_of(white, 0.0), sensitivity, CARRIER)
    h2, h3 = groups["ring"]
    expected = flat ** 2 * white / (2 * qmax ** 2 * (2 * math.pi * 1e6) ** 2)
    assert phase_noise.level(h2, h3, 1e6) == pytest.approx(expected, rel=1e-9)
    assert h3 == 0.0


def test_flicker_follows_the_mean_of_the_isf():
    phases = np.arange(12) / 12
    s0, k = 1e-3, 1e-16
    odd = {"ring1": (phases, s0 * np.cos(2 * math.pi * phases))}
    flat = {"ring1": (phases, np.full(12, s0))}
    assert phase_noise.by_source(phases, devices_of(0.0, k), odd, CARRIER)["ring"][1] == pytest.approx(0.0, abs=1e-30)
    h3 = phase_noise.by_source(phases, devices_of(0.0, k), flat, CARRIER)["ring"][1]
    assert h3 == pytest.approx(CARRIER ** 2 / 2 * s0 ** 2 * k, rel=1e-9)


def test_corner():
    assert phase_noise.corner(1e4, 2e9) == pytest.approx(2e5)
    assert phase_noise.level(1e4, 1e4 * 2e5, 2e5) == pytest.approx(2 * 1e4 / 2e5 ** 2)


@pytest.mark.parametrize("device, group", [
    ("n.xdco.ncoren2", "ring"), ("n.xdco.nload3", "ring"), ("n.xdco.nswp1_4", "band"),
    ("n.xdco.ninn3_0", "band"), ("n.xdco.nfine17", "fine"), ("rfine17", "fine"), ("n.xdco.nheader", "header"),
    ("r.xbias.rfilter", "bias"), ("n.xbias.ndiode", "bias"), ("n.xdco.nstop3", "other"), ("rref", "other"),
])
def test_groups(device, group):
    assert phase_noise.group_of(device) == group


def test_device_keeps_every_node():
    rows = [(0.0, "ring1", "a", 1e-22, 0.0), (0.0, "ring2", "a", 4e-22, 1e-22),
            (0.5, "ring1", "a", 1e-22, 0.0), (0.5, "ring2", "a", 2e-22, 0.0)]
    phases, devices = phase_noise.device_tables(rows, ["ring1", "ring2"])
    assert phases == pytest.approx([0.0, 0.5])
    assert devices["a"]["ring1"][0] == pytest.approx([1e-22, 1e-22])
    assert devices["a"]["ring2"][0] == pytest.approx([3e-22, 2e-22])
    assert devices["a"]["ring2"][1] == pytest.approx([1e-16, 0.0])


# ------------------------------------------------------------------------------
# Device between two held nodes
# ------------------------------------------------------------------------------
# Flat delays per charge of +1.5e3 s/C on ring1 and -0.5e3 s/C on ring2, and
# 1e-22 A^2/Hz white and 1e-16 A^2 flicker into both nodes, give
#   h2 = (6e9)^2 / 2 * (1.5e3 + 0.5e3)^2 * 1e-22 = 7.2e3 Hz
#   h3 = (6e9)^2 / 2 * (1.5e3 + 0.5e3)^2 * 1e-16 = 7.2e9 Hz^2
# A swapped sign gives (1e3)^2 in place of (2e3)^2, and a sum of powers 2.5e6.

BETWEEN = {"ring1": 1, "ring2": -1}


def between(points=12):
    phases = np.arange(points) / points
    sensitivity = {"ring1": (phases, np.full(points, 1.5e3)), "ring2": (phases, np.full(points, -0.5e3))}
    table = {node: (np.full(points, 1e-22), np.full(points, 1e-16)) for node in BETWEEN}
    return phases, {"n.xdco.ncorep2": table}, sensitivity


def test_device_between_two_nodes_counts_their_difference():
    phases, devices, sensitivity = between()
    h2, h3 = phase_noise.by_source(phases, devices, sensitivity, CARRIER, signs={"n.xdco.ncorep2": BETWEEN})["ring"]
    assert h2 == pytest.approx(7.2e3, rel=1e-9)
    assert h3 == pytest.approx(7.2e9, rel=1e-9)


def test_device_between_two_nodes_without_signs_reads_low():
    phases, devices, sensitivity = between()
    same = phase_noise.by_source(phases, devices, sensitivity, CARRIER, signs={"n.xdco.ncorep2": {}})["ring"]
    assert same[0] == pytest.approx(1.8e3, rel=1e-9)


def test_one_sign_on_both_sides_misses_the_answer():
    phases, devices, sensitivity = between()
    swapped = {"n.xdco.ncorep2": {"ring1": -1, "ring2": -1}}
    h2, _ = phase_noise.by_source(phases, devices, sensitivity, CARRIER, signs=swapped)["ring"]
    assert h2 != pytest.approx(7.2e3, rel=0.1)


def test_uneven_phases_take_their_share_of_the_cycle():
    # white noise on the first quarter, sampled densely there and ramped
    # linearly to the next samples at 0.5 and 0.75 (wrapping to 0)
    phases = np.array([0.0, 0.05, 0.1, 0.15, 0.2, 0.25, 0.5, 0.75])
    white = np.where(phases <= 0.25, 1e-22, 0.0)
    sensitivity = {"ring1": (phases, np.full(phases.size, 1e3))}
    devices = {"n.xdco.ncoren1": {"ring1": (white, np.zeros(phases.size))}}
    h2, _ = phase_noise.by_source(phases, devices, sensitivity, CARRIER)["ring"]
    # each sample weighs half the span to its neighbours: 0.15 at 0 and 0.25,
    # 0.05 at the four between, 0.5 of the cycle at full density
    assert h2 == pytest.approx(CARRIER ** 2 / 2 * 1e6 * 1e-22 * 0.5, rel=1e-9)


@pytest.mark.parametrize("phases", [[0.5, 0.25], [0.25, 0.25], [-0.1, 0.5], [0.0, 1.0], []])
def test_bad_frozen_phases_fail(phases):
    with pytest.raises(ValueError):
        phase_noise.cycle_weights(phases)


def test_noise_at_a_node_without_kicks_fails():
    phases, devices, sensitivity = between()
    del sensitivity["ring2"]
    with pytest.raises(ValueError):
        phase_noise.by_source(phases, devices, sensitivity, CARRIER, signs={"n.xdco.ncorep2": BETWEEN})


# ------------------------------------------------------------------------------
# Figure of merit against the ring bound
# ------------------------------------------------------------------------------

def test_bound_at_room_temperature():
    # 10 log10(7.33 * 1.380649e-23 * 298.15 / 1e-3)
    assert phase_noise.ring_bound(25.0) == pytest.approx(-165.204, abs=1e-3)
    assert phase_noise.ring_bound(105.0) == pytest.approx(-165.204 + 10 * math.log10(378.15 / 298.15), abs=1e-3)


def test_figure_of_merit_of_the_first_estimate():
    # -98.19 dBc/Hz at 1 MHz from 6.006 GHz and 4.59 mW
    assert phase_noise.figure_of_merit(-98.19, 6.006e9, 1e6, 4.59e-3) == pytest.approx(-167.14, abs=0.01)


@pytest.mark.parametrize("fom, bound", [(-167.14, -165.20), (-165.21, -165.20)])
def test_ring_better_than_the_bound_fails(fom, bound):
    with pytest.raises(ValueError, match="beats the ring bound"):
        phase_noise.check_bound(fom, bound)


@pytest.mark.parametrize("fom, bound", [(-163.0, -165.2), (-165.2, -165.2)])
def test_ring_at_or_above_the_bound_passes(fom, bound):
    phase_noise.check_bound(fom, bound)


@pytest.mark.parametrize("fom, bound", [(float("nan"), -165.2), (-160.0, float("inf"))])
def test_bound_check_refuses_a_value_that_is_not_finite(fom, bound):
    with pytest.raises(ValueError):
        phase_noise.check_bound(fom, bound)


@pytest.mark.parametrize("fom, bound, margin", [(-166.19, -165.20, -0.99), (-163.0, -165.2, 2.2), (-165.2, -165.2, 0.0)])
def test_margin_to_the_bound(fom, bound, margin):
    assert phase_noise.bound_margin(fom, bound) == pytest.approx(margin, abs=1e-9)


@pytest.mark.parametrize("fom, bound", [(float("nan"), -165.2), (-160.0, float("-inf"))])
def test_margin_refuses_a_value_that_is_not_finite(fom, bound):
    with pytest.raises(ValueError):
        phase_noise.bound_margin(fom, bound)


@pytest.mark.parametrize("arguments", [(-98.0, 6e9, 1e6, 0.0), (-98.0, 6e9, 0.0, 1e-3), (float("nan"), 6e9, 1e6, 1e-3)])
def test_figure_of_merit_refuses_bad_inputs(arguments):
    with pytest.raises(ValueError):
        phase_noise.figure_of_merit(*arguments)


@pytest.mark.parametrize("temperature", [-300.0, float("nan")])
def test_bound_refuses_a_bad_temperature(temperature):
    with pytest.raises(ValueError):
        phase_noise.ring_bound(temperature)


def test_garbled_noise_fails(cases):
    with pytest.raises(ValueError):
        phase_noise.read_noise(os.path.join(cases, "jitter_garbled.noise"))


# ------------------------------------------------------------------------------
# Computed ring against the bound
# ------------------------------------------------------------------------------
# The device between two held nodes above gives h2 = 7.2e3 Hz, so L(1 MHz) =
# -81.43 dBc/Hz and, at 6 GHz and 0.25 mW, a figure of merit of
#   -81.427 - 75.563 - 6.021 = -163.01 dB
# which lies 2.19 dB above the bound at 25 C. Without its signs the same
# device reads 6.02 dB lower, at -169.03 dB, beyond the bound.

RING_POWER = 0.25e-3


def ring_of(signs, temperature=25.0):
    phases, devices, sensitivity = between()
    groups = phase_noise.by_source(phases, devices, sensitivity, CARRIER, signs=signs)
    return phase_noise.ring_figures(groups, CARRIER, RING_POWER, temperature)


def test_ring_with_a_device_between_two_nodes_meets_the_bound():
    fom, bound, margin = ring_of({"n.xdco.ncorep2": BETWEEN})
    assert fom == pytest.approx(10 * math.log10(7.2e3 / 1e12) - 20 * math.log10(6e3)
                                + 10 * math.log10(0.25), abs=1e-9)
    assert fom == pytest.approx(-163.01, abs=0.01)
    assert margin == pytest.approx(2.19, abs=0.01)
    phase_noise.check_bound(fom, bound)


def test_ring_that_lost_the_difference_fails_the_bound():
    fom, bound, margin = ring_of({"n.xdco.ncorep2": {}})
    assert fom == pytest.approx(-169.03, abs=0.01)
    assert margin < 0
    with pytest.raises(ValueError, match="beats the ring bound"):
        phase_noise.check_bound(fom, bound)


def test_ring_bound_is_taken_at_the_ring_temperature():
    # 1.69 dB less noise gives -164.70 dB, above the bound at 25 C (-165.20)
    # and beyond it at 105 C (-164.17)
    phases, devices, sensitivity = between()
    groups = phase_noise.by_source(phases, devices, sensitivity, CARRIER, signs={"n.xdco.ncorep2": BETWEEN})
    quieter = {name: (h2 * 10 ** (-0.169), h3) for name, (h2, h3) in groups.items()}
    fom, bound, _ = phase_noise.ring_figures(quieter, CARRIER, RING_POWER, 25.0)
    assert fom == pytest.approx(-164.70, abs=0.01)
    phase_noise.check_bound(fom, bound)
    fom, bound, _ = phase_noise.ring_figures(quieter, CARRIER, RING_POWER, 105.0)
    assert bound == pytest.approx(-164.17, abs=0.01)
    with pytest.raises(ValueError, match="beats the ring bound"):
        phase_noise.check_bound(fom, bound)


def test_ring_without_white_noise_fails():
    with pytest.raises(ValueError):
        phase_noise.ring_figures({"ring": (0.0, 1.0)}, CARRIER, RING_POWER, 25.0)
