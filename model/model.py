import json
from dataclasses import dataclass
from pathlib import Path

import numpy as np

CELLS = 32
SEGMENT = 8
TRACKING_TAPS = 3
TRACKING_STEP = 10e-12


@dataclass
class Clock:
    first_edge: float = 4.1e-9
    period: float = 32e-9
    high: float = 12.8e-9


@dataclass
class Reads:
    first: float = 149.1e-9
    slot: float = 15e-9


class Parameters:

    def __init__(self, values, corner="", source=""):
        self.values = values
        self.corner = corner
        self.source = source

    def __getattr__(self, name):
        values = self.__dict__.get("values", {})
        if name not in values:
            raise AttributeError(f"no model parameter {name}")
        value = values[name]["value"]
        return np.asarray(value, dtype=float) if isinstance(value, list) else float(value)

    @classmethod
    def load(cls, path):
        path = Path(path)
        data = json.loads(path.read_text())
        values = data["parameters"]
        for name, entry in values.items():
            if "value" not in entry or "unit" not in entry:
                raise ValueError(f"{path}: parameter {name} needs a value and a unit")
        return cls(values, data.get("corner", ""), str(path))


# sampling instants

def launch_edges(clock, end):
    count = int(np.floor((end - clock.first_edge) / clock.period)) + 1
    return clock.first_edge + clock.period * np.arange(max(count, 0))


def frozen_launch(clock, stop):
    edges = launch_edges(clock, stop + 2 * clock.period)
    falling = edges + clock.high
    first_falling = falling[falling > stop][0]
    return edges[edges < first_falling][-1]


def step(vctrl, p):
    """Step of a line that has written for a long time."""
    return 1.0 / (1.0 / p.step_ref + p.step_slope * (vctrl - p.vctrl_ref))


def settling(launch, p, start=Clock.first_edge):
    """Share of the line's start-up offset left at a launch, after writing from start.

    Each wave kicks the starver bias of the delay line, which settles over a few hundred ns
    of writing, so the first frames after the memory starts writing run a shorter step.
    """
    return np.exp(-np.maximum(np.asarray(launch, dtype=float) - start, 0.0) / p.settle_tau)


def sampling_instants(launch, vctrl, p, start=Clock.first_edge):
    left = settling(launch, p, start)[..., None]
    pitch = step(vctrl, p) * (1 - p.step_settle * left)
    first = np.asarray(launch)[..., None] + p.latency_fixed + p.latency_steps * step(vctrl, p) - p.latency_settle * left
    return first + np.arange(CELLS) * pitch + p.tap_offset


def joining_instants(instants, vctrl, p):
    return instants - TRACKING_TAPS * (instants[..., -1:] - instants[..., :1]) / (CELLS - 1)


# tracking response

def slow_response(time, vin, tau):
    """The input through a slow first-order pole, on a uniform grid, from rest at its first level."""
    pitch = tau / 40
    grid = np.arange(time[0], time[-1] + pitch, pitch)
    level = np.interp(grid, time, vin)
    decay = np.exp(-pitch / tau)
    drive = (1 - decay) * level[:-1] + np.diff(level) * (1 - tau * (1 - decay) / pitch)
    output = np.empty_like(level)
    output[0] = level[0]
    chunk = 400
    powers = decay ** np.arange(1, chunk + 1)
    for start in range(0, len(drive), chunk):
        piece = drive[start:start + chunk]
        scale = powers[:len(piece)]
        output[start + 1:start + 1 + len(piece)] = scale * (output[start] + np.cumsum(piece / scale))
    return grid, output


def buffered(time, vin, p):
    """The buffer's gain above a few MHz is short of its DC gain by slow_fraction, and the
    difference recovers with slow_tau, because trunk pulls the sink bias through its overlap.
    """
    grid, slow = slow_response(time, vin, p.slow_tau)
    return grid, np.interp(grid, time, vin) - p.slow_fraction * (np.interp(grid, time, vin) - slow)


def tracked(time, vin, instants, joins, previous, p):
    """Hold-node level of a branch whose time constant follows its own level.

    dy/dt = (x - y) / (tau * (1 + tau_level * (y - centre)))

    from the cell's old sample at its join, and the cell keeps y at its sampling instant
    t_i + aperture + aperture_level * (x(t_i) - centre). Each step holds tau at its starting
    level and takes the input between its ends as a straight line, which it follows exactly.
    """
    instants, joins = np.broadcast_arrays(np.asarray(instants, dtype=float), np.asarray(joins, dtype=float))
    at_strobe = np.interp(instants, time, vin)
    ends = instants + p.aperture + p.aperture_level * (at_strobe - p.centre)
    length = np.maximum(ends - joins, 1e-15)
    count = max(int(np.ceil(length.max() / TRACKING_STEP)), 1)
    pitch = length / count
    level = np.broadcast_to(np.asarray(previous, dtype=float), instants.shape).copy()
    now = joins.copy()
    before = np.interp(now, time, vin)
    for _ in range(count):
        now = now + pitch
        after = np.interp(now, time, vin)
        tau = p.tau * np.maximum(1 + p.tau_level * (level - p.centre), 0.2)
        slope = (after - before) / pitch
        level = after - tau * slope + (level - before + tau * slope) * np.exp(-pitch / tau)
        before = after
    return level


