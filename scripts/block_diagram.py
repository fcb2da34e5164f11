#!/usr/bin/env python3
"""Draw the driver's block diagram (doc/block_diagram.png)."""
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.patches import Rectangle

BLOCKS = {
    # name: (x, y, width, height, text)
    "gain_net": (0.3, 2.2, 2.0, 1.1, "gain_net\n45-unit string, 4 taps\nswitches, decoder,\ntail gates"),
    "pair": (3.4, 1.0, 2.2, 1.2, "pair\nM1, M2 pfet_01v8_lvt\nM3, M4 mirror\ntail M5, M5A, M5B"),
    "stage2": (6.6, 1.0, 2.0, 1.2, "stage2\nM6 common source\nM7 load"),
    "comp": (6.6, 2.7, 2.0, 1.2, "comp\nCc with triode Mz\nreplica M10, M11, M12"),
    "bias": (3.4, -0.9, 2.2, 1.0, "bias\nMB1 to MB3\npower-down switches"),
}


def wire(axes, points, label=None, at=0, shift=(0, 0.1), head=True):
    xs, ys = zip(*points)
    axes.plot(xs, ys, color="black", lw=1.1)
    if head:
        axes.annotate("", xy=points[-1], xytext=points[-2],
                      arrowprops=dict(arrowstyle="-|>", lw=1.1, color="black"))
    if label:
        x, y = points[at]
        axes.text(x + shift[0], y + shift[1], label, fontsize=8, ha="left")


def main(output):
    figure, axes = plt.subplots(figsize=(8.4, 4.4), dpi=100)
    for name, (x, y, width, height, text) in BLOCKS.items():
        colour = "#f8e3c8" if name == "comp" else "#dfe9f5"
        axes.add_patch(Rectangle((x, y), width, height, facecolor=colour, edgecolor="black"))
        axes.text(x + width / 2, y + height / 2, text, ha="center", va="center", fontsize=8)
    axes.add_patch(Rectangle((3.2, -1.1), 5.6, 5.25, fill=False, linestyle="--", edgecolor="grey"))
    axes.text(8.75, 3.95, "ota", ha="right", fontsize=9, color="grey")

    wire(axes, [(-0.5, 2.75), (0.3, 2.75)], "vin", shift=(0, 0.1))
    wire(axes, [(2.3, 2.75), (2.9, 2.75), (2.9, 1.9), (3.4, 1.9)], "inn", at=0, shift=(0.05, 0.1))
    wire(axes, [(-0.5, 2.4), (0.3, 2.4)], "g1, g0", shift=(0, 0.1))
    wire(axes, [(1.3, 1.3), (3.4, 1.3)], "vref 0.5 V", shift=(0, 0.1))
    wire(axes, [(2.3, 2.45), (2.6, 2.45), (2.6, 1.6), (3.4, 1.6)], "vbpa, vbpb", at=1, shift=(-1.0, -0.55))
    wire(axes, [(5.6, 1.6), (6.6, 1.6)], "v1", shift=(0.1, 0.1))
    wire(axes, [(6.1, 1.6), (6.1, 3.3), (6.6, 3.3)], head=False)
    wire(axes, [(8.6, 1.6), (9.8, 1.6)], "vout", shift=(0.3, 0.1))
    wire(axes, [(8.6, 3.3), (9.1, 3.3), (9.1, 1.6)], head=False)
    wire(axes, [(9.4, 1.6), (9.4, 4.5), (1.3, 4.5), (1.3, 3.3)], "string", at=2, shift=(0.1, 0.1))
    axes.text(9.55, 1.2, "10 pF", fontsize=8)
    wire(axes, [(2.0, -0.4), (3.4, -0.4)], "ibias, pd", at=0, shift=(0, 0.1))
    wire(axes, [(4.5, 0.1), (4.5, 1.0)], "vbp", at=0, shift=(0.1, 0.3))
    wire(axes, [(5.6, -0.4), (7.6, -0.4), (7.6, 1.0)], "vbp", at=1, shift=(0.05, 0.4))

    axes.set_xlim(-0.6, 10.4)
    axes.set_ylim(-1.3, 4.8)
    axes.axis("off")
    figure.tight_layout()
    figure.savefig(output)


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "doc/block_diagram.png")
