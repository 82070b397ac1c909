# ==============================================================================
# plot_phase_step.py  model against transistors on start and phase step
# ==============================================================================
"""Generates doc/phase_step.png from one loop bench run: the time error per
reference cycle of the transistor loop (loop_trace.csv) against the model's
free run and its run with the phase step (model_trace.csv), with the figures
that the bench printed.

Usage: python3 doc/plots/plot_phase_step.py LOOP_TRACE MODEL_TRACE COMMAND_LOG OUT.png "run label"
"""
import csv
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

PERIOD_NS = 2.5


def read_columns(path, names):
    rows = []
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not set(names) <= set(reader.fieldnames):
            raise SystemExit(f"{path}: no columns {', '.join(names)}")
        for row in reader:
            rows.append([row[name] for name in names])
    return rows


def trace(rows):
    """Cycles from 1 with a time error, as (cycle, dt_ps, code)."""
    result = []
    for cycle, (dt, code) in enumerate(rows, start=1):
        if dt != "":
            result.append((cycle, float(dt), int(code)))
    if len(result) < 2:
        raise SystemExit("fewer than two cycles with a time error")
    return result


def read_figures(path, names):
    with open(path) as handle:
        text = handle.read()
    figures = {}
    for name in names:
        match = re.search(rf"^{name} = (\S+)$", text, re.MULTILINE)
        if match is None:
            raise SystemExit(f"{path}: no figure {name}")
        figures[name] = float(match.group(1))
    return figures


def main():
    if len(sys.argv) != 6:
        raise SystemExit(__doc__)
    loop_path, model_path, log_path, output, label = sys.argv[1:]
    transistor = trace(read_columns(loop_path, ["dt_ps", "code"]))
    free = trace(read_columns(model_path, ["dt_ps", "code"]))
    stepped = trace([row for row in read_columns(model_path, ["dt_stepped_ps", "code_stepped"])])
    figures = read_figures(log_path, ["cycles", "start_crossing_cycle", "start_approach_error_pct",
                                      "lock_step_ps", "lock_step_cycle",
                                      "lock_step_peak_error_pct", "step_error_pct"])
    cycles = int(figures["cycles"])
    crossing = int(figures["start_crossing_cycle"])
    step_cycle = int(figures["lock_step_cycle"])

    figure, (start, step) = plt.subplots(1, 2, figsize=(10.5, 4.6), gridspec_kw={"width_ratios": [3, 2]})

    # start, from preset codes and the first time error
    start.plot([row[0] * PERIOD_NS for row in transistor if row[0] <= cycles],
               [row[1] for row in transistor if row[0] <= cycles], marker="o", markersize=3, label="transistor loop")
    start.plot([row[0] * PERIOD_NS for row in free if row[0] <= cycles],
               [row[1] for row in free if row[0] <= cycles], marker="s", markersize=3, linestyle="--",
               label="model")
    start.axvspan(PERIOD_NS, crossing * PERIOD_NS, color="0.92", label="compared")
    start.axhline(0.0, color="grey", linewidth=0.5)
    start.set_xlabel("time after the ring fires (ns)")
    start.set_ylabel("time error (ps)")
    start.set_title(f"approach: largest difference {figures['start_approach_error_pct']:.2f} % of the first error",
                    fontsize=9)
    start.legend(fontsize=8)

    # phase step in lock; the model's step run replays the transistor logic's
    # decisions up to the step and meets it at the transistor's time error
    first = step_cycle - 4
    step.plot([(row[0] - step_cycle) * PERIOD_NS for row in transistor if row[0] >= first],
              [row[1] for row in transistor if row[0] >= first], marker="o", markersize=3, label="transistor loop")
    step.plot([(row[0] - step_cycle) * PERIOD_NS for row in stepped if row[0] >= step_cycle],
              [row[1] for row in stepped if row[0] >= step_cycle], marker="s", markersize=3, linestyle="--",
              label="model from the transistor logic's state")
    step.axvspan(PERIOD_NS, (transistor[-1][0] - step_cycle) * PERIOD_NS, color="0.92", label="compared")
    step.axhline(0.0, color="grey", linewidth=0.5)
    step.set_xlabel(f"time after the step at cycle {step_cycle} (ns)")
    step.set_title(f"{figures['lock_step_ps']:.1f} ps step: largest difference "
                   f"{figures['lock_step_peak_error_pct']:.2f} % of the step", fontsize=9)
    step.legend(fontsize=8)

    figure.suptitle(f"{label}, step_error_pct = {figures['step_error_pct']:.2f}", fontsize=9)
    figure.tight_layout(rect=(0, 0, 1, 0.95))
    figure.savefig(output, dpi=90)


if __name__ == "__main__":
    main()
