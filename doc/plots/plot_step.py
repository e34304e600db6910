"""Mean sampling step of the delay line against vctrl."""

import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from sheet_data import SheetError, crossing, read_table, run_label


def at_one_ns(rows):
    """vctrl of a 1.0 ns step, and the start-to-s0 latency there, interpolated between the points."""
    rows = sorted(rows, key=lambda row: row["vctrl_v"])
    controls = [row["vctrl_v"] for row in rows]
    control = crossing(controls, [row["step_ns"] for row in rows], 1.0)
    latency = None
    for low, high in zip(rows, rows[1:]):
        if low["vctrl_v"] <= control <= high["vctrl_v"]:
            fraction = (control - low["vctrl_v"]) / (high["vctrl_v"] - low["vctrl_v"])
            latency = low["latency_ns"] + fraction * (high["latency_ns"] - low["latency_ns"])
            break
    return control, latency


def draw(folders, path):
    figure, axes = plt.subplots(figsize=(6.0, 3.5), dpi=100)
    labels = []
    for folder in folders:
        rows = sorted(read_table(f"{folder}/sheet_step.txt", ["vctrl_v", "step_ns", "latency_ns"]),
                      key=lambda row: row["vctrl_v"])
        control, latency = at_one_ns(rows)
        label = run_label(folder)
        labels.append(label)
        corner, supply, temperature, _ = label.split(", ", 3)
        axes.plot([row["vctrl_v"] for row in rows], [row["step_ns"] for row in rows], marker=".", linewidth=1.0,
                  label=f"{corner} ({supply}, {temperature}): 1.0 ns at {control:.3f} V, start to s0 {latency:.2f} ns")
    axes.axhline(1.0, color="grey", linewidth=0.5, linestyle="--")
    axes.set_xlabel("vctrl (V)", fontsize=7)
    axes.set_ylabel("mean step, s0 to s31 (ns)", fontsize=7)
    axes.tick_params(labelsize=6)
    axes.grid(linewidth=0.3)
    axes.legend(fontsize=6)
    figure.suptitle(f"sheet_step, {labels[0].split(', ', 3)[3]}", fontsize=7, y=0.02, va="bottom")
    figure.tight_layout(pad=0.3, rect=(0, 0.05, 1, 1))
    figure.savefig(path)


if __name__ == "__main__":
    try:
        draw(sys.argv[1:-1], sys.argv[-1])
    except SheetError as error:
        sys.exit(f"step: {error}")
