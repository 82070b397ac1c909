# ==============================================================================
# noise_check.py  injected noise against the budget's h2
# ==============================================================================
"""python3 -m budget.noise_check CHECK_FILE [CHECK_FILE ...]
python3 -m budget.noise_check --plan RUN_FILE GROUP HOLD_S DELAY_S DECK_FILE

Each CHECK_FILE is the jitter_check.txt of a jitter bench run with
WOLTILE_JITTER_CHECK set. The osc edges of the ring with the injected noise
give the growth of the accumulated timing error, var(x(t + m T) - x(t)) =
m D T for white FM, taken over m = 2 to 4 periods, and h2 = D f0^2.

A run with one white current into a ring node is compared with the h2 that
the budget gives for that current from the node's impulse sensitivity,
less the share that the hold takes off the current's density at the
harmonics of f0.

A run with WOLTILE_JITTER_GROUP set carries the white noise of one device
group of the earlier run, scaled up.  --plan writes its sources: one unit
Gaussian a device, held for HOLD_S from DELAY_S, and for each held node
that the device reaches a current of sign times root density, following
the ring's phase from the frozen cycle's osc edge at the earlier run's
period.  The expected h2 of the injected noise comes from the same
sensitivities with the hold's share at each harmonic, device by device.

Prints the figures and exits with 1 when the measured h2 differs from the
expected one by more than LIMIT_DB over all runs."""

import json
import math
import os
import sys

import numpy as np

from . import bench, isf, phase_noise, terminals

LIMIT_DB = 0.5
SPANS = (2, 3, 4)
KEYS = ("earlier_run", "seed", "hold_s", "settle_s", "cycles", "edge_level", "waves")
NODE_KEYS = ("node", "sigma_a")
GROUP_KEYS = ("group", "plan")
GROUP_TARGET_DBC = -76.0
GROUP_SHARE = 0.995
NODE_FLOOR = 1e-3
MATCHED_DRAWS = 200


def read_check(path):
    check = {}
    with open(path) as handle:
        for line in handle:
            words = line.split(None, 1)
            if len(words) == 2:
                check[words[0]] = words[1].strip()
    keys = KEYS + (GROUP_KEYS if "group" in check else NODE_KEYS)
    for key in keys:
        if key not in check:
            raise ValueError("%s: no %s" % (path, key))
    for key in ("hold_s", "settle_s", "edge_level") + (() if "group" in check else ("sigma_a",)):
        check[key] = float(check[key])
    check["cycles"] = int(check["cycles"])
    return check


def earlier_budget(check):
    path = os.path.join(os.path.dirname(check["earlier_run"]), "jitter_budget.json")
    with open(path) as handle:
        return json.load(handle)


# ------------------------------------------------------------------------------
# Injected current
# ------------------------------------------------------------------------------

def held_values(times, values, hold, start):
    """One value for each whole hold interval from start, taken at a time
    point inside it."""
    middle = start + (np.arange(int(math.floor((times[-1] - start) / hold))) + 0.5) * hold
    index = np.searchsorted(times, middle)
    return middle, values[np.clip(index, 0, times.size - 1)]


def budget_h2(sensitivity, carrier, phases, node, density):
    """h2 of a white current of one-sided density A^2/Hz into node, by the
    budget's own weighting."""
    rows = [(phase, node, "injected", density, 0.0) for phase in phases]
    table_phases, devices = phase_noise.device_tables(rows, [node])
    groups = phase_noise.by_source(table_phases, devices, sensitivity, carrier)
    return sum(values[0] for values in groups.values())


def harmonic_factor(phases, values, hold, carrier, count=720):
    """Share of <s^2> left by the hold's sinc^2 at the harmonics of f0."""
    grid = np.linspace(0.0, 1.0, count, endpoint=False)
    series = np.fft.rfft(isf.periodic_interpolate(phases, values, grid)) / count
    power = np.abs(series) ** 2
    power[1:] *= 2.0
    harmonics = np.arange(power.size)
    return float(np.sum(power * np.sinc(harmonics * carrier * hold) ** 2) / np.sum(power))


# ------------------------------------------------------------------------------
# Noise of one device group
# ------------------------------------------------------------------------------

