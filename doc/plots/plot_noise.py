"""Input-referred noise densities of the tracking and readout paths."""

import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from sheet_data import SheetError, integrated_rms, read_columns, run_label


def draw(folder, path):
    figure, axes = plt.subplots(figsize=(6.0, 3.5), dpi=100)
    totals = []
    for name, title in (("track", "track, at the hold node"), ("hold", "hold, cell read onto col")):
        frequencies, densities = read_columns(f"{folder}/noise_{name}.txt", 2)
        total = integrated_rms(frequencies, densities)
        totals.append(total)
        axes.loglog(frequencies, [1e9 * density for density in densities], linewidth=1.0,
                    label=f"{title}: {1e6 * total:.0f} uV rms")
    combined = (totals[0] ** 2 + totals[1] ** 2) ** 0.5
    axes.set_xlabel("frequency (Hz)", fontsize=7)
    axes.set_ylabel("input-referred density (nV/rtHz)", fontsize=7)
    axes.set_title(f"both paths together {1e6 * combined:.0f} uV rms", fontsize=8)
    axes.tick_params(labelsize=6)
    axes.grid(which="both", linewidth=0.3)
    axes.legend(fontsize=6)
    figure.suptitle(f"noise, {run_label(folder)}", fontsize=7, y=0.02, va="bottom")
    figure.tight_layout(pad=0.3, rect=(0, 0.05, 1, 1))
    figure.savefig(path)


if __name__ == "__main__":
    try:
        draw(sys.argv[1], sys.argv[2])
    except SheetError as error:
        sys.exit(f"noise: {error}")
