"""Plot of the 32 read-back samples of the pulse bench."""

import sys
from pathlib import Path

from records import RecordError, read_table


def main():
    if len(sys.argv) != 3:
        print("usage: pulse.py RUN_FOLDER PNG", file=sys.stderr)
        return 2
    try:
        rows = read_table(Path(sys.argv[1]) / "pulse_reads.txt", ["cell", "time", "input", "read"])
    except RecordError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print("cell  time_ns  input_v  read_v")
    for row in rows:
        print(f"{int(row['cell']):4d}  {row['time'] * 1e9:7.2f}  {row['input']:7.4f}  {row['read']:6.4f}")

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    times = [(row["time"] - rows[0]["time"]) * 1e9 for row in rows]
    figure, left = plt.subplots(figsize=(6, 3.2), dpi=100)
    left.plot(times, [row["input"] for row in rows], "o-", color="tab:gray", label="input at the sampling edge")
    left.set_xlabel("time from cell 0 sampling (ns)")
    left.set_ylabel("input (V)")
    right = left.twinx()
    right.plot(times, [row["read"] for row in rows], "s", color="tab:blue", label="read back on vout")
    right.set_ylabel("vout (V)")
    figure.legend(loc="upper right", fontsize=8)
    left.set_title("pulse bench, schematic, tt (made by benches/pulse.py)", fontsize=9)
    figure.tight_layout()
    figure.savefig(sys.argv[2])
    return 0


if __name__ == "__main__":
    sys.exit(main())
