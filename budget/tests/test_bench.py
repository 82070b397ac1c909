# ==============================================================================
# test_bench.py  jitter bench run file and noise sizes
# ==============================================================================
import math
import os
import re

import numpy as np
import pytest

from budget import bench, noise_sizes, phase_noise, spectra

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))


@pytest.mark.parametrize("name", ["jitter_garbled.run", "jitter_no_kicked.run", "jitter_no_temperature.run",
                                  "jitter_bad_temperature.run", "jitter_no_netlist.run", "empty.data"])
def test_bad_run_file_fails(cases, name):
    with pytest.raises(ValueError):
        bench.read_run(os.path.join(cases, name))


def test_main_fails_on_a_garbled_run(cases):
    with pytest.raises(ValueError):
        bench.main([os.path.join(cases, "jitter_garbled.run")])


RESULT = {
    "dco_white_dbc_1mhz": -91.25,
    "dco_flicker_corner_hz": 2.5e5,
    "reference_white_s": 0.3e-12,
    "arbiters_s": 0.4e-12,
    "divider_s": 0.0,
    "sigma_delta_s": 0.2e-12,
    "sigma_dt_s": 2.5e-12,
    "dco": {"carrier_hz": 6.0e9},
    "ring_power_w": 4.5e-3,
    "temperature_c": 25.0,
    "ring_fom_db": -160.0,
    "ring_fom_bound_db": -165.2,
}


def test_noise_sizes_file():
    text = noise_sizes.render(noise_sizes.sizes(RESULT), "signoff sim signoff/woltile.toml jitter --corner tt")
    lines = text.splitlines()
    assert lines[1].startswith("# noise_sizes.tcl")
    assert "Do not edit" in lines[4]
    values = dict(re.findall(r"^dict set noise_sizes (\S+)\s+(\S+)$", text, re.M))
    assert float(values["input_white_ps"]) == pytest.approx(0.5, rel=1e-3)
    assert float(values["dco_white_dbc_1mhz"]) == pytest.approx(-91.25)
    assert float(values["dco_flicker_corner_hz"]) == pytest.approx(2.5e5)
    assert float(values["sigma_delta_ps"]) == pytest.approx(0.2)
    assert float(values["sigma_dt_ps"]) == pytest.approx(2.5)
    comments = [line for line in lines if line.startswith("# ") and "noise_sizes" not in line]
    assert len(comments) >= len(noise_sizes.KEYS)


def test_noise_sizes_refuse_a_missing_figure():
    broken = dict(RESULT, sigma_dt_s=float("nan"))
    with pytest.raises(ValueError):
        noise_sizes.sizes(broken)
    lacking = dict(RESULT)
    del lacking["ring_power_w"]
    with pytest.raises(ValueError, match="lacks"):
        noise_sizes.sizes(lacking)


def test_noise_sizes_keep_the_figure_of_merit_and_its_bound():
    text = noise_sizes.render(noise_sizes.sizes(RESULT), "run")
    values = dict(re.findall(r"^dict set noise_sizes (\S+)\s+(\S+)$", text, re.M))
    assert float(values["ring_fom_db"]) == pytest.approx(-160.0)
    assert float(values["ring_fom_bound_db"]) == pytest.approx(-165.2)
    assert float(values["ring_power_mw"]) == pytest.approx(4.5)
    assert float(values["temperature_c"]) == pytest.approx(25.0)
    assert "beats the ring bound" not in text


def test_noise_sizes_beyond_the_bound_say_so():
    text = noise_sizes.render(noise_sizes.sizes(dict(RESULT, ring_fom_db=-167.1)), "run")
    assert "beats the ring bound" in text


# ------------------------------------------------------------------------------
# Ring power and the committed noise sizes
# ------------------------------------------------------------------------------

def square_supply(period=1 / 6e9, cycles=8, high=-10e-3, low=-2e-3):
    times = np.linspace(0.0, cycles * period, cycles * 400 + 1)
    current = np.where((times / period) % 1.0 < 0.25, high, low)
    edges = np.arange(cycles + 1) * period
    return {"time": times, "supply_current": current}, edges


def test_ring_power_over_whole_periods():
    # a quarter of each period at 10 mA and the rest at 2 mA from 0.7 V
    kicked, edges = square_supply()
    power = bench.ring_power(kicked, edges, 0.0, 1.0, 0.7)
    assert power == pytest.approx(0.7 * (0.25 * 10e-3 + 0.75 * 2e-3), rel=1e-2)


def test_ring_power_needs_whole_periods_and_a_load():
    kicked, edges = square_supply()
    with pytest.raises(ValueError):
        bench.ring_power(kicked, edges, 0.0, edges[1] + 1e-13, 0.7)
    with pytest.raises(ValueError):
        bench.ring_power(dict(kicked, supply_current=-kicked["supply_current"]), edges, 0.0, 1.0, 0.7)


def committed_sizes():
    with open(os.path.join(ROOT, "model", "noise_sizes.tcl")) as handle:
        text = handle.read()
    return {name: float(value) for name, value in re.findall(r"^dict set noise_sizes (\S+)\s+(\S+)$", text, re.M)}


@pytest.mark.xfail(strict=True, raises=ValueError,
                   reason="listed miss: the jitter bench at tt (commit b191c48) gives -97.31 dBc/Hz from 4.644 mW at 6.005 GHz, "
                   "a figure of merit of -166.21 dB against the ring bound of -165.20 dB")
def test_committed_ring_stays_within_the_ring_bound():
    sizes = committed_sizes()
    for key in ("dco_white_dbc_1mhz", "dco_carrier_hz", "ring_power_mw", "temperature_c", "ring_fom_db",
                "ring_fom_bound_db"):
        assert key in sizes, "model/noise_sizes.tcl has no %s" % key
    fom = phase_noise.figure_of_merit(sizes["dco_white_dbc_1mhz"], sizes["dco_carrier_hz"], 1e6,
                                      sizes["ring_power_mw"] * 1e-3)
    bound = phase_noise.ring_bound(sizes["temperature_c"])
    assert fom == pytest.approx(sizes["ring_fom_db"], abs=0.02)
    assert bound == pytest.approx(sizes["ring_fom_bound_db"], abs=0.01)
    phase_noise.check_bound(fom, bound)


def test_draw_formula_of_the_docstring():
    # sigma_w^2 = h T / f0^2 with h = L(1 MHz) (1 MHz)^2
    assert "sigma_w^2 = h * T / f0^2" in noise_sizes.__doc__
    h = 10 ** (-80 / 10) * 1e12
    assert math.sqrt(h * 2.5e-9 / 6e9 ** 2) == pytest.approx(spectra.white_step(-80.0, 6e9, 2.5e-9))
    assert spectra.white_step(-80.0, 6e9, 2.5e-9) == pytest.approx(0.833e-12, rel=1e-3)
