# ==============================================================================
# plot_tuning.py  DCO tuning curves by band and corner
# ==============================================================================
"""Generates doc/tuning_curves.png from the tuning.csv files of dco bench
runs: the frequency of every band with no fine load and with all 63, at
0 and 105 C, one panel a corner.

Usage: python3 doc/plots/plot_tuning.py OUT.png "run label" CORNER=RUN_DIR ...

RUN_DIR is the --out folder of `signoff sim ... dco --corner CORNER`.
"""
import csv
import glob
import os
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

BANDS = 64
FINE_ENDS = (0, 63)


def read_tuning(path):
    points = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames != ["band", "fine", "temp_c", "frequency_ghz"]:
            raise SystemExit(f"{path}: header is not band,fine,temp_c,frequency_ghz")
        for row in reader:
            try:
                key = (int(row["band"]), int(row["fine"]))
                temp = float(row["temp_c"])
                frequency = float(row["frequency_ghz"])
            except (TypeError, ValueError):
                raise SystemExit(f"{path}: garbled row {row}")
            if not 0.1 < frequency < 100.0:
                raise SystemExit(f"{path}: frequency {frequency} GHz out of range")
            points[key] = (temp, frequency)
    for band in range(BANDS):
        for fine in FINE_ENDS:
            if (band, fine) not in points:
                raise SystemExit(f"{path}: no point for band {band}, fine code {fine}")
    return points


def corner_runs(run_dir, corner):
    paths = sorted(glob.glob(os.path.join(run_dir, "spec", "dco", f"{corner}_temp_*", "tuning.csv")))
    if len(paths) != 2:
        raise SystemExit(f"{run_dir}: {len(paths)} tuning.csv files for {corner}, not 2 (0 and 105 C)")
    runs = []
    supplies = set()
    for path in paths:
        header = os.path.join(os.path.dirname(path), "header.spice")
        with open(header) as handle:
            match = re.search(r"^\.param vdd=(\S+)$", handle.read(), re.MULTILINE)
        if match is None:
            raise SystemExit(f"{header}: no vdd")
        supplies.add(float(match.group(1)))
        points = read_tuning(path)
        temps = {temp for temp, _ in points.values()}
        if len(temps) != 1:
            raise SystemExit(f"{path}: more than one temperature")
        runs.append((temps.pop(), points))
    if len(supplies) != 1:
        raise SystemExit(f"{run_dir}: the two temperatures ran at different supplies")
    return supplies.pop(), sorted(runs)


def main():
    if len(sys.argv) < 4:
        raise SystemExit(__doc__)
    output, label = sys.argv[1:3]
    corners = []
    for word in sys.argv[3:]:
        corner, _, run_dir = word.partition("=")
        if not run_dir:
            raise SystemExit(f"'{word}' is not CORNER=RUN_DIR")
        corners.append((corner, corner_runs(run_dir, corner)))

    figure, axes = plt.subplots(1, len(corners), sharey=True, figsize=(8.9, 5.6), squeeze=False)
    bands = list(range(BANDS))
    colours = {0.0: "C0", 105.0: "C3"}
    for axis, (corner, (supply, runs)) in zip(axes[0], corners):
        for temp, points in runs:
            colour = colours.get(temp, "C2")
            fast = [points[(band, 0)][1] for band in bands]
            slow = [points[(band, 63)][1] for band in bands]
            axis.fill_between(bands, slow, fast, color=colour, alpha=0.25, linewidth=0)
            axis.plot(bands, fast, color=colour, linewidth=1.0, label=f"{temp:g} °C, fine 0")
            axis.plot(bands, slow, color=colour, linewidth=1.0, linestyle="--", label=f"{temp:g} °C, fine 63")
        for limit in (3.2, 6.0):
            axis.axhline(limit, color="grey", linewidth=0.6, linestyle=":")
        axis.set_title(f"{corner}, {supply:.3f} V", fontsize=9)
        axis.set_xlabel("band")
        axis.set_xlim(0, BANDS - 1)
        axis.grid(True, linewidth=0.3)
    axes[0][0].set_ylabel("frequency (GHz)")
    axes[0][0].legend(fontsize=7, loc="upper left")
    figure.suptitle(label, fontsize=9)
    figure.text(0.01, 0.01, "schematic (dco bench), every band at fine codes 0 and 63, "
                "3.2 and 6.0 GHz dotted", fontsize=8)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(output, dpi=90)


if __name__ == "__main__":
    main()
