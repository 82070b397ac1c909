# ==============================================================================
# bench.py  jitter budget from one run of the jitter bench
# ==============================================================================
"""python3 -m budget.bench RUN_FILE

Reads the key-value file that benches/jitter.tcl writes, prints the figures
as "name = value" lines and writes jitter_budget.json beside the run file.
The ring's figure of merit is printed beside the ring bound at the run's
temperature and its margin to it, which is negative when the estimate beats
the bound."""

import json
import math
import os
import sys

import numpy as np

from . import edges, isf, loop, phase_noise, sigma_delta, terminals

REFERENCE_FLOOR_DBC = -150.0
NODES = ("ring1", "ring2", "ring3", "vring")
VECTORS = ("osc", "ring1", "ring2", "ring3", "vring", "vbp", "vgate", "armed_n",
           "fire", "fire_n", "stop_n", "run_n", "run", "supply_current")
FOM_OFFSET_HZ = 1e6


def read_run(path):
    run = {}
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            words = line.split(None, 1)
            if not words:
                continue
            if len(words) != 2:
                raise ValueError("%s:%d: expected a key and a value, got %r" % (path, number, line.strip()))
            run[words[0]] = words[1].strip()
    for key in ("band", "fine", "f_ring_hz", "fine_gain_hz", "vdd", "edge_level", "opening_from_s"):
        if key not in run:
            raise ValueError("%s: no %s" % (path, key))
        try:
            value = float(run[key])
        except ValueError:
            raise ValueError("%s: %s is not a number: %r" % (path, key, run[key])) from None
        if not math.isfinite(value) or value <= 0:
            raise ValueError("%s: %s must be positive, got %r" % (path, key, run[key]))
        run[key] = value
    if "temperature_c" not in run:
        raise ValueError("%s: no temperature_c" % path)
    try:
        run["temperature_c"] = float(run["temperature_c"])
    except ValueError:
        raise ValueError("%s: temperature_c is not a number: %r" % (path, run["temperature_c"])) from None
    if not -273.15 < run["temperature_c"] < 1000.0:
        raise ValueError("%s: temperature_c out of range: %r" % (path, run["temperature_c"]))
    for key in ("kicked", "kicks", "noise", "bias", "netlist"):
        if key not in run:
            raise ValueError("%s: no %s" % (path, key))
    return run


# ------------------------------------------------------------------------------
# DCO from the bench run
# ------------------------------------------------------------------------------

def ring_power(kicked, edges, start, stop, vdd):
    """Mean power from the DCO supply over the whole periods between the
    first and last osc rising edge in [start, stop), W."""
    inside = edges[(edges >= start) & (edges < stop)]
    if inside.size < 3:
        raise ValueError("%d osc edges in the opening cycles, at least 3 needed" % inside.size)
    times = kicked["time"]
    within = (times > inside[0]) & (times < inside[-1])
    grid = np.concatenate(([inside[0]], times[within], [inside[-1]]))
    current = np.interp(grid, times, kicked["supply_current"])
    power = -vdd * float(np.trapezoid(current, grid)) / (inside[-1] - inside[0])
    if not math.isfinite(power) or power <= 0:
        raise ValueError("the DCO supply delivers no power in the opening cycles (%r W)" % power)
    return power


def kicked_ring(run):
    """Waves, kick plan, osc edges, kicks and reference period of the
    kicked ring."""
    kicked = isf.read_wrdata(run["kicked"], VECTORS)
    plan = isf.read_plan(run["kicks"])
    edges = isf.rising_edges(kicked["time"], kicked["osc"], run["edge_level"])
    kicks, period = isf.kick_shifts(edges, plan, run["opening_from_s"])
    return kicked, plan, edges, kicks, period


def device_noise(run, sensitivity):
    """Frozen phases, device tables, terminal signs and the bias sweep,
    whose devices the budget weights apart."""
    rows = phase_noise.read_noise(run["noise"])
    phases, devices = phase_noise.device_tables(rows, [node for node in NODES if node in sensitivity])
    sweep = phase_noise.read_bias(run["bias"])
    with open(run["netlist"]) as handle:
        signs = terminals.device_signs(handle.read())
    return phases, devices, signs, sweep


