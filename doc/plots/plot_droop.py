"""Change of every held cell of the array against hold time, for each trunk level after the wave."""

import sys
from collections import defaultdict

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from sheet_data import SheetError, read_table, run_parts

COLOURS = ["tab:blue", "tab:orange", "tab:green"]


def load(folder):
    """Change against hold time of every cell, for each trunk level of array_hold in the order run."""
    rows = read_table(f"{folder}/array_hold_curve.txt", ["trunk_v", "cell", "level", "hold_ns", "change_mv"])
    cases = defaultdict(lambda: defaultdict(dict))
    for row in rows:
        curve = cases[row["trunk_v"]][int(row["cell"])]
        if row["hold_ns"] in curve:
            raise SheetError(f"{folder}: cell {int(row['cell'])} twice at {row['hold_ns']} ns, trunk at {row['trunk_v']} V")
        curve[row["hold_ns"]] = row["change_mv"]
    for trunk, cells in cases.items():
        if sorted(cells) != list(range(32)):
            raise SheetError(f"{folder}: cells 0 to 31 expected with trunk at {trunk} V")
    return cases


def envelope(curves, times):
    """Least and greatest change over the cells at each hold time, and the largest change of any cell at the last.

    The last is the droop that array_hold judges, which an earlier dip of the curve can exceed.
    """
    if not curves:
        raise SheetError("no cells")
    if any(set(curve) != set(times) for curve in curves):
        raise SheetError("the cells were not measured at the same hold times")
    lowest = [min(curve[time] for curve in curves) for time in times]
    highest = [max(curve[time] for curve in curves) for time in times]
    return lowest, highest, max(abs(lowest[-1]), abs(highest[-1]))


def draw(folders, path):
    if not 1 <= len(folders) <= len(COLOURS):
        raise SheetError(f"{len(folders)} runs given, 1 to {len(COLOURS)} can be drawn")
    runs = [load(folder) for folder in folders]
    levels = list(runs[0])
    if any(list(cases) != levels for cases in runs):
        raise SheetError("the runs did not hold trunk at the same levels")
    figure, panels = plt.subplots(1, len(levels), figsize=(6.0, 3.5), dpi=100, sharey=True, squeeze=False)
    panels = panels[0]
    sources = []
    for colour, folder, cases in zip(COLOURS, folders, runs):
        condition, source = run_parts(folder)
        sources.append(source)
        corner, _, temperature = condition.split(", ")[:3]
        for axes, trunk in zip(panels, levels):
            curves = list(cases[trunk].values())
            times = sorted(curves[0])
            lowest, highest, droop = envelope(curves, times)
            axes.fill_between(times, lowest, highest, color=colour, alpha=0.3, linewidth=0,
                              label=f"{corner} ({temperature}): {droop:.2f} mV at {times[-1]:.0f} ns")
    for axes, trunk in zip(panels, levels):
        axes.set_title(f"trunk at {trunk:.2f} V after the wave", fontsize=7)
        axes.set_xlabel("time after the strobe falls (ns)", fontsize=7)
        axes.tick_params(labelsize=6)
        axes.grid(linewidth=0.3)
        axes.legend(fontsize=6, loc="lower left")
    panels[0].set_ylabel("change of the hold node (mV)", fontsize=7)
    if len(set(sources)) != 1:
        raise SheetError("the runs did not simulate the same netlists")
    figure.suptitle(f"array_hold, sc_array alone with bench strobes, {sources[0]}", fontsize=7, y=0.02, va="bottom")
    figure.tight_layout(pad=0.3, rect=(0, 0.05, 1, 1))
    figure.savefig(path)


if __name__ == "__main__":
    try:
        draw(sys.argv[1:-1], sys.argv[-1])
    except SheetError as error:
        sys.exit(f"droop: {error}")
