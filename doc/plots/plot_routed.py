# ==============================================================================
# plot_routed.py  routed logic pictures from a flow run
# ==============================================================================
"""Put the flow's own pictures of the routed woltile_ctrl side by side.

Generates doc/routed_logic.png (make routed-plot) from the placement and
clock-tree pictures that the stock flow leaves in its reports folder.

Usage: python3 doc/plots/plot_routed.py REPORTS_FOLDER OUT.png "run label"
"""
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.image as mpimg
import matplotlib.pyplot as plt

PICTURES = (("final_placement.webp.png", "cells after routing"),
            ("final_clocks.webp.png",    "clock trees"))


def main():
    if len(sys.argv) != 4:
        raise SystemExit(__doc__)
    reports, out, label = sys.argv[1:]

    figure, axes = plt.subplots(1, len(PICTURES), figsize=(8.0, 4.4), dpi=64)
    for axis, (name, title) in zip(axes, PICTURES):
        path = os.path.join(reports, name)
        if not os.path.exists(path):
            raise SystemExit(f"{path}: the flow left no such picture")
        axis.imshow(mpimg.imread(path))
        axis.set_axis_off()
        axis.set_title(title, fontsize=10)

    figure.suptitle("woltile_ctrl routed on ASAP7", fontsize=11)
    figure.text(0.5, 0.02, label, ha="center", fontsize=8)
    figure.savefig(out, dpi=64)
    print(f"{out}: {label}")


if __name__ == "__main__":
    main()