def group_plan(run, group, hold, delay):
    """Sources of the white noise of a device group, scaled to about
    GROUP_TARGET_DBC at 1 MHz. The devices are taken in falling order of
    their share until GROUP_SHARE of the group's h2 is reached, and a device
leaves out the held nodes where its root density stays below NODE_FLOOR of
its largest."""
    if "frozen_edge_s" not in run:
        raise ValueError("the earlier run has no frozen_edge_s")
    _, _, _, kicks, period = bench.kicked_ring(run)
    sensitivity = isf.by_node(kicks)
    phases, devices, signs, sweep = bench.device_noise(run, sensitivity)
    carrier = 1.0 / period
    members = {device: nodes for device, nodes in devices.items()
               if phase_noise.group_of(device) == group and device not in sweep}
    if not members:
        raise ValueError("no device of group %s in the frozen noise" % group)
    shares = {}
    for device, nodes in members.items():
        groups = phase_noise.by_source(phases, {device: nodes}, sensitivity, carrier, signs=signs)
        shares[device] = groups[group][0]
    total = sum(shares.values())
    if not total > 0:
        raise ValueError("group %s adds no white noise" % group)

    kept = []
    reached = 0.0
    for device in sorted(shares, key=shares.get, reverse=True):
        if reached >= GROUP_SHARE * total:
            break
        kept.append(device)
        reached += shares[device]
    scale = 10.0 ** ((GROUP_TARGET_DBC - 10.0 * math.log10(total / 1e12)) / 10.0)

    sources = []
    for device in kept:
        nodes = {node: terminals.sign(signs, device, node) * np.sqrt(scale * white / (2.0 * hold))
                 for node, (white, _) in sorted(members[device].items())}
        largest = max(float(np.max(np.abs(values))) for values in nodes.values())
        for node, amplitude in nodes.items():
            if np.max(np.abs(amplitude)) > NODE_FLOOR * largest:
                sources.append({"device": device, "node": node, "amplitude": amplitude.tolist()})
    return {"group": group, "scale": scale, "hold_s": hold, "delay_s": delay, "period_s": period,
            "frozen_edge_s": float(run["frozen_edge_s"]), "phases": phases.tolist(), "devices": kept,
            "group_h2": total, "kept_h2": reached, "sources": sources}


def plan_vectors(plan):
    return ["v(group_%d)" % number for number in range(len(plan["devices"]))]


def plan_deck(plan):
    """ngspice lines of a plan. The phase follows the earlier run's period
    from its frozen edge, and each table wraps around the cycle."""
    origin, period = plan["frozen_edge_s"], plan["period_s"]
    lines = ["bphase_check phase_check 0 v=(time-%.12e)/%.12e-floor((time-%.12e)/%.12e)"
             % (origin, period, origin, period)]
    for number, _ in enumerate(plan["devices"]):
        lines.append("vgroup_%d group_%d 0 dc 0 trrandom(2 %.6e %.6e 1 0)"
                     % (number, number, plan["hold_s"], plan["delay_s"]))
    phases = np.array(plan["phases"])
    for source in plan["sources"]:
        number = plan["devices"].index(source["device"])
        amplitude = np.array(source["amplitude"])
        points = np.concatenate(([phases[-1] - 1.0], phases, [phases[0] + 1.0]))
        values = np.concatenate(([amplitude[-1]], amplitude, [amplitude[0]]))
        table = ", ".join("%.6f,%.6e" % pair for pair in zip(points, values))
        lines.append("binject_%d_%s 0 xdco.%s i=v(group_%d)*pwl(v(phase_check), %s)"
                     % (number, source["node"], source["node"], number, table))
    return "\n".join(lines) + "\n"


def amplitudes(plan, grid):
    """{device: {node: amplitude on grid}}, linear between the plan's phases
    as in the deck."""
    phases = np.array(plan["phases"])
    table = {}
    for source in plan["sources"]:
        values = isf.periodic_interpolate(phases, np.array(source["amplitude"]), grid)
        table.setdefault(source["device"], {})[source["node"]] = values
    return table


