# ==============================================================================
# plot_phase_step.py  model against transistors on the phase step
# ==============================================================================
"""Generates doc/phase_step.png from one loop bench run: the time error per
reference cycle of the transistor loop (loop_trace.csv) and of the model
started from the same preset and first error (model_trace.csv), with the
quarter times and step_error_pct that the bench printed.

Usage: python3 doc/plots/plot_phase_step.py LOOP_TRACE MODEL_TRACE COMMAND_LOG OUT.png "run label"
"""
import csv
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt


def read_trace(path):
    rows = []
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"t_ref_ns", "dt_ps", "code"} <= set(reader.fieldnames):
            raise SystemExit(f"{path}: no t_ref_ns, dt_ps and code columns")
        for row in reader:
            if row["dt_ps"] == "":
                continue
            rows.append((float(row["t_ref_ns"]), float(row["dt_ps"]), int(row["code"])))
    if len(rows) < 2:
        raise SystemExit(f"{path}: fewer than two cycles with a time error")
    return rows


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
    transistor = read_trace(loop_path)
    model = read_trace(model_path)
    figures = read_figures(log_path, ["quarter_time_ns", "quarter_time_model_ns", "step_error_pct"])

    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=(8.9, 5.6),
                                          gridspec_kw={"height_ratios": [3, 1]})
    first = transistor[0]
    band = abs(first[1]) / 4.0
    upper.axhspan(-band, band, color="0.9", label="quarter of the first error")
    upper.plot([row[0] for row in transistor], [row[1] for row in transistor], marker="o", markersize=3,
               label="transistor loop")
    upper.plot([row[0] for row in model], [row[1] for row in model], marker="s", markersize=3,
               linestyle="--", label="model")
    for name, colour in (("quarter_time_ns", "C0"), ("quarter_time_model_ns", "C1")):
        upper.axvline(first[0] + figures[name], color=colour, linewidth=0.8, linestyle=":")
    upper.axhline(0.0, color="grey", linewidth=0.5)
    upper.set_ylabel("time error (ps)")
    upper.legend(fontsize=8)
    upper.set_title(label, fontsize=9)

    lower.step([row[0] for row in transistor], [row[2] for row in transistor], where="post", label="transistor loop")
    lower.step([row[0] for row in model], [row[2] for row in model], where="post", linestyle="--", label="model")
    lower.set_yticks([-3, -1, 1, 3])
    lower.set_ylabel("TDC code")
    lower.set_xlabel("time after the ring fires (ns)")

    figure.text(0.01, 0.01,
                f"quarter time {figures['quarter_time_ns']:.3f} ns (transistors), "
                f"{figures['quarter_time_model_ns']:.3f} ns (model), "
                f"step_error_pct = {figures['step_error_pct']:.2f}",
                fontsize=8)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(output, dpi=90)


if __name__ == "__main__":
    main()
