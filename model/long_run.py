import json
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


def transistor_seconds_per_frame(path):
    """CPU seconds of the whole-circuit pulse run for each frame that it simulated."""
    runs = json.loads(Path(path).read_text()).get("runs", {})
    try:
        cpu = float(runs["cpu_seconds"]["pulse"])
        simulated = float(runs["pulse_simulated_s"])
    except (KeyError, TypeError, ValueError):
        raise ValueError(f"{path}: no CPU time or simulated time of the pulse run") from None
    if cpu <= 0 or simulated <= 0:
        raise ValueError(f"{path}: the pulse run's CPU time and simulated time must be positive")
    return cpu / (simulated / 32e-9), cpu


def main():
    if len(sys.argv) != 2:
        print("usage: long_run.py PARAMETER_FILE", file=sys.stderr)
        return 2
    path = Path(sys.argv[1])
    try:
        p = model.Parameters.load(path)
        per_frame, total = transistor_seconds_per_frame(path)
    except (OSError, ValueError, KeyError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    vctrl = model.control_for_step(1e-9, p)
    time, level = echo_record(p)

    started = clock.process_time()
    launches, reads = model.frames(time, level, vctrl, p, noise_scale=1.0, seed=SEED)
    seconds = clock.process_time() - started

    print(f"parameters from {path} ({p.corner})")
    print(f"frames = {len(launches)}")
    print(f"model_cpu_s = {seconds:.3g}")
    print(f"model_frames_per_s = {len(launches) / seconds:.4g}")
    print(f"transistor_cpu_s_per_frame = {per_frame:.3g} (pulse run, {total:.0f} s in all)")
    print(f"speed_up = {per_frame * len(launches) / seconds:.3g}")
    print(f"mean_read_v = {reads.mean():.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