def expected_h2(plan, sensitivity, carrier, hold, count=720):
    """h2 of a plan's unit draws by device, without and with the hold's
    share at each harmonic of f0."""
    grid = np.linspace(0.0, 1.0, count, endpoint=False)
    plain = {}
    held = {}
    for device, nodes in amplitudes(plan, grid).items():
        weighted = np.zeros(count)
        for node, values in nodes.items():
            if node not in sensitivity:
                raise ValueError("the plan injects into %s, which has no kicks" % node)
            weighted += isf.periodic_interpolate(*sensitivity[node], grid) * values
        power = np.abs(np.fft.rfft(weighted) / count) ** 2
        power[1:] *= 2.0
        harmonics = np.arange(power.size)
        scale = carrier ** 2 / 2.0 * 2.0 * hold
        plain[device] = scale * float(np.sum(power))
        held[device] = scale * float(np.sum(power * np.sinc(harmonics * carrier * hold) ** 2))
    return plain, held


# ------------------------------------------------------------------------------
# Timing error of the ring
# ------------------------------------------------------------------------------

def growth(edges, spans=SPANS):
    """Mean over the spans m of var(x(t + m T) - x(t)) / m, the timing error
    variance a period, with the ring's mean period."""
    period = (edges[-1] - edges[0]) / (edges.size - 1)
    error = edges - edges[0] - period * np.arange(edges.size)
    variances = np.array([np.var(error[span:] - error[:-span]) / span for span in spans])
    return period, float(np.mean(variances))


def calibration(count, spans=SPANS, draws=2000):
    """Mean and spread of growth() over random walks of count edges with unit
    variance a period. Removing the mean period takes a little off each
    span's variance."""
    generator = np.random.default_rng(0)
    values = [growth(np.cumsum(1.0 + generator.standard_normal(count)), spans)[1] for _ in range(draws)]
    return float(np.mean(values)), float(np.std(values))


def predicted_error(edges, times, charges, phases, values):
    """Timing error that the recorded charges give through the impulse
    sensitivity, at each edge from one period after the charges."""
    before = np.searchsorted(edges, times) - 1
    inside = (before >= 0) & (before + 1 < edges.size)
    times, charges, before = times[inside], charges[inside], before[inside]
    phase = (times - edges[before]) / (edges[before + 1] - edges[before])
    shifts = charges * isf.periodic_interpolate(phases, values, phase)
    settled = before + 2
    total = np.zeros(edges.size)
    np.add.at(total, np.clip(settled, 0, edges.size - 1), np.where(settled < edges.size, shifts, 0.0))
    return np.cumsum(total)


def matched_mean(edges, middle, sources, period, bias, carrier, draws=MATCHED_DRAWS):
    """Mean of the matched h2 over fresh unit draws in place of the recorded
    ones, with the run's own edges. sources are (device, amplitude times
    hold a hold interval, phases, sensitivities)."""
    generator = np.random.default_rng(0)
    devices = sorted({source[0] for source in sources})
    count = np.arange(edges.size)
    values = []
    for _ in range(draws):
        fresh = {device: generator.standard_normal(middle.size) for device in devices}
        predicted = np.zeros(edges.size)
        for device, charge, phases, sensitivities in sources:
            predicted += predicted_error(edges, middle, fresh[device] * charge, phases, sensitivities)
        values.append(growth(edges[0] + period * count + predicted)[1] / bias / period * carrier ** 2)
    return float(np.mean(values))


def check_run(check):
    result = earlier_budget(check)
    dco = result["dco"]
    node = check["node"]
    if node not in dco["nodes"]:
        raise ValueError("the earlier run has no kicks on %s" % node)
    phases = np.array(dco["nodes"][node]["phases"])
    values = np.array(dco["nodes"][node]["sensitivity_s_per_c"])
    sensitivity = {node: (phases, values)}
    carrier = dco["carrier_hz"]

    waves = isf.read_wrdata(check["waves"], ("osc", "injected"))
    edges = isf.rising_edges(waves["time"], waves["osc"], check["edge_level"])
    edges = edges[edges > check["settle_s"]]
    if edges.size < 100:
        raise ValueError("%d osc edges after the settling time, at least 100 needed" % edges.size)
    middle, samples = held_values(waves["time"], waves["injected"], check["hold_s"], check["settle_s"])
    sigma = float(np.std(samples))
    hold = check["hold_s"]

    period, variance = growth(edges)
    bias, spread = calibration(edges.size)
    measured = variance / bias / period * carrier ** 2
    frozen = np.array(dco["frozen_phases"])
    nominal = budget_h2(sensitivity, carrier, frozen, node, 2.0 * check["sigma_a"] ** 2 * hold)
    realised = budget_h2(sensitivity, carrier, frozen, node, 2.0 * sigma ** 2 * hold)
    factor = harmonic_factor(phases, values, hold, carrier)

    count = np.arange(edges.size)
    predicted = predicted_error(edges, middle, samples * hold, phases, values)
    predicted_variance = growth(edges[0] + period * count + predicted)[1]
    residual = edges - predicted
    residual = residual - np.polyval(np.polyfit(count, residual, 1), count)
    return {
        "label": "node %s" % node, "node": node, "seed": check["seed"], "edges": int(edges.size), "period_s": period,
        "sigma_nominal_a": check["sigma_a"], "sigma_realised_a": sigma, "hold_s": hold,
        "measured_h2": measured, "budget_h2": nominal, "budget_h2_realised": realised,
        "harmonic_factor": factor, "matched_h2": predicted_variance / bias / period * carrier ** 2,
        "residual_rms_s": float(np.std(residual)),
        "relative_error": spread / bias,
    }