# cell transfer

def write_transfer(level, p):
    offset = level - p.centre
    return (p.write_offset + (p.write_gain + p.write_cell_gain) * offset + p.write_curvature * offset ** 2
            + p.write_cell_offset)


def write_memory(held, previous, p):
    """A joining cell still holds its old sample and kicks the segment while cell i tracks."""
    kick = np.zeros_like(held)
    for cell in range(CELLS - 2):
        joiner = cell + 2
        if joiner // SEGMENT == cell // SEGMENT:
            kick[..., cell] = previous[..., joiner] - held[..., joiner]
    return held + p.write_memory * kick


def droop(held, hold_time, p):
    return held - (p.droop_rate + p.droop_level * (held - p.hold_centre)) * hold_time


def read_transfer(held, p):
    offset = held - p.hold_centre
    return p.read_offset + p.read_gain * offset + p.read_curvature * offset ** 2


def read_memory(levels, p):
    """A read keeps read_memory of the read before it, the first read of a record none."""
    previous = np.empty_like(levels)
    previous[..., 1:] = levels[..., :-1]
    previous[..., 0] = p.read_offset
    return levels + p.read_memory * (previous - p.read_offset)


# noise

def noise(shape, scale, generator):
    if generator is None or scale == 0:
        return np.zeros(shape)
    return scale * generator.standard_normal(shape)


# frames

def written(time, vin, vctrl, launches, p, generator=None):
    """Held levels of every frame launched at launches, frame after frame."""
    time, vin = merged(time, vin, p)
    instants = sampling_instants(launches, vctrl, p)
    joins = joining_instants(instants, vctrl, p)
    held = np.empty_like(instants)
    levels = np.empty_like(instants)
    previous = write_transfer(p.centre, p)
    for frame in range(len(launches)):
        start = p.centre + (previous - p.write_offset) / p.write_gain
        levels[frame] = tracked(time, vin, instants[frame], joins[frame], start, p)
        sample = write_transfer(levels[frame], p) + noise(CELLS, p.write_noise, generator)
        held[frame] = write_memory(sample, previous, p)
        previous = held[frame]
    return instants, held


def merged(time, vin, p):
    """The buffered input on the input's own breakpoints and on the grid of its slow part."""
    grid, level = buffered(time, vin, p)
    points = np.union1d(time, grid)
    slow_part = np.interp(points, grid, level - np.interp(grid, time, vin))
    return points, np.interp(points, time, vin) + slow_part


def read_out(held, instants, stops, p, reads=Reads(), generator=None):
    read_times = np.asarray(stops)[..., None] + reads.first + reads.slot * np.arange(CELLS)
    kept = droop(held, read_times - instants, p)
    levels = read_transfer(kept, p)
    levels = read_memory(levels, p)
    return levels + noise(levels.shape, p.read_noise, generator)


def read_back(time, vin, vctrl, stop, p, clock=Clock(), reads=Reads(), noise_scale=0.0, seed=None):
    """The 32 levels that the memory reads back at vout after a stop at time stop."""
    generator = None if noise_scale == 0 or seed is None else np.random.default_rng(seed)
    scaled = scale_noise(p, noise_scale)
    launches = launch_edges(clock, frozen_launch(clock, stop) + clock.period / 2)
    instants, held = written(time, vin, vctrl, launches, scaled, generator)
    return read_out(held[-1], instants[-1], stop, scaled, reads, generator)


def frames(time, vin, vctrl, p, clock=Clock(), reads=Reads(), stop_delay=41.3e-9,
           noise_scale=0.0, seed=None):
    """Read-back of every frame of a record, each as if a stop had frozen it."""
    generator = None if noise_scale == 0 or seed is None else np.random.default_rng(seed)
    scaled = scale_noise(p, noise_scale)
    launches = launch_edges(clock, time[-1] - 2 * clock.period)
    instants, held = written(time, vin, vctrl, launches, scaled, generator)
    return launches, read_out(held, instants, launches + stop_delay, scaled, reads, generator)


def scale_noise(p, scale):
    values = dict(p.values)
    for name in ("write_noise", "read_noise"):
        entry = dict(values[name])
        entry["value"] = entry["value"] * scale
        values[name] = entry
    return Parameters(values, p.corner, p.source)


def chain_gain(p):
    return p.write_gain * p.read_gain


def input_noise(p):
    return np.hypot(p.write_noise / p.write_gain, p.read_noise / chain_gain(p))


def control_for_step(pitch, p):
    return p.vctrl_ref + (1 / pitch - 1 / p.step_ref) / p.step_slope
