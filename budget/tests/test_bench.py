# ==============================================================================
# test_bench.py  jitter bench run file and noise sizes
# ==============================================================================
import math
import os
import re

import pytest

from budget import bench, noise_sizes, spectra


@pytest.mark.parametrize("name", ["jitter_garbled.run", "jitter_no_kicked.run", "empty.data"])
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


def test_draw_formula_of_the_docstring():
    # sigma_w^2 = h T / f0^2 with h = L(1 MHz) (1 MHz)^2
    assert "sigma_w^2 = h * T / f0^2" in noise_sizes.__doc__
    h = 10 ** (-80 / 10) * 1e12
    assert math.sqrt(h * 2.5e-9 / 6e9 ** 2) == pytest.approx(spectra.white_step(-80.0, 6e9, 2.5e-9))
    assert spectra.white_step(-80.0, 6e9, 2.5e-9) == pytest.approx(0.833e-12, rel=1e-3)