def check_group(check):
    result = earlier_budget(check)
    dco = result["dco"]
    with open(check["plan"]) as handle:
        plan = json.load(handle)
    if plan["group"] != check["group"]:
        raise ValueError("the plan is of group %s, not %s" % (plan["group"], check["group"]))
    sensitivity = {node: (np.array(values["phases"]), np.array(values["sensitivity_s_per_c"]))
                   for node, values in dco["nodes"].items()}
    carrier = dco["carrier_hz"]
    hold = check["hold_s"]
    names = ["osc"] + ["group_%d" % number for number in range(len(plan["devices"]))]

    waves = isf.read_wrdata(check["waves"], names)
    edges = isf.rising_edges(waves["time"], waves["osc"], check["edge_level"])
    edges = edges[edges > check["settle_s"]]
    if edges.size < 100:
        raise ValueError("%d osc edges after the settling time, at least 100 needed" % edges.size)
    period, variance = growth(edges)
    bias, spread = calibration(edges.size)
    measured = variance / bias / period * carrier ** 2

    plain, held = expected_h2(plan, sensitivity, carrier, hold)
    draws = {}
    for number, device in enumerate(plan["devices"]):
        middle, samples = held_values(waves["time"], waves["group_%d" % number], hold, check["settle_s"])
        draws[device] = samples
    realised = {device: float(np.var(samples)) for device, samples in draws.items()}
    expected_plain = sum(plain[device] * realised[device] for device in plain)
    expected_held = sum(held[device] * realised[device] for device in held)

    modulation = ((middle - plan["frozen_edge_s"]) / plan["period_s"]) % 1.0
    count = np.arange(edges.size)
    predicted = np.zeros(edges.size)
    phases = np.array(plan["phases"])
    charges = []
    for source in plan["sources"]:
        amplitude = isf.periodic_interpolate(phases, np.array(source["amplitude"]), modulation)
        predicted += predicted_error(edges, middle, draws[source["device"]] * amplitude * hold,
                                     *sensitivity[source["node"]])
        charges.append((source["device"], amplitude * hold, *sensitivity[source["node"]]))
    predicted_variance = growth(edges[0] + period * count + predicted)[1]
    residual = edges - predicted
    residual = residual - np.polyval(np.polyfit(count, residual, 1), count)
    lock = ((edges - plan["frozen_edge_s"]) / plan["period_s"] + 0.5) % 1.0 - 0.5
    return {
        "label": "group %s" % plan["group"], "seed": check["seed"], "edges": int(edges.size), "period_s": period,
        "measured_h2": measured, "budget_h2": plan["scale"] * plan["kept_h2"],
        "budget_h2_realised": expected_plain, "harmonic_factor": expected_held / expected_plain,
        "matched_h2": predicted_variance / bias / period * carrier ** 2,
        "matched_mean_h2": matched_mean(edges, middle, charges, period, bias, carrier)
        * float(np.mean(list(realised.values()))),
        "residual_rms_s": float(np.std(residual)), "relative_error": spread / bias,
        "sigma_realised_a": math.sqrt(float(np.mean(list(realised.values())))), "sigma_nominal_a": 1.0,
        "devices": len(plan["devices"]), "kept_share": plan["kept_h2"] / plan["group_h2"],
        "scale": plan["scale"], "lock_drift_cycles": float(np.ptp(lock)),
    }


