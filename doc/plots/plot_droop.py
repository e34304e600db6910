"""Change of every held cell of the array against hold time."""

import sys
from collections import defaultdict

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from sheet_data import SheetError, read_table, run_label

COLOURS = ["tab:blue", "tab:orange", "tab:green"]


def load(folder):
    rows = read_table(f"{folder}/sheet_droop.txt", ["cell", "level", "hold_ns", "change_mv"])
    cells = defaultdict(list)
    for row in rows:
        cells[int(row["cell"])].append((row["hold_ns"], row["change_mv"], row["level"]))
    if sorted(cells) != list(range(32)):
        raise SheetError(f"{folder}: cells 0 to 31 expected")
    return cells


def envelope(curves, times):
    """Least and greatest change over the cells at each hold time, and the largest change of any cell."""
    if not curves:
        raise SheetError("no cells")
    if any(set(curve) != set(times) for curve in curves):
        raise SheetError("the cells were not measured at the same hold times")
    lowest = [min(curve[time] for curve in curves) for time in times]
    highest = [max(curve[time] for curve in curves) for time in times]
    return lowest, highest, max(max(map(abs, lowest)), max(map(abs, highest)))


def draw(folders, path):
    figure, panels = plt.subplots(1, 2, figsize=(6.0, 3.5), dpi=100, sharey=True)
    labels = []
    for colour, folder in zip(COLOURS, folders):
        label = run_label(folder)
        labels.append(label)
        cells = load(folder)
        times = sorted({point[0] for points in cells.values() for point in points})
        for axes, high in zip(panels, (True, False)):
            curves = [dict((p[0], p[1]) for p in points) for points in cells.values()
                      if (points[0][2] > 0.26) == high]
            lowest, highest, worst = envelope(curves, times)
            axes.fill_between(times, lowest, highest, color=colour, alpha=0.3, linewidth=0,
                              label=f"{label.split(',')[0]}: worst {worst:.2f} mV")
    for axes, title in zip(panels, ("cells held at 0.36 V", "cells held at 0.15 V")):
        axes.set_title(title, fontsize=8)
        axes.set_xlabel("time after the strobe falls (ns)", fontsize=7)
        axes.tick_params(labelsize=6)
        axes.grid(linewidth=0.3)
        axes.legend(fontsize=6, loc="lower left")
    panels[0].set_ylabel("change of the hold node at 125 C (mV)", fontsize=7)
    source = labels[0].split(", ", 3)[3]
    figure.suptitle(f"sheet_droop, sc_array alone with bench strobes, {source}", fontsize=7, y=0.02, va="bottom")
    figure.tight_layout(pad=0.3, rect=(0, 0.05, 1, 1))
    figure.savefig(path)


if __name__ == "__main__":
    try:
        draw(sys.argv[1:-1], sys.argv[-1])
    except SheetError as error:
        sys.exit(f"droop: {error}")
