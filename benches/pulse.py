"""Read-back of the pulse bench, referred to the input and plotted."""

import math
import sys
from pathlib import Path

from records import RecordError, read_table

# cells that sample within 2 ns of a level change in the warm-up frames
SETTLING = {8, 9, 16, 17, 24, 25}


def chain_fit(inputs, reads):
    """Least-squares gain and offset of read against input."""
    if len(inputs) != len(reads) or len(inputs) < 2:
        raise RecordError("a gain fit needs two or more matching points")
    mean_input = sum(inputs) / len(inputs)
    mean_read = sum(reads) / len(reads)
    spread = sum((x - mean_input) ** 2 for x in inputs)
    if spread < 1e-6:
        raise RecordError("the warm-up inputs do not span two levels")
    gain = sum((x - mean_input) * (y - mean_read) for x, y in zip(inputs, reads)) / spread
    if gain <= 0:
        raise RecordError(f"chain gain {gain:.4g} is not positive")
    return gain, mean_read - gain * mean_input


def input_referred(reads, gain, offset):
    return [(read - offset) / gain for read in reads]


def run_title(folder):
    """Corner of the run and what was simulated, from the deck and the netlist of its folder."""
    deck, cells = folder / "run.sp", folder / "cells.spice"
    for path in (deck, cells):
        if not path.is_file():
            raise RecordError(f"{path}: missing, so the run that made the plot is unknown")
    first = deck.read_text().splitlines()[0]
    if not first.startswith("* run at "):
        raise RecordError(f"{deck}: first line {first!r} does not name the corner")
    extracted = [line.split(",")[0][2:] for line in cells.read_text().splitlines()
                 if line.startswith("* ") and ", extracted by " in line]
    source = "schematic" if not extracted else f"schematic, {' and '.join(extracted)} extracted"
    return f"{first[len('* run at '):]}, {source}"


def load(folder):
    rows = read_table(folder / "pulse_reads.txt", ["record", "cell", "time", "input", "read"])
    records = {0: {}, 1: {}}
    for row in rows:
        record, cell = int(row["record"]), int(row["cell"])
        if record not in records or cell in records[record]:
            raise RecordError(f"record {record} cell {cell} unexpected or repeated")
        records[record][cell] = row
    for record, cells in records.items():
        if sorted(cells) != list(range(32)):
            raise RecordError(f"record {record} must hold cells 0 to 31")
    line = read_table(folder / "pulse_input.txt", ["time", "input"])
    return records[0], records[1], line


def analyse(folder):
    lead, pulse, line = load(folder)
    kept = [lead[cell] for cell in range(32) if cell not in SETTLING]
    gain, offset = chain_fit([row["input"] for row in kept], [row["read"] for row in kept])
    cells = [pulse[cell] for cell in range(32)]
    referred = input_referred([row["read"] for row in cells], gain, offset)
    errors = [value - row["input"] for value, row in zip(referred, cells)]
    rms = math.sqrt(sum(error * error for error in errors) / len(errors))
    return gain, offset, cells, referred, errors, rms, line


def plot(folder, png, cells, referred, line):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    zero = cells[0]["time"]
    figure, axis = plt.subplots(figsize=(6, 3.4), dpi=100)
    axis.plot([(row["time"] - zero) * 1e9 for row in line], [row["input"] for row in line],
              "-", color="tab:gray", label="input (vin)")
    axis.plot([(row["time"] - zero) * 1e9 for row in cells], referred,
              "o", color="tab:blue", markersize=4, label="read back, input-referred")
    axis.set_xlabel("time from cell 0 sampling (ns)")
    axis.set_ylabel("input (V)")
    axis.legend(loc="upper right", fontsize=8)
    axis.set_title(f"signoff sim pulse at {run_title(folder)}", fontsize=8)
    figure.tight_layout()
    figure.savefig(png)


def main():
    if len(sys.argv) != 3:
        print("usage: pulse.py RUN_FOLDER PNG", file=sys.stderr)
        return 2
    folder = Path(sys.argv[1])
    try:
        run_title(folder)
        gain, offset, cells, referred, errors, rms, line = analyse(folder)
    except RecordError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print("cell  time_ns  input_v  read_v  referred_v  error_mv")
    for row, value, error in zip(cells, referred, errors):
        print(f"{int(row['cell']):4d}  {row['time'] * 1e9:7.2f}  {row['input']:7.4f}  "
              f"{row['read']:6.4f}  {value:10.4f}  {error * 1000:8.2f}")
    print(f"chain_gain = {gain:.6g}")
    print(f"chain_offset_v = {offset:.6g}")
    print(f"error_mv_rms = {rms * 1000:.6g}")
    plot(folder, sys.argv[2], cells, referred, line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
