"""Transfer curve and endpoint INL of the inl bench's captures."""

import sys
from collections import defaultdict

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from sheet_data import SheetError, endpoint_residuals, read_table, run_label


def load(folder):
    rows = read_table(f"{folder}/inl_points.txt", ["capture", "cell", "input", "read", "source_vsd"])
    by_cell = defaultdict(list)
    for row in rows:
        by_cell[int(row["cell"])].append((row["input"], row["read"]))
    return by_cell


def worst_cell(by_cell):
    """Cell whose reads lie farthest from their endpoint line, and that distance in percent."""
    worst = None
    for cell, points in sorted(by_cell.items()):
        inputs, reads = zip(*points)
        distance = max(abs(residual) for _, residual in endpoint_residuals(inputs, reads))
        if worst is None or distance > worst[1]:
            worst = (cell, distance)
    if worst is None:
        raise SheetError("no cells")
    return worst


def draw(folder, path):
    by_cell = load(folder)
    cell, worst = worst_cell(by_cell)
    figure, (transfer, inl) = plt.subplots(1, 2, figsize=(6.0, 3.5), dpi=100)
    for number, points in sorted(by_cell.items()):
        inputs, reads = zip(*sorted(points))
        transfer.plot(inputs, reads, marker=".", markersize=3, linewidth=0.7, label=f"cell {number}")
        residuals = endpoint_residuals(inputs, reads)
        inl.plot([x for x, _ in residuals], [r for _, r in residuals], marker=".", markersize=3, linewidth=0.7)
    transfer.set_xlabel("input (V)", fontsize=7)
    transfer.set_ylabel("read on vout (V)", fontsize=7)
    transfer.set_title("transfer curve", fontsize=8)
    transfer.legend(fontsize=5, ncol=2)
    inl.set_xlabel("input (V)", fontsize=7)
    inl.set_ylabel("distance from endpoint line (% of span)", fontsize=7)
    inl.set_title(f"INL, worst cell {cell} at {worst:.3f} %", fontsize=8)
    for axes in (transfer, inl):
        axes.tick_params(labelsize=6)
        axes.grid(linewidth=0.3)
    figure.suptitle(f"inl, {run_label(folder)}", fontsize=7, y=0.02, va="bottom")
    figure.tight_layout(pad=0.3, rect=(0, 0.05, 1, 1))
    figure.savefig(path)


if __name__ == "__main__":
    try:
        draw(sys.argv[1], sys.argv[2])
    except SheetError as error:
        sys.exit(f"transfer: {error}")
