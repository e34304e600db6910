#!/usr/bin/env python3
"""Prints step_rms_ps from the sampling times that benches/tstep.sp writes."""

import math
import os
import sys
from pathlib import Path

FILE = "sampling_times.txt"
CELLS = 32


def read_times(path):
    times = []
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != 2:
                raise ValueError(f"{path}:{number}: expected cell and time, got {line.strip()!r}")
            cell, time = float(fields[0]), float(fields[1])
            if cell != len(times):
                raise ValueError(f"{path}:{number}: cell {fields[0]} out of order")
            if not math.isfinite(time):
                raise ValueError(f"{path}:{number}: time {fields[1]} is not a number")
            times.append(time)
    if len(times) != CELLS:
        raise ValueError(f"{path}: {len(times)} sampling times, expected {CELLS}")
    return times


def step_rms(times):
    steps = [later - earlier for earlier, later in zip(times, times[1:])]
    if min(steps) <= 0:
        raise ValueError("sampling times do not rise from cell 0 to cell 31")
    mean = sum(steps) / len(steps)
    return math.sqrt(sum((step - mean) ** 2 for step in steps) / len(steps))


def mean_step(times):
    return (times[-1] - times[0]) / (len(times) - 1)


def rms_at_nominal(times, nominal=1e-9):
    """rms of the steps referred to the nominal step, never below the simulated one.

    The search stops at a mean step within a few percent of the nominal one.
    Mismatch moves each stage's delay about in proportion to that delay, so a run
    with a shorter mean step is scaled up to the nominal step. A run with a
    longer one is left as it is, which overstates the spread a little.
    """
    return step_rms(times) * max(1.0, nominal / mean_step(times))


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        times = read_times(Path(folder) / FILE)
        rms = rms_at_nominal(times)
    except (OSError, ValueError) as error:
        print(error, file=sys.stderr)
        return 1
    print(f"step_rms_ps = {rms * 1e12:.3f}")
    print(f"simulated_rms_ps = {step_rms(times) * 1e12:.3f}")
    print(f"mean_step_ns = {mean_step(times) * 1e9:.5f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