def combine(results):
    weights = np.array([result["edges"] for result in results], dtype=float)
    mean = lambda key: float(np.sum(weights * [result[key] for result in results]) / np.sum(weights))
    keys = ["measured_h2", "budget_h2", "budget_h2_realised", "matched_h2", "harmonic_factor"]
    if all("matched_mean_h2" in result for result in results):
        keys.append("matched_mean_h2")
    return {key: mean(key) for key in keys}, int(np.sum(weights))


def db(value):
    return 10.0 * math.log10(value)


def plan_main(arguments):
    if len(arguments) != 5:
        sys.stderr.write(__doc__)
        return 2
    run_file, group, hold, delay, deck = arguments
    plan = group_plan(bench.read_run(run_file), group, float(hold), float(delay))
    with open(os.path.splitext(deck)[0] + ".json", "w") as handle:
        json.dump(plan, handle, indent=1)
    with open(deck, "w") as handle:
        handle.write(plan_deck(plan))
    print("plan = %s" % (os.path.splitext(deck)[0] + ".json"))
    print("vectors = %s" % " ".join(plan_vectors(plan)))
    print("scale = %.6g" % plan["scale"])
    print("devices = %d" % len(plan["devices"]))
    return 0


def report(label, results):
    seeds = [result["seed"] for result in results]
    if len(set(seeds)) != len(seeds):
        raise ValueError("runs of the same seed draw the same noise: %s" % ", ".join(seeds))
    for result in results:
        print("%s seed %s: %d edges, sigma %.4g (nominal %.4g), measured h2 %.4g Hz, budget %.4g Hz "
              "(realised sigma %.4g Hz), matched to the recorded noise %.4g Hz, residual %.3g fs rms"
              % (label, result["seed"], result["edges"], result["sigma_realised_a"],
                 result["sigma_nominal_a"], result["measured_h2"], result["budget_h2"],
                 result["budget_h2_realised"], result["matched_h2"], result["residual_rms_s"] * 1e15))
        if "devices" in result:
            print("%s seed %s: %d devices, %.4f of the group's h2, scale %.4g, lock drift %.4f cycles"
                  % (label, result["seed"], result["devices"], result["kept_share"], result["scale"],
                     result["lock_drift_cycles"]))
    totals, edges = combine(results)
    expected = totals["budget_h2_realised"] * totals["harmonic_factor"]
    difference = db(totals["measured_h2"]) - db(expected)
    prefix = "check_" + label.replace(" ", "_") + "_"
    print(prefix + "edges = %d" % edges)
    print(prefix + "measured_dbc_1mhz = %.2f" % db(totals["measured_h2"] / 1e12))
    print(prefix + "budget_dbc_1mhz = %.2f" % db(totals["budget_h2"] / 1e12))
    print(prefix + "realised_dbc_1mhz = %.2f" % db(totals["budget_h2_realised"] / 1e12))
    print(prefix + "matched_dbc_1mhz = %.2f" % db(totals["matched_h2"] / 1e12))
    print(prefix + "hold_factor_db = %.3f" % db(totals["harmonic_factor"]))
    print(prefix + "expected_dbc_1mhz = %.2f" % db(expected / 1e12))
    spread = math.sqrt(sum(result["relative_error"] ** 2 * result["edges"] ** 2 for result in results)) / edges
    print(prefix + "statistical_db = %.2f" % db(1.0 + spread))
    print(prefix + "difference_db = %.2f" % difference)
    if "matched_mean_h2" in totals:
        # the matched figure of fresh draws takes the draw's own chance out
        print(prefix + "matched_mean_dbc_1mhz = %.2f" % db(totals["matched_mean_h2"] / 1e12))
        print(prefix + "measured_less_matched_db = %.2f" % (db(totals["measured_h2"]) - db(totals["matched_h2"])))
        print(prefix + "matched_mean_less_expected_db = %.2f" % (db(totals["matched_mean_h2"]) - db(expected)))
    return abs(difference) <= LIMIT_DB


def main(arguments):
    if arguments and arguments[0] == "--plan":
        return plan_main(arguments[1:])
    if not arguments:
        sys.stderr.write(__doc__)
        return 2
    labels = {}
    for path in arguments:
        check = read_check(path)
        result = check_group(check) if "group" in check else check_run(check)
        labels.setdefault(result["label"], []).append(result)
    agreed = [report(label, results) for label, results in labels.items()]
    return 0 if all(agreed) else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
