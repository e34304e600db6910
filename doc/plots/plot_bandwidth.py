"""Input-to-hold-node response of the bw bench at one or more corners."""

import math
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from sheet_data import SheetError, crossing, read_table, run_parts

MINUS_3DB = -3.0103


def load(folder):
    rows = read_table(f"{folder}/bw_response.txt", ["frequency_hz", "gain_db"])
    if len(rows) < 2:
        raise SheetError(f"{folder}: fewer than two points")
    return [row["frequency_hz"] for row in rows], [row["gain_db"] for row in rows]


def minus_3db(frequencies, gains_db):
    """First fall of the magnitude through 1/sqrt(2), interpolated on a linear frequency axis as the bench measures it."""
    return crossing(frequencies, [10 ** (gain / 20) for gain in gains_db], 1 / math.sqrt(2))


def draw(folders, path):
    figure, axes = plt.subplots(figsize=(6.0, 3.5), dpi=100)
    sources = []
    for folder in folders:
        frequencies, gains = load(folder)
        f3db = minus_3db(frequencies, gains)
        condition, source = run_parts(folder)
        corner, supply, temperature = condition.split(", ")[:3]
        axes.semilogx(frequencies, gains, linewidth=1.0,
                      label=f"{corner} ({supply}, {temperature}): {f3db / 1e6:.0f} MHz")
        sources.append(source)
    axes.axhline(MINUS_3DB, color="grey", linewidth=0.5, linestyle="--")
    axes.axvline(350e6, color="red", linewidth=0.5, linestyle=":")
    axes.text(350e6, -11.5, " 350 MHz", fontsize=6, color="red")
    axes.set_xlim(1e4, 2e10)
    axes.set_ylim(-12, 1)
    axes.set_xlabel("frequency (Hz)", fontsize=7)
    axes.set_ylabel("hold node of cell 29 against 10 kHz (dB)", fontsize=7)
    axes.tick_params(labelsize=6)
    axes.grid(which="both", linewidth=0.3)
    axes.legend(fontsize=6, title="-3 dB point", title_fontsize=6, loc="lower left")
    if len(set(sources)) != 1:
        raise SheetError("the runs did not simulate the same netlists")
    figure.suptitle(f"bw, {sources[0]}", fontsize=7, y=0.02, va="bottom")
    figure.tight_layout(pad=0.3, rect=(0, 0.05, 1, 1))
    figure.savefig(path)


if __name__ == "__main__":
    try:
        draw(sys.argv[1:-1], sys.argv[-1])
    except SheetError as error:
        sys.exit(f"bandwidth: {error}")
