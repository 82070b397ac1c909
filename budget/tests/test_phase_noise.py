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
    return {name: (node, np.full(points, white), np.full(points, flicker))}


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


def test_device_takes_its_largest_node():
    rows = [(0.0, "ring1", "a", 1e-22, 0.0), (0.0, "ring2", "a", 4e-22, 1e-22),
            (0.5, "ring1", "a", 1e-22, 0.0), (0.5, "ring2", "a", 2e-22, 0.0)]
    phases, devices = phase_noise.device_tables(rows, ["ring1", "ring2"])
    node, white, flicker = devices["a"]
    assert node == "ring2"
    assert white == pytest.approx([3e-22, 2e-22])
    assert flicker == pytest.approx([1e-16, 0.0])


def test_garbled_noise_fails(cases):
    with pytest.raises(ValueError):
        phase_noise.read_noise(os.path.join(cases, "jitter_garbled.noise"))