def dco_noise(run):
    kicked, plan, edges, kicks, period = kicked_ring(run)
    drift = isf.tail_drift(edges, plan, period)
    sensitivity = isf.by_node(kicks)
    unkicked = (kicked["time"] >= run["opening_from_s"]) & (kicked["time"] < plan[0][0])
    reference = {name: values[unkicked] for name, values in kicked.items()}

    power = ring_power(kicked, edges, run["opening_from_s"], plan[0][0], run["vdd"])

    result = {"period_s": period, "carrier_hz": 1.0 / period, "tail_drift_s": drift, "ring_power_w": power,
              "nodes": {}, "kicks": []}
    for node, (phases, values) in sensitivity.items():
        capacitance = isf.node_capacitance(kicks, kicked, node, period)
        swing = float(np.ptp(reference[node]))
        gamma_rms, gamma_dc = isf.gamma(phases, values, period, capacitance * swing)
        result["nodes"][node] = {"capacitance_f": capacitance, "swing_v": swing,
                                 "gamma_rms": gamma_rms, "gamma_dc": gamma_dc,
                                 "phases": phases.tolist(), "sensitivity_s_per_c": values.tolist()}
    for kick in kicks:
        result["kicks"].append({"time_s": kick.time, "node": kick.node, "charge_c": kick.charge,
                                "phase": kick.phase, "shift_s": kick.shift})
    ratio, pairs = isf.linearity(kicks)
    result["linearity_ratio"] = ratio
    result["linearity_pairs"] = pairs
    largest = max(abs(kick.shift) / period * 2.0 * math.pi for kick in kicks)
    result["largest_kick_phase_rad"] = largest

    phases, devices, signs, sweep = device_noise(run, sensitivity)
    groups = phase_noise.by_source(phases, devices, sensitivity, 1.0 / period, signs=signs, skip=sweep)
    result["frozen_phases"] = phases.tolist()
    result["groups"] = {name: {"h2": h2, "h3": h3} for name, (h2, h3) in groups.items()}
    if "vring" not in sensitivity:
        raise ValueError("no vring kicks, so the bias cannot be weighted")
    result["vring_sensitivity_dc"] = float(np.mean(isf.periodic_interpolate(
        *sensitivity["vring"], np.linspace(0.0, 1.0, 720, endpoint=False))))
    result["bias_sweep"] = {device: [grid.tolist(), density.tolist()] for device, (grid, density) in sweep.items()}
    return result


def bias_sweep(dco):
    return {device: (np.array(grid), np.array(density)) for device, (grid, density) in dco["bias_sweep"].items()}


def bias_level(dco, frequencies):
    return phase_noise.bias_level(frequencies, bias_sweep(dco), dco["vring_sensitivity_dc"], dco["carrier_hz"])


def total(groups, names=None):
    h2 = sum(values["h2"] for name, values in groups.items() if names is None or name in names)
    h3 = sum(values["h3"] for name, values in groups.items() if names is None or name in names)
    return h2, h3


# ------------------------------------------------------------------------------
# Loop budget
# ------------------------------------------------------------------------------

def build_loop(dco, fine_gain_hz, ratio=15):
    """The loop at 6.0 GHz with every source of the budget."""
    model = loop.Loop(ratio=ratio, fine_gain_hz=fine_gain_hz)
    closed = [name for name in dco["groups"] if name not in ("header", "bias")]
    for name, names in (("dco_closed", closed), ("bias", ["header", "bias"])):
        h2, h3 = total(dco["groups"], names)
        if h2 > 0:
            model.add_dco(name, white_1mhz=10.0 * math.log10(h2 / 1e12),
                          flicker_1mhz=10.0 * math.log10(h3 / 1e18) if h3 > 0 else None)
    model.add_dco_level("bias", lambda frequencies: bias_level(dco, frequencies))
    relative = fine_gain_hz / model.carrier
    model.add_pattern("sigma_delta", sigma_delta.worst_pattern(ratio, relative))
    model.add_reference("reference", REFERENCE_FLOOR_DBC)
    model.add_input("arbiters", edges.chain_jitter(edges.ARBITER_GATES))
    model.add_input("divider", edges.chain_jitter(edges.DIVIDER_GATES))
    return model


def budget(run):
    dco = dco_noise(run)
    model = build_loop(dco, run["fine_gain_hz"])
    rms, parts, sigma = model.jitter()
    h2, h3 = total(dco["groups"])
    white = 10.0 * math.log10(h2 / 1e12)
    fom, bound, margin = phase_noise.ring_figures({name: (values["h2"], values["h3"]) for name, values
                                                   in dco["groups"].items()}, dco["carrier_hz"],
                                                  dco["ring_power_w"], run["temperature_c"], FOM_OFFSET_HZ)
    result = {
        "run": {key: value for key, value in run.items()},
        "dco": dco,
        "rms_s": rms,
        "parts_s": parts,
        "sigma_dt_s": sigma,
        "tres_s": loop.TRES_RATIO * sigma,
        "bandwidth_hz": model.bandwidth(sigma),
        "dco_white_dbc_1mhz": white,
        "ring_power_w": dco["ring_power_w"],
        "temperature_c": run["temperature_c"],
        "ring_fom_db": fom,
        "ring_fom_bound_db": bound,
        "ring_fom_margin_db": margin,
        "dco_flicker_dbc_1mhz": 10.0 * math.log10(h3 / 1e18) if h3 > 0 else None,
        "dco_flicker_corner_hz": phase_noise.corner(h2, h3),
        "bias_dbc_10khz": 10.0 * math.log10(float(bias_level(dco, np.array([1e4]))[0])),
        "bias_dbc_1mhz": 10.0 * math.log10(float(bias_level(dco, np.array([1e6]))[0])),
        "sigma_delta_s": sigma_delta.worst_pattern(15, run["fine_gain_hz"] / model.carrier),
        "reference_white_s": math.sqrt(model.reference_variance()),
        "arbiters_s": edges.chain_jitter(edges.ARBITER_GATES),
        "divider_s": edges.chain_jitter(edges.DIVIDER_GATES),
        "fine_gain_hz": run["fine_gain_hz"],
    }
    return result


