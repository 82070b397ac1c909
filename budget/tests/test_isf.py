# ==============================================================================
# test_isf.py  kick shifts, Gamma and linearity on synthetic edges
# ==============================================================================
import math
import os

import numpy as np
import pytest

from budget import isf

PERIOD = 166.7e-12


def synthetic(shifts, phases, spacing=3, first=1e-9, charge=5e-15, node="ring1"):
    edges = first - 6 * PERIOD + PERIOD * np.arange(6 + spacing * (len(shifts) + 4))
    plan = [(first + (index * spacing + phase) * PERIOD - isf.KICK_WIDTH / 2, node, charge)
            for index, phase in enumerate(phases)]
    kicked = edges.copy()
    for (time, _, _), shift in zip(plan, shifts):
        kicked[edges > time + isf.KICK_WIDTH] += shift
    return kicked, plan


def test_shifts_and_phases():
    shifts = [0.3e-12, -0.2e-12, 0.05e-12, -0.4e-12]
    phases = [0.1, 0.35, 0.6, 0.85]
    edges, plan = synthetic(shifts, phases)
    kicks, period = isf.kick_shifts(edges, plan, 0.0)
    assert period == pytest.approx(PERIOD, rel=1e-9)
    assert [kick.shift for kick in kicks] == pytest.approx(shifts, abs=1e-18)
    assert [kick.phase for kick in kicks] == pytest.approx(phases, abs=1e-9)
    assert kicks[0].sensitivity == pytest.approx(0.3e-12 / 5e-15)


def test_reference_follows_the_unkicked_period():
    # a ring 0.1 % slow is its own reference, and the tail shows no drift
    edges, plan = synthetic([0.3e-12, -0.2e-12], [0.2, 0.7])
    slow = edges[0] + (edges - edges[0]) * 1.001
    plan = [(edges[0] + (time - edges[0]) * 1.001, node, charge) for time, node, charge in plan]
    kicks, period = isf.kick_shifts(slow, plan, 0.0)
    assert [kick.shift for kick in kicks] == pytest.approx([0.3003e-12, -0.2002e-12], rel=1e-6)
    assert isf.tail_drift(slow, plan, period) == pytest.approx(0.0, abs=1e-18)


def test_drifting_period():
    # the period grows 2 fs a cycle, which a straight reference would book
    # as 6 fs of extra shift a kick
    edges, plan = synthetic([0.3e-12, -0.2e-12, 0.1e-12], [0.2, 0.5, 0.8])
    index = np.arange(edges.size)
    drift = 0.5 * 2e-15 * index * (index - 1)
    kicks, period = isf.kick_shifts(edges + drift, plan, 0.0)
    assert [kick.shift for kick in kicks] == pytest.approx([0.3e-12, -0.2e-12, 0.1e-12], abs=0.5e-15)
    assert isf.tail_drift(edges + drift, plan, period) == pytest.approx(2e-15 * 13, rel=0.3)


def test_tail_drift():
    edges, plan = synthetic([0.3e-12], [0.2])
    tail = edges > plan[-1][0] + 2 * PERIOD
    edges[tail] += 1e-15 * np.arange(np.count_nonzero(tail))
    kicks, period = isf.kick_shifts(edges, plan, 0.0)
    assert isf.tail_drift(edges, plan, period) == pytest.approx(1e-15, rel=1e-6)


def test_stray_edges_fail():
    edges, plan = synthetic([0.3e-12], [0.2])
    edges[-3:] += PERIOD / 2
    with pytest.raises(ValueError):
        isf.kick_shifts(edges, plan, 0.0)


def test_short_opening_fails():
    edges, plan = synthetic([0.3e-12], [0.2])
    with pytest.raises(ValueError):
        isf.kick_shifts(edges, plan, plan[0][0] - 3 * PERIOD)


def test_gamma_of_a_cosine():
    # s = -(T / 2 pi qmax) (a cos + b) gives Gamma rms sqrt(a^2 / 2 + b^2) and dc b
    qmax, a, b = 200e-15, 0.8, 0.1
    phases = np.arange(24) / 24
    values = -(PERIOD / (2 * math.pi * qmax)) * (a * np.cos(2 * math.pi * phases) + b)
    rms, dc = isf.gamma(phases, values, PERIOD, qmax)
    assert rms == pytest.approx(math.sqrt(a ** 2 / 2 + b ** 2), rel=0.01)
    assert dc == pytest.approx(b, abs=0.002)


def test_linearity_ratio():
    kicks = [isf.Kick(0.0, "ring1", 5e-15, 0.2, 0.30e-12), isf.Kick(1e-9, "ring1", 10e-15, 0.2, 0.60e-12),
             isf.Kick(2e-9, "ring1", 5e-15, 0.7, -0.20e-12), isf.Kick(3e-9, "ring1", 10e-15, 0.7, -0.42e-12)]
    ratio, pairs = isf.linearity(kicks)
    assert pairs == 2
    assert ratio == pytest.approx((0.3 * 0.6 + 0.2 * 0.42) / (0.3 ** 2 + 0.2 ** 2))


def test_node_capacitance():
    # a 25 mV step on a 10 mV/ps ramp, which the period before shows as the
    # unkicked change
    times = np.linspace(0, 1e-9, 1001)
    wave = {"time": times, "ring1": 1e10 * times + np.where(times >= 0.452e-9, 0.025, 0.0)}
    kicks = [isf.Kick(0.45e-9, "ring1", 5e-15, 0.0, 0.0)]
    assert isf.node_capacitance(kicks, wave, "ring1", 0.2e-9) == pytest.approx(0.2e-12)


@pytest.mark.parametrize("name", ["jitter_garbled.wrdata", "jitter_short_row.wrdata"])
def test_garbled_waveform_fails(cases, name):
    with pytest.raises(ValueError):
        isf.read_wrdata(os.path.join(cases, name), ["osc", "ring1"])


def test_garbled_plan_fails(cases):
    with pytest.raises(ValueError):
        isf.read_plan(os.path.join(cases, "jitter_garbled.kicks"))


def test_empty_plan_fails(cases):
    with pytest.raises(ValueError):
        isf.read_plan(os.path.join(cases, "empty.data"))
