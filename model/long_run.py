import re
import sys
import time as clock
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import model

FRAMES = 10000
GRID = 0.1e-9
SEED = 7


def echo_record(p, frames=FRAMES, seed=SEED, period=32e-9):
    """A noisy baseline with one echo a frame, at a random delay and amplitude."""
    generator = np.random.default_rng(seed)
    time = np.arange(0, (frames + 3) * period, GRID)
    base = p.centre - 0.1
    level = base + 0.002 * generator.standard_normal(len(time))
    delays = generator.uniform(6e-9, 30e-9, frames)
    heights = generator.uniform(0.01, 0.2, frames)
    width = 2e-9
    for frame in range(frames):
        centre = (frame + 1) * period + delays[frame]
        near = slice(int((centre - 4 * width) / GRID), int((centre + 4 * width) / GRID))
        level[near] += heights[frame] * np.exp(-0.5 * ((time[near] - centre) / (width / 2.355)) ** 2)
    return time, level


def transistor_seconds_per_frame(folder):
    log = (folder / "model_pulse.log").read_text()
    cpu = re.findall(r"^cpu_seconds = (\S+)", log, re.MULTILINE)
    deck = (folder / "model_pulse.sp").read_text()
    tran = re.search(r"^tran \S+ (\S+)", deck, re.MULTILINE)
    if not cpu or not tran:
        raise ValueError(f"{folder}: no CPU time or tran line in the pulse run")
    return float(cpu[-1]) / (float(tran.group(1)) / 32e-9), float(cpu[-1])


def main():
    if len(sys.argv) != 2:
        print("usage: long_run.py MODEL_RUN_FOLDER", file=sys.stderr)
        return 2
    folder = Path(sys.argv[1])
    try:
        p = model.Parameters.load(folder / "model_parameters.json")
        per_frame, total = transistor_seconds_per_frame(folder)
    except (OSError, ValueError, KeyError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    vctrl = model.control_for_step(1e-9, p)
    time, level = echo_record(p)

    started = clock.process_time()
    launches, reads = model.frames(time, level, vctrl, p, noise_scale=1.0, seed=SEED)
    seconds = clock.process_time() - started

    print(f"parameters from {folder} ({p.corner})")
    print(f"frames = {len(launches)}")
    print(f"model_cpu_s = {seconds:.3g}")
    print(f"model_cpu_ms_per_frame = {seconds / len(launches) * 1e3:.3g}")
    print(f"transistor_cpu_s_per_frame = {per_frame:.3g} (pulse run, {total:.0f} s in all)")
    print(f"mean_read_v = {reads.mean():.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
