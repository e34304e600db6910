"""Input-to-hold-node response of the bw state at one or more corners."""

import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from sheet_data import SheetError, log_crossing, read_columns, run_label

MINUS_3DB = -3.0103


def draw(folders, path):
    figure, axes = plt.subplots(figsize=(6.0, 3.5), dpi=100)
    labels = []
    for folder in folders:
        frequencies, gains = read_columns(f"{folder}/sheet_bw.txt", 2)
        f3db = log_crossing(frequencies, gains, MINUS_3DB)
        label = run_label(folder)
        corner, supply, temperature, source = label.split(", ", 3)
        axes.semilogx(frequencies, gains, linewidth=1.0,
                      label=f"{corner} ({supply}, {temperature}): {f3db / 1e6:.0f} MHz")
        labels.append(label)
    axes.axhline(MINUS_3DB, color="grey", linewidth=0.5, linestyle="--")
    axes.axvline(350e6, color="red", linewidth=0.5, linestyle=":")
    axes.text(350e6, -11.5, " 350 MHz", fontsize=6, color="red")
    axes.set_xlim(1e6, 2e10)
    axes.set_ylim(-12, 1)
    axes.set_xlabel("frequency (Hz)", fontsize=7)
    axes.set_ylabel("hold node of cell 29 against 10 kHz (dB)", fontsize=7)
    axes.tick_params(labelsize=6)
    axes.grid(which="both", linewidth=0.3)
    axes.legend(fontsize=6, title="-3 dB point", title_fontsize=6)
    source = labels[0].split(", ", 3)[3]
    figure.suptitle(f"sheet_bw, {source}", fontsize=7, y=0.02, va="bottom")
    figure.tight_layout(pad=0.3, rect=(0, 0.05, 1, 1))
    figure.savefig(path)


if __name__ == "__main__":
    try:
        draw(sys.argv[1:-1], sys.argv[-1])
    except SheetError as error:
        sys.exit(f"bandwidth: {error}")