def figures(result):
    lines = []
    ps = lambda value: value * 1e12
    lines.append("rms_ps = %.3f" % ps(result["rms_s"]))
    for name, value in result["parts_s"].items():
        lines.append("%s_ps = %.3f" % (name, ps(value)))
    lines.append("sigma_dt_ps = %.3f" % ps(result["sigma_dt_s"]))
    lines.append("tres_ps = %.3f" % ps(result["tres_s"]))
    lines.append("loop_bandwidth_mhz = %.3f" % (result["bandwidth_hz"] / 1e6))
    lines.append("fine_gain_mhz = %.3f" % (result["fine_gain_hz"] / 1e6))
    dco = result["dco"]
    lines.append("f_ring_ghz = %.4f" % (dco["carrier_hz"] / 1e9))
    lines.append("dco_white_dbc_1mhz = %.2f" % result["dco_white_dbc_1mhz"])
    if result["dco_flicker_dbc_1mhz"] is not None:
        lines.append("dco_flicker_dbc_1mhz = %.2f" % result["dco_flicker_dbc_1mhz"])
    lines.append("dco_flicker_corner_khz = %.2f" % (result["dco_flicker_corner_hz"] / 1e3))
    lines.append("ring_power_mw = %.3f" % (result["ring_power_w"] * 1e3))
    lines.append("ring_fom_db = %.2f" % result["ring_fom_db"])
    lines.append("ring_fom_bound_db = %.2f" % result["ring_fom_bound_db"])
    lines.append("ring_fom_margin_db = %.2f" % result["ring_fom_margin_db"])
    for name, values in sorted(dco["groups"].items()):
        lines.append("dco_%s_white_dbc_1mhz = %.2f" % (name, 10.0 * math.log10(values["h2"] / 1e12)))
        if values["h3"] > 1e-12:
            lines.append("dco_%s_flicker_dbc_1mhz = %.2f" % (name, 10.0 * math.log10(values["h3"] / 1e18)))
    lines.append("dco_bias_filtered_dbc_10khz = %.2f" % result["bias_dbc_10khz"])
    lines.append("dco_bias_filtered_dbc_1mhz = %.2f" % result["bias_dbc_1mhz"])
    for node, values in sorted(dco["nodes"].items()):
        if node == "vring":
            continue
        lines.append("%s_gamma_rms = %.4f" % (node, values["gamma_rms"]))
        lines.append("%s_gamma_dc = %.4f" % (node, values["gamma_dc"]))
        lines.append("%s_capacitance_ff = %.1f" % (node, values["capacitance_f"] * 1e15))
    lines.append("vring_delay_ps_per_pc = %.3f" % (dco["vring_sensitivity_dc"] * 1e-12 * 1e12))
    lines.append("kick_linearity = %.4f" % (dco["linearity_ratio"] / 2.0))
    lines.append("kick_largest_mrad = %.3f" % (dco["largest_kick_phase_rad"] * 1e3))
    lines.append("kicks = %d" % len(dco["kicks"]))
    lines.append("frozen_points = %d" % len(dco["frozen_phases"]))
    lines.append("reference_drift_fs = %.3f" % (dco["tail_drift_s"] * 1e15))
    lines.append("rms_ps is an estimate from simulated sensitivities and device noise: ngspice has no "
                 "periodic noise analysis and its devices are silent in transient, so the ring's noise "
                 "comes from charge kicks and .noise at frozen points of its cycle, and the arbiter and "
                 "divider noise from a kT/C estimate")
    return "\n".join(lines)


def main(arguments):
    if len(arguments) != 1:
        sys.stderr.write(__doc__)
        return 2
    run = read_run(arguments[0])
    result = budget(run)
    with open(os.path.join(os.path.dirname(arguments[0]), "jitter_budget.json"), "w") as handle:
        json.dump(result, handle, indent=1, default=float)
    print(figures(result))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
