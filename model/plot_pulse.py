import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import fit
import model
from fit import FitError

COLUMNS = ["cell", "strobe", "model_instant", "input", "transistor", "model", "error_v"]


def load(folder):
    folder = Path(folder)
    table = fit.read_columns(folder / "model_pulse_result.txt", COLUMNS)
    if len(table["cell"]) != model.CELLS:
        raise FitError("model_pulse_result.txt must hold 32 cells")
    return table, model.Parameters.load(folder / "model_parameters.json")


def input_line(folder):
    deck = (Path(folder) / "model_pulse.sp").read_text()
    start = deck.index("vin vinsrc 0 pwl(") + len("vin vinsrc 0 pwl(")
    lines = deck[start:deck.index(")", start)].splitlines()
    words = [word for line in lines for word in line.lstrip("+ ").split()]
    values = np.array([float(word) for word in words])
    return values[0::2], values[1::2]


def main():
    if len(sys.argv) != 3:
        print("usage: plot_pulse.py RUN_FOLDER PNG", file=sys.stderr)
        return 2
    folder, png = Path(sys.argv[1]), sys.argv[2]
    try:
        table, p = load(folder)
        time, level = input_line(folder)
    except (FitError, OSError, ValueError, KeyError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    gain = model.chain_gain(p)
    zero = table["strobe"][0]
    window = (time > zero - 3e-9) & (time < table["strobe"][-1] + 3e-9)
    dense = np.linspace(zero - 3e-9, table["strobe"][-1] + 3e-9, 400)
    figure, axis = plt.subplots(figsize=(6, 3.4), dpi=100)
    axis.plot((dense - zero) * 1e9, np.interp(dense, time, level), "-", color="tab:gray", label="input (vin source)")

    def referred(read):
        return p.centre + (read - model.read_transfer(model.write_transfer(p.centre, p), p).mean()) / gain

    axis.plot((table["strobe"] - zero) * 1e9, referred(table["transistor"]), "o", color="tab:blue",
              markersize=4, label="transistors, read back")
    axis.plot((table["model_instant"] - zero) * 1e9, referred(table["model"]), "x", color="tab:red",
              markersize=5, label="model, read back")
    axis.set_xlabel("time from the fall of s0 (ns)")
    axis.set_ylabel("input-referred level (V)")
    axis.legend(loc="upper right", fontsize=8)
    rms = np.sqrt(np.mean(table["error_v"] ** 2)) * 1e3
    run = folder.resolve().parents[2].name if len(folder.resolve().parents) > 2 else folder.name
    axis.set_title(f"{run} at {p.corner}: transistors with sc_array extracted and the other blocks\n"
                   f"schematic, against the model fitted from its training runs, {rms:.2f} mV rms", fontsize=8)
    figure.tight_layout()
    figure.savefig(png)
    return 0 if window.any() else 1


if __name__ == "__main__":
    sys.exit(main())
