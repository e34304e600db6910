"""Block diagram of gavel_strobe."""

import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.patches import FancyBboxPatch

BLOCK = "#dce6f2"
SWITCH = "#f2e3c6"
CELLS = "#e3f0d8"


def box(axes, x, y, width, height, text, colour=BLOCK, size=8):
    axes.add_patch(FancyBboxPatch((x, y), width, height, boxstyle="round,pad=0.02,rounding_size=0.08",
                                  facecolor=colour, edgecolor="black", linewidth=0.8))
    axes.text(x + width / 2, y + height / 2, text, ha="center", va="center", fontsize=size)


def wire(axes, xs, ys, arrow=False):
    axes.plot(xs, ys, color="black", linewidth=0.8)
    if arrow:
        axes.annotate("", xy=(xs[-1], ys[-1]), xytext=(xs[-2], ys[-2]),
                      arrowprops=dict(arrowstyle="-|>", color="black", linewidth=0.8, shrinkA=0, shrinkB=0))


def label(axes, x, y, text, **options):
    axes.text(x, y, text, fontsize=7, **options)


def draw(path):
    figure, axes = plt.subplots(figsize=(6.0, 3.5), dpi=100)
    axes.set_xlim(0, 12)
    axes.set_ylim(0, 7)
    axes.axis("off")

    # input path
    label(axes, 0.05, 5.55, "vin")
    wire(axes, [0.4, 0.9], [5.5, 5.5], arrow=True)
    box(axes, 0.9, 5.1, 1.5, 0.8, "sf_buffer")
    wire(axes, [2.4, 3.4], [5.5, 5.5])
    label(axes, 2.55, 5.6, "trunk")
    wire(axes, [3.4, 3.4], [6.3, 3.3])

    # segments
    for group in range(4):
        y = 6.3 - group * 1.0
        wire(axes, [3.4, 3.7], [y, y])
        box(axes, 3.7, y - 0.3, 0.6, 0.6, f"G{group}", SWITCH, 7)
        wire(axes, [4.3, 4.7], [y, y])
        box(axes, 4.7, y - 0.35, 2.6, 0.7, f"seg{group}: cells {8 * group}..{8 * group + 7}", CELLS, 7)
        wire(axes, [7.3, 8.0], [y, y])
    wire(axes, [8.0, 8.0], [6.3, 3.3])
    wire(axes, [8.0, 10.9], [4.8, 4.8], arrow=True)
    label(axes, 8.2, 4.9, "col")
    label(axes, 11.0, 4.72, "vout")
    label(axes, 7.4, 2.55, "rsel0..rsel31")
    wire(axes, [7.0, 7.0], [2.5, 2.95], arrow=True)

    # write timing
    box(axes, 0.9, 0.4, 1.5, 0.9, "wctl")
    for offset, name in enumerate(["clk", "stop", "rst_n"]):
        y = 1.15 - offset * 0.3
        label(axes, 0.05, y - 0.07, name)
        wire(axes, [0.55, 0.9], [y, y], arrow=True)
    wire(axes, [2.4, 3.2], [1.0, 1.0], arrow=True)
    label(axes, 2.5, 1.08, "start")
    wire(axes, [2.4, 2.9, 2.9], [0.6, 0.6, 0.1])
    wire(axes, [2.9, 10.9], [0.1, 0.1], arrow=True)
    label(axes, 11.0, 0.03, "held")
    box(axes, 3.2, 0.6, 2.8, 0.8, "delay_line\n38 stages, taps -5..32")
    label(axes, 4.5, 0.3, "vctrl")
    wire(axes, [4.4, 4.4], [0.35, 0.6], arrow=True)
    wire(axes, [4.0, 4.0], [1.4, 2.95], arrow=True)
    label(axes, 3.25, 2.1, "g0..g3")
    wire(axes, [5.6, 5.6], [1.4, 2.95], arrow=True)
    label(axes, 5.7, 2.1, "s0..s31")

    # bias
    box(axes, 8.6, 1.2, 1.7, 0.9, "ro_bias")
    wire(axes, [9.45, 9.45], [2.1, 4.8], arrow=True)
    label(axes, 9.55, 3.3, "readout\nsource")
    wire(axes, [8.6, 1.65, 1.65], [1.65, 1.65, 5.1], arrow=True)
    label(axes, 1.75, 3.3, "vbn")
    wire(axes, [9.45, 9.45], [0.1, 1.2], arrow=True)
    axes.plot([2.9], [0.1], marker="o", markersize=2, color="black")

    figure.tight_layout(pad=0.2)
    figure.savefig(path)


if __name__ == "__main__":
    draw(sys.argv[1])
