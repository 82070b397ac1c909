# ==============================================================================
# plot_lock.py  lock transient plot from a loop bench trace
# ==============================================================================
"""Generates doc/lock_transient.png from the loop_trace.csv of a loop bench
run: the time error, TDC code and fine loads per reference cycle.

Usage: python3 doc/plots/plot_lock.py TRACE.csv OUT.png "run label"
"""
import csv
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt


def read_trace(path):
    rows = []
    with open(path, newline="") as handle:
        for row in csv.DictReader(handle):
            if row["dt_ps"] == "":
                continue
            rows.append((float(row["t_ref_ns"]), float(row["dt_ps"]), int(row["code"]), float(row["fine"])))
    if not rows:
        raise SystemExit(f"{path}: no cycle with a time error")
    return rows


def main():
    if len(sys.argv) != 4:
        raise SystemExit(__doc__)
    trace, output, label = sys.argv[1:]
    rows = read_trace(trace)
    times = [row[0] for row in rows]

    figure, (upper, middle, lower) = plt.subplots(3, 1, sharex=True, figsize=(8.9, 5.6))
    upper.plot(times, [row[1] for row in rows], marker="o", markersize=3)
    upper.axhline(0.0, color="grey", linewidth=0.5)
    upper.set_ylabel("time error (ps)")
    middle.step(times, [row[2] for row in rows], where="post")
    middle.set_ylabel("TDC code")
    middle.set_yticks([-3, -1, 1, 3])
    lower.step(times, [row[3] for row in rows], where="post")
    lower.set_ylabel("fine loads")
    lower.set_xlabel("time after the ring fires (ns)")
    upper.set_title(label, fontsize=9)
    figure.tight_layout()
    figure.savefig(output, dpi=90)


if __name__ == "__main__":
    main()
