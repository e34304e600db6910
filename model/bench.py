import json
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import fit
import model
import simulate
from fit import FitError
from simulate import SimulationError

CLOCK = model.Clock(first_edge=4.1e-9, period=32e-9, high=12.8e-9)
CLOCK_START = 4e-9
SPREAD = 0.02
SPAN = 0.25
SLOT = 15e-9
READ_LEAD = 134.7e-9
READ_SAMPLE = 14.4e-9
STOP_PHASE = 9.3e-9
PROBE = 20e-9
PULSE_HEIGHT = 0.2
PULSE_RISE = 7.5e-9

# training run: frames 0 to 5 at three levels, 6 to 8 of edges, 9 and 10 at the centre, the
# last one frozen by a stop; the timing run's frames 0 and 1 at both control points, as far as
# cell 8
TRAINING_FRAMES = 11
TIMING_FRAMES = 2
TIMING_CELL = 8
FROZEN_AFTER = 8e-9
DC_LEVELS = (0.0, 0.0, 1.0, 1.0, -1.0, -1.0)
LATENCY_GUESS = 6.35e-9
CHANGE_AFTER = 31.45e-9

# Group 0 of the next frame joins at tap -5, as cell 27 samples, so in frames written back
# to back cell 27 samples the kick of that join, which a frozen record never sees. Its
# offset comes from the frozen frame alone, it takes the shared gain, and the tracking
# fit leaves it out.
NEXT_JOIN_CELL = 32 - 5

# Edges come every 2.25 ns, so that consecutive edges fall a quarter of a step later
# against the sampling instants. Two frames have 1 ns ramps and one 0.3 ns ramps.
EDGE_PERIOD = 2.25e-9
EDGE_RAMPS = (1e-9, 1e-9, 0.3e-9)
EDGE_SEED = 5

# read run: a staircase written a cell every 2 ns, a quiet hold, then the record read twice
READ_WRITE_START = 10e-9
READ_WRITE_PITCH = 2e-9
READ_HELD = 250e-9
READ_START = 265.6e-9
READ_SETTLE = 60e-9

# the judged frame is the fourth after the reset
PULSE_FRAME = 3

# The training run reads four cells of its frozen frame, which sets the read offset of the
# whole circuit; the read run gives the rest of the readout.
CALIBRATION_CELLS = (4, 12, 20, 28)

# The read run reads its cells in bit-reversed order, so that the read before each read
# is far from it in the record and the read memory is told apart from the read gain.
READ_ORDER = tuple(int(f"{cell:05b}"[::-1], 2) for cell in range(32))

# The record is read a second time in the opposite order, so that every cell is read after
# two different cells and the read memory comes from the difference of its two reads.
READ_ORDERS = (READ_ORDER, READ_ORDER[::-1])

def pwl(points):
    text = " ".join(f"{time:.6e} {value:.6f}" for time, value in points)
    words = text.split()
    lines = [" ".join(words[index:index + 12]) for index in range(0, len(words), 12)]
    return "\n+ ".join(lines)


def source(name, positive, points, resistance, node):
    return f"v{name} {positive} 0 pwl(\n+ {pwl(points)})\nr{name} {positive} {node} {resistance}"


def two_points(value):
    return f"0 {value} 1e-3 {value}"


# training run

def start_control(corner, supply, temperature):
    """vctrl of a 1.0 ns step in the delay table's row for this corner."""
    text = (simulate.ROOT / "tables" / "delay_start.sp").read_text()
    rows = dict((name, number) for number, name in re.findall(r"^\* (\d+) (\w+)$", text, re.MULTILINE))
    if corner not in rows:
        raise FitError(f"the delay table has no row for corner {corner}")
    number = rows[corner]

    def value(name):
        found = re.search(rf"^\.csparam delay_{name}_{number} = (\S+)$", text, re.MULTILINE)
        if not found:
            raise FitError(f"the delay table's row {number} has no {name}")
        return float(found.group(1))

    if abs(value("vdd") - supply) > 1e-3 or abs(value("temp") - temperature) > 0.5:
        raise FitError(f"the delay table's row for {corner} is at another supply or temperature")
    return value("vctrl")


def launches(count):
    return CLOCK.first_edge + CLOCK.period * np.arange(count)


def nominal_change(launch):
    """Between the last cell of the frame launched at launch and the first of the next."""
    return launch + LATENCY_GUESS + CHANGE_AFTER


def training_input(centre):
    """Frames at three levels, each level twice, then frames of edges between random levels."""
    frames = launches(TRAINING_FRAMES)
    levels = [centre + level * SPAN / 2 for level in DC_LEVELS]
    points = [(0.0, centre)]
    for frame in range(1, len(levels)):
        if levels[frame] != levels[frame - 1]:
            change = nominal_change(frames[frame - 1])
            points += [(change, levels[frame - 1]), (change + 0.2e-9, levels[frame])]

    generator = np.random.default_rng(EDGE_SEED)
    when, level = nominal_change(frames[len(levels) - 1]), levels[-1]
    points.append((when, level))
    for frame, ramp in enumerate(EDGE_RAMPS, start=len(levels)):
        while when + EDGE_PERIOD <= nominal_change(frames[frame]):
            target = level
            while abs(target - level) < 0.05:
                target = centre + generator.uniform(-1, 1) * SPAN / 2
            points += [(when + ramp, target), (when + EDGE_PERIOD, target)]
            when += EDGE_PERIOD
            level = target
    change = nominal_change(frames[len(levels) + len(EDGE_RAMPS) - 1])
    points += [(change, level), (change + 0.2e-9, centre), (2e-6, centre)]
    return np.array(points)


def training_deck(folder, paths, centre, vctrl):
    points = training_input(centre)
    frames = launches(TRAINING_FRAMES)
    control = two_points(f"{vctrl:.6f}")
    holds = [simulate.hold_node(paths["netlist"], cell) for cell in range(32)]
    vectors = "clk " + " ".join(f"s{cell}" for cell in range(32)) + " " + " ".join(holds)
    stop = frames[-1] - CLOCK.first_edge + CLOCK_START + STOP_PHASE
    stop_words = f"0 0 {stop:.6e} 0 {stop + 0.2e-9:.6e} {{vdd}} {stop + 8.2e-9:.6e} {{vdd}} {stop + 8.4e-9:.6e} 0"
    read = stop + READ_LEAD
    vectors = "vout " + vectors
    values = dict(paths, input=pwl(points), control=control, stop=stop_words,
                  selects=select_sources([read], [CALIBRATION_CELLS]), saves=vectors,
                  after=f"wrdata model_training.txt {vectors}",
                  end=f"{read + len(CALIBRATION_CELLS) * SLOT + 1e-9:.6e}")
    deck = simulate.render("model_circuit.sp", folder, values, "model_training.sp")
    return deck, points, holds, read


def strobe_falls(data, count, supply):
    """Clock rises and the fall of every strobe in each of the first count frames."""
    half = supply / 2
    time = data["time"]
    clocks = fit.crossings(time, data["clk"], half, True)
    if len(clocks) < count:
        raise FitError(f"clk: {count} rising edges expected, {len(clocks)} found")
    clocks = clocks[:count]
    cells = [name for name in data if re.fullmatch(r"s\d+", name)]
    falls = np.empty((count, len(cells)))
    for column, name in enumerate(cells):
        cell = int(name[1:])
        found = fit.crossings(time, data[name], half, False)
        for frame, edge in enumerate(clocks):
            inside = found[(found > edge + (3 + cell) * 1e-9) & (found < edge + (10 + cell) * 1e-9)]
            if len(inside) != 1:
                raise FitError(f"{name}: {len(inside)} falls in frame {frame}, one expected")
            falls[frame, column] = inside[0]
    return clocks, falls


def timing_deck(folder, paths, vctrl):
    values = dict(paths, vctrl=f"{vctrl:.6f}", second=f"{vctrl + SPREAD:.6f}",
                  end=f"{launches(TIMING_FRAMES)[-1] + LATENCY_GUESS + TIMING_CELL * 1e-9 + 2e-9:.6e}")
    return simulate.render("model_timing.sp", folder, values)


def timing_fit(data, first, second, vctrl, supply):
    """Timing law from the training frames, and its slope from the timing run's last frames.

    data holds the training run, first and second the timing run at vctrl and at vctrl + SPREAD.
    """
    clocks, falls = strobe_falls(data, TRAINING_FRAMES, supply)

    # Frame 0 follows the reset, so the settling is fitted from frame 1 on.
    frames = np.arange(1, TRAINING_FRAMES)
    offsets, pitches = zip(*(fit.tap_offsets(falls[frame]) for frame in frames))
    offsets, pitches = np.mean(offsets, axis=0), np.array(pitches)
    latencies = falls[frames, 0] - clocks[frames]
    ages = launches(TRAINING_FRAMES)[frames] - CLOCK.first_edge
    (running, share, settle_tau), _ = fit.least_squares(
        lambda values: (values[0] * (1 - values[1] * np.exp(-ages / values[2])) - pitches) * 1e12,
        (1e-9, 0.01, 100e-9), (1e-9, 0.01, 100e-9))
    if not 10e-9 < settle_tau < 2e-6:
        raise FitError(f"the step settles with {settle_tau:.4g} s, outside 10 ns to 2 us")
    left = np.exp(-ages / settle_tau)
    (latency_running, latency_settle), *_ = np.linalg.lstsq(np.column_stack([np.ones_like(left), -left]),
                                                           latencies, rcond=None)

    # slope of the step law and the latency per step from the same frame at both points
    # The step at the last frame is scaled to a long-running one by the settling just fitted.
    last = TIMING_FRAMES - 1
    scale = 1 - share * np.exp(-(launches(TIMING_FRAMES)[last] - CLOCK.first_edge) / settle_tau)
    ends = []
    for run in (first, second):
        run_clocks, run_falls = strobe_falls(run, TIMING_FRAMES, supply)
        ends.append(((run_falls[last, 1] - run_falls[last, 0]) / TIMING_CELL / scale,
                     run_falls[last, 0] - run_clocks[last]))
    ratio = ends[1][0] / ends[0][0]
    reference, reference_step, slope = fit.step_law([(vctrl, running), (vctrl + SPREAD, running * ratio)])
    per_step = (ends[1][1] - ends[0][1]) / (ends[1][0] - ends[0][0])
    residual = pitches - running * (1 - share * left)
    found = {
        "vctrl_ref": (reference, "V", "vctrl of the training run, the delay table's point for a 1.0 ns step"),
        "step_ref": (reference_step, "s", "step at vctrl_ref once the line has written for a long time"),
        "step_slope": (slope, "1/(s V)", "change of 1/step per volt of vctrl"),
        "step_settle": (share, "1", "shortfall of the step when writing starts, as a fraction of step_ref"),
        "settle_tau": (settle_tau, "s", "time constant of the step's settling after writing starts"),
        "latency_fixed": (latency_running - per_step * reference_step, "s", "clock edge to the fall of s0, fixed part"),
        "latency_steps": (per_step, "1", "clock edge to the fall of s0, in steps of the line"),
        "latency_settle": (latency_settle, "s", "shortfall of the latency when writing starts"),
        "tap_offset": (list(offsets), "s", "fall of each strobe against a straight line from s0 to s31"),
    }
    return found, float(np.sqrt(np.mean(residual ** 2)))


# write side

def write_fit(data, points, holds, centre, p):
    time = data["time"]
    held_nodes = np.array([data[name] for name in holds])
    frames = launches(TRAINING_FRAMES)

    def probe(launch, delay=PROBE, late=0.0):
        instants = model.sampling_instants(launch, p.vctrl_ref, p)
        return np.array([fit.sample(time, held_nodes[cell], instants[cell] + delay) for cell in range(32)]) + late

    # The stop freezes the last frame, whose cells are then held as a record is. The other
    # frames are probed while the next frame runs, so each cell's difference between the
    # frozen frame and frame 1, both at the centre after a frame at the centre, is added
    # to every probe.
    frozen = model.sampling_instants(frames[-1], p.vctrl_ref, p)
    final = np.array([fit.sample(time, held_nodes[cell], frozen[-1] + FROZEN_AFTER) for cell in range(32)])
    late = final - probe(frames[1])

    # write transfer, slow settling and write memory from the frames at fixed levels
    # Cells 0 and 1 sample within 2 ns of a level change at a frame boundary, so they
    # are left out of the frames that follow one. Frame 0 follows the operating point.
    dc = np.arange(1, len(DC_LEVELS))
    levels = np.array(DC_LEVELS)[dc]
    clean = [index for index in range(len(dc)) if index == 0 or levels[index] == levels[index - 1]]
    changed = [index for index in range(len(dc)) if index not in clean]
    order = clean + changed
    fixed = dc[order]
    held = np.array([probe(frames[frame], late=late) for frame in fixed])
    before_join = -model.TRACKING_TAPS * p.step_ref - 0.1e-9
    instants = np.array([model.sampling_instants(frames[frame], p.vctrl_ref, p) for frame in fixed])
    priors = np.array([probe(frames[frame], before_join, late) for frame in fixed])
    observed = held.copy()
    mask = np.ones_like(observed, dtype=bool)
    mask[len(clean):, :2] = False
    mask[:, NEXT_JOIN_CELL] = False
    source_time, source_level = points[:, 0], points[:, 1]
    inputs = np.interp(instants, source_time, source_level)
    kicks = np.zeros_like(observed)
    for cell in range(30):
        if (cell + 2) // model.SEGMENT == cell // model.SEGMENT:
            kicks[:, cell] = priors[:, cell + 2] - observed[:, cell + 2]

    effective = inputs.copy()
    for _ in range(3):
        offset, gain, curvature, cell_offsets, cell_gains = fit.transfer(effective[:len(clean)],
                                                             observed[:len(clean)], centre)
        shared = effective[0, NEXT_JOIN_CELL] - centre
        cell_gains[NEXT_JOIN_CELL] = 0.0
        cell_offsets[NEXT_JOIN_CELL] = (observed[0, NEXT_JOIN_CELL] - offset - gain * shared
                                        - curvature * shared ** 2)
        trial = extend(p, {"centre": (centre, "V", ""), "write_offset": (offset, "V", ""),
                           "write_gain": (gain, "1", ""), "write_curvature": (curvature, "1/V", ""),
                           "write_cell_offset": (list(cell_offsets), "V", ""),
                           "write_cell_gain": (list(cell_gains), "1", "")})
        errors = observed - model.write_transfer(inputs, trial)
        slopes = gain + 2 * curvature * (inputs - centre)
        best = None
        for slow_tau in np.geomspace(3e-9, 200e-9, 40):
            grid, slow = model.slow_response(source_time, source_level, slow_tau)
            parts = inputs - np.interp(instants, grid, slow)
            fraction, coefficient, cost = fit.slow_and_memory(errors, slopes, parts, kicks, mask)
            if best is None or cost < best[0]:
                best = (cost, slow_tau, fraction, coefficient, parts)
        _, slow_tau, fraction, coefficient, parts = best
        effective = inputs - fraction * parts
        observed = held - coefficient * kicks
    found = {
        "centre": (centre, "V", "input level that puts the buffer output at 0.26 V"),
        "write_offset": (offset, "V", "held level at the centre input"),
        "write_gain": (gain, "1", "held level per volt of input, at DC"),
        "write_curvature": (curvature, "1/V", "second-order term of the held level"),
        "write_cell_offset": (list(cell_offsets), "V", "offset of each cell's held level"),
        "write_cell_gain": (list(cell_gains), "1", "difference of each cell's gain from write_gain"),
        "slow_fraction": (fraction, "1", "shortfall of the buffer's gain above a few MHz against DC"),
        "slow_tau": (slow_tau, "s", "time constant of the recovery of that shortfall"),
        "write_memory": (coefficient, "1", "change of a held level per volt between the old and new "
                                            "level of the cell that joins two taps later"),
    }
    p = extend(p, found)

    # tracking law from the frames of edges
    edges = np.arange(len(DC_LEVELS), len(DC_LEVELS) + len(EDGE_RAMPS))
    instants = np.array([model.sampling_instants(frames[frame], p.vctrl_ref, p) for frame in edges])
    joins = model.joining_instants(instants, p.vctrl_ref, p)
    prior = np.array([probe(frames[frame], before_join, late) for frame in edges])
    target = np.array([probe(frames[frame], late=late) for frame in edges])
    merged_time, merged_level = model.merged(source_time, source_level, p)
    start = centre + (prior - p.write_offset) / p.write_gain

    def residuals(values):
        tau, tau_level, aperture, aperture_level = values
        trial = extend(p, {"tau": (tau, "s", ""), "tau_level": (tau_level, "1/V", ""),
                           "aperture": (aperture, "s", ""), "aperture_level": (aperture_level, "s/V", "")})
        level = model.tracked(merged_time, merged_level, instants, joins, start, trial)
        predicted = model.write_memory(model.write_transfer(level, trial), prior, trial)
        return np.delete(predicted - target, NEXT_JOIN_CELL, axis=-1).ravel()

    (tau, tau_level, aperture, aperture_level), cost = fit.least_squares(
        residuals, (200e-12, 0.0, -70e-12, 0.0), (100e-12, 1.0, 100e-12, 100e-12))
    if not 20e-12 < tau < 1e-9 or not -400e-12 < aperture < 400e-12:
        raise FitError(f"the tracking fit ends outside its range: tau {tau:.4g} s, aperture {aperture:.4g} s")
    found.update({
        "tau": (tau, "s", "time constant of the cell branch from the 50 ohm source, at the centre"),
        "tau_level": (tau_level, "1/V", "change of tau per volt of tracked level, as a fraction of tau"),
        "aperture": (aperture, "s", "lag of the effective sampling instant behind the strobe fall, at the centre"),
        "aperture_level": (aperture_level, "s/V", "change of the aperture per volt of input at the strobe fall"),
    })
    tracking_rms = float(np.sqrt(cost / (target.size - len(edges))))

    hold_centre = float(model.write_transfer(centre, extend(p, found)).mean())
    found["hold_centre"] = (hold_centre, "V", "mean held level at the centre input")
    return found, tracking_rms


def extend(p, found):
    values = dict(p.values)
    for name, (value, unit, meaning) in found.items():
        values[name] = {"value": value, "unit": unit, "meaning": meaning}
    return model.Parameters(values, p.corner, p.source)


# read run

def select_sources(record_starts, orders):
    lines = []
    for cell in range(32):
        points = [(0.0, 0.0)]
        for start, sequence in zip(record_starts, orders):
            if cell not in sequence:
                continue
            begin = start + sequence.index(cell) * SLOT
            points += [(begin, 0.0), (begin + 0.3e-9, "vdd"), (begin + 14.4e-9, "vdd"), (begin + 14.7e-9, 0.0)]
        points.append((points[-1][0] + 1e-6, 0.0))
        words = [f"{time:.6e} {'{vdd}' if value == 'vdd' else f'{value:.6f}'}" for time, value in points]
        lines.append(f"vrsel{cell} rselsrc{cell} 0 pwl({' '.join(words)})\nrrsel{cell} rselsrc{cell} rsel{cell} 100")
    return "\n".join(lines)


def read_instants():
    return READ_WRITE_START + READ_WRITE_PITCH * (np.arange(model.CELLS) + 1)


def read_deck(folder, paths, p):
    """Held levels across the span, rising with the cell, so that bit-reversed reads jump."""
    holds = [simulate.hold_node(paths["netlist"], cell) for cell in range(32)]
    instants = read_instants()
    levels = p.centre + SPAN * (np.arange(model.CELLS) / (model.CELLS - 1) - 0.5)
    points = [(0.0, p.centre)]
    for cell, level in enumerate(levels):
        change = instants[cell] - READ_WRITE_PITCH + 0.1e-9
        points += [(change, points[-1][1]), (change + 0.1e-9, level)]
    end = instants[-1] + 1e-9
    points += [(end, levels[-1]), (end + 0.2e-9, p.centre), (2e-6, p.centre)]

    edge = 35e-12
    lines = []
    for cell, instant in enumerate(instants):
        shape = [(0.0, 0.0), (instant - READ_WRITE_PITCH - edge, 0.0), (instant - READ_WRITE_PITCH + edge, "vdd"),
                 (instant - edge, "vdd"), (instant + edge, 0.0)]
        lines.append(pwl_source(f"s{cell}", shape))
    for group in range(4):
        lines.append(pwl_source(f"g{group}", [(0.0, 0.0), (5e-9, 0.0), (5.1e-9, "vdd"), (end, "vdd"), (end + 0.1e-9, 0.0)]))
        lines.append(pwl_source(f"gb{group}", [(0.0, "vdd"), (5e-9, "vdd"), (5.1e-9, 0.0), (end, 0.0), (end + 0.1e-9, "vdd")]))
    values = dict(paths, input=pwl(points),
                  held=f"0 0 {READ_HELD:.6e} 0 {READ_HELD + 0.1e-9:.6e} {{vdd}}", strobes="\n".join(lines),
                  selects=select_sources([READ_START, READ_START + 32 * SLOT], READ_ORDERS),
                  holds=" ".join(holds), end=f"{READ_START + 64 * SLOT + 1e-9:.6e}")
    return simulate.render("model_read.sp", folder, values), holds


def pwl_source(name, points):
    words = [f"{time:.6e} {'{vdd}' if value == 'vdd' else f'{value:.6f}'}" for time, value in points]
    return f"v{name} {name}src 0 pwl({' '.join(words)})\nr{name} {name}src {name} 50"


def calibration_reads(data, holds, read, p):
    """Held levels, hold times and reads of the training run's reads of its frozen frame."""
    time = data["time"]
    frozen = model.sampling_instants(launches(TRAINING_FRAMES)[-1], p.vctrl_ref, p)
    cells = list(CALIBRATION_CELLS)
    held = np.array([fit.sample(time, data[holds[cell]], frozen[-1] + FROZEN_AFTER) for cell in cells])
    read_times = read + SLOT * np.arange(len(cells)) + READ_SAMPLE
    return held, read_times - frozen[cells], fit.sample(time, data["vout"], read_times)


def read_fit(folder, holds, p, calibration):
    data = fit.read_columns(folder / "model_read.txt", ["time", "vout"] + holds)
    time = data["time"]
    nodes = np.array([data[name] for name in holds])

    # droop before held rises
    # Once col is live, every follower couples its hold node to col, so the loss is
    # taken while col still sits at vss.
    # The hold nodes settle for some tens of ns after the staircase's last edges, so the
    # droop is taken from READ_SETTLE on, and each read is referred to its cell's level
    # just before held rises.
    settled = read_instants()[-1] + READ_SETTLE
    quiet = READ_HELD - 1e-9
    early = np.array([fit.sample(time, node, settled) for node in nodes])
    start = np.array([fit.sample(time, node, quiet) for node in nodes])
    rate, level = fit.droop_law(early, start, np.full(model.CELLS, quiet - settled), p.hold_centre)
    written = np.full(model.CELLS, quiet)
    found = {
        "droop_rate": (rate, "V/s", "loss of a held level per second at hold_centre"),
        "droop_level": (level, "1/s", "change of droop_rate per volt of held level"),
    }
    p = extend(p, found)

    # read transfer and read memory from the two readouts
    reads, kept, previous = [], [], []
    for number, order in enumerate(READ_ORDERS):
        slots = np.array([order.index(cell) for cell in range(32)])
        read_times = READ_START + SLOT * (32 * number + slots) + READ_SAMPLE
        reads.append(fit.sample(time, data["vout"], read_times))
        kept.append(model.droop(start, read_times - written, p))
    reads, kept = np.array(reads), np.array(kept)
    for number, order in enumerate(READ_ORDERS):
        before = [reads[number][order[slot - 1]] for slot in range(1, 32)]
        first = reads[number - 1][READ_ORDERS[number - 1][-1]] if number else reads.mean()
        previous.append(np.array([([first] + before)[order.index(cell)] for cell in range(32)]))
    previous = np.array(previous)

    # The first read of the record has no read before it, so it is taken against the read
    # offset, as the clamp holds col near it.
    for _ in range(2):
        offset, gain, curvature, memory = fit.readout_twice(kept, reads, previous, p.hold_centre)
        previous[0][READ_ORDER[0]] = offset
    # offset of the whole circuit's reads of the training run's frozen frame
    trial = extend(p, {"read_offset": (offset, "V", ""), "read_gain": (gain, "1", ""),
                       "read_curvature": (curvature, "1/V", ""), "read_memory": (memory, "1", "")})
    held, read_times, measured = calibration
    predicted = model.read_memory(model.read_transfer(model.droop(held, read_times, trial), trial), trial)
    shift = float(np.mean(measured - predicted))
    offset += shift / (1 - memory)
    found.update({
        "read_offset": (offset, "V", "read level of a cell held at hold_centre"),
        "read_gain": (gain, "1", "read level per volt of held level"),
        "read_curvature": (curvature, "1/V", "second-order term of the read level"),
        "read_memory": (memory, "1", "change of a read per volt of the read before it"),
    })
    return found, shift


# pulse run

def pulse_input(centre, p):
    """Pulse of 200 mV for 10 ns with 1 ns edges, after a frame near the top of the span."""
    base, top, before = centre - PULSE_HEIGHT / 2, centre + PULSE_HEIGHT / 2, centre + SPAN / 2
    judged = launches(PULSE_FRAME + 1)[-1]
    previous = judged - CLOCK.period
    fall = model.sampling_instants(previous, p.vctrl_ref, p)[27] + 0.3e-9
    rise = model.sampling_instants(judged, p.vctrl_ref, p)[0] + PULSE_RISE
    points = [(0.0, centre), (previous - 6.1e-9, centre), (previous - 5.9e-9, before), (fall, before),
              (fall + 1e-9, base), (rise, base), (rise + 1e-9, top), (rise + 11e-9, top), (rise + 12e-9, base),
              (2e-6, base)]
    return np.array(points), judged


def pulse_deck(folder, paths, centre, vctrl, p):
    points, judged = pulse_input(centre, p)
    stop = judged - CLOCK.first_edge + CLOCK_START + STOP_PHASE
    read = stop + READ_LEAD
    holds = [simulate.hold_node(paths["netlist"], cell) for cell in range(32)]
    vectors = "vout " + " ".join(f"s{cell}" for cell in range(32)) + " " + " ".join(holds)
    stop_words = f"0 0 {stop:.6e} 0 {stop + 0.2e-9:.6e} {{vdd}} {stop + 8.2e-9:.6e} {{vdd}} {stop + 8.4e-9:.6e} 0"
    values = dict(paths, input=pwl(points), control=two_points(f"{vctrl:.6f}"), stop=stop_words,
                  selects=select_sources([read], [tuple(range(32))]), saves=vectors,
                  after=f"wrdata model_pulse.txt {vectors}", end=f"{read + 32 * SLOT + 1e-9:.6e}")
    deck = simulate.render("model_circuit.sp", folder, values, "model_pulse.sp")
    return deck, points, stop, holds, model.sampling_instants(judged, vctrl, p), read


def pulse_reads(folder, holds, instants, read, supply):
    """Strobe falls, held levels and reads of the judged frame from the pulse run."""
    names = ["time", "vout"] + [f"s{cell}" for cell in range(32)] + holds
    data = fit.read_columns(folder / "model_pulse.txt", names)
    time = data["time"]
    strobes = np.array([fit.crossing(time, data[f"s{cell}"], supply / 2, False, after=instants[cell] - 0.5e-9,
                                     name=f"s{cell}") for cell in range(32)])
    held = np.array([fit.sample(time, data[name], instants[-1] + FROZEN_AFTER) for name in holds])
    reads = fit.sample(time, data["vout"], read + np.arange(32) * SLOT + READ_SAMPLE)
    return strobes, held, reads


def write_parameters(folder, corner, p, runs):
    data = {"generated": f"by model/bench.py, the bench model of signoff/gavel_strobe.toml, at corner {corner} "
                         f"in {folder}",
            "corner": corner, "runs": runs, "parameters": p.values}
    (folder / "model_parameters.json").write_text(json.dumps(data, indent=1) + "\n")


def main():
    paths_env = simulate.environment()
    folder = Path(paths_env["dir"])
    paths = {"header": paths_env["header"], "netlist": paths_env["netlist"], "benches": str(simulate.BENCHES)}
    supply = float(paths_env["vdd"])

    # training run and noise run
    start = start_control(paths_env["corner"], supply, float(paths_env["temp"]))
    noise = simulate.render("model_noise.sp", folder, dict(paths, hold=simulate.hold_node(paths["netlist"], 29)))
    noise_log = simulate.run(noise)
    centre = simulate.figure(noise_log, "centre_v")
    track_noise = simulate.figure(noise_log, "track_noise_v")
    read_noise = simulate.figure(noise_log, "read_noise_v")
    training, training_points, holds, training_read = training_deck(folder, paths, centre, start)
    training_log = simulate.run(training)
    timing_log = simulate.run(timing_deck(folder, paths, start))

    data = fit.read_columns(folder / "model_training.txt",
                            ["time", "clk", "vout"] + [f"s{cell}" for cell in range(32)] + holds)
    first, second = (fit.read_columns(folder / f"model_timing_{name}.txt", ["time", "clk", "s0", f"s{TIMING_CELL}"])
                     for name in ("first", "second"))
    found, timing_rms = timing_fit(data, first, second, start, supply)
    p = extend(model.Parameters({}, paths_env["corner"]), found)
    more, tracking_rms = write_fit(data, training_points, holds, centre, p)
    found.update(more)
    p = extend(p, found)
    calibration = calibration_reads(data, holds, training_read, p)
    del data

    # read run and the judged pulse, at the training run's vctrl
    vctrl = start
    read, read_holds = read_deck(folder, paths, p)
    pulse, points, stop, pulse_holds, pulse_instants, pulse_read = pulse_deck(folder, paths, centre, vctrl, p)
    read_log = simulate.run(read)
    pulse_log = simulate.run(pulse)
    more, read_shift = read_fit(folder, read_holds, p, calibration)
    found.update(more)
    found["write_noise"] = (track_noise, "V", "rms noise of a held level, from .noise while tracking")
    found["read_noise"] = (read_noise, "V", "rms noise of a read at vout, from .noise while reading")
    p = extend(p, found)

    strobes, probed, transistor = pulse_reads(folder, pulse_holds, pulse_instants, pulse_read, supply)
    predicted = model.read_back(points[:, 0], points[:, 1], vctrl, stop, p, CLOCK)
    gain = model.chain_gain(p)
    errors = (transistor - predicted) / gain
    err_rms = float(np.sqrt(np.mean(errors ** 2)))
    dr_db = 20 * np.log10(SPAN / model.input_noise(p))
    instants = model.sampling_instants(model.frozen_launch(CLOCK, stop), vctrl, p)

    # held levels of the judged frame, to tell the write side from the read side
    frozen = model.launch_edges(CLOCK, model.frozen_launch(CLOCK, stop) + CLOCK.period / 2)
    _, model_held = model.written(points[:, 0], points[:, 1], vctrl, frozen, p)
    held_errors = (probed - model_held[-1]) / p.write_gain

    cpu = {name: simulate.cpu_seconds(text) for name, text in
           (("noise", noise_log), ("training", training_log), ("timing", timing_log), ("read", read_log),
            ("pulse", pulse_log))}
    runs = {"cpu_seconds": cpu, "vctrl": vctrl, "pulse_simulated_s": pulse_read + 32 * SLOT + 1e-9}
    write_parameters(folder, paths_env["corner"], p, runs)
    with open(folder / "model_pulse_result.txt", "w") as table:
        print("cell strobe model_instant input transistor model error_v held_error_v", file=table)
        for cell in range(32):
            level = np.interp(instants[cell], points[:, 0], points[:, 1])
            print(f"{cell} {strobes[cell]:.6e} {instants[cell]:.6e} {level:.6f} {transistor[cell]:.6f} "
                  f"{predicted[cell]:.6f} {errors[cell]:.6e} {held_errors[cell]:.6e}", file=table)

    print(f"vctrl_v = {vctrl:.6g}")
    print(f"step_ns = {model.step(vctrl, p) * 1e9:.6g}")
    print(f"latency_ns = {(p.latency_fixed + p.latency_steps * model.step(vctrl, p)) * 1e9:.6g}")
    print(f"aperture_ps = {p.aperture * 1e12:.6g}")
    print(f"aperture_level_ps_per_v = {p.aperture_level * 1e12:.6g}")
    print(f"tau_ps = {p.tau * 1e12:.6g}")
    print(f"tau_level_per_v = {p.tau_level:.6g}")
    print(f"bandwidth_mhz = {1 / (2 * np.pi * p.tau) / 1e6:.6g}")
    print(f"gain = {gain:.6g}")
    print(f"write_gain = {p.write_gain:.6g}")
    print(f"read_gain = {p.read_gain:.6g}")
    print(f"write_memory_pct = {p.write_memory * 100:.6g}")
    print(f"read_memory_pct = {p.read_memory * 100:.6g}")
    print(f"droop_mv_per_us = {p.droop_rate * 1e-3:.6g}")
    print(f"tracking_fit_mv_rms = {tracking_rms * 1e3:.6g}")
    print(f"read_shift_mv = {read_shift * 1e3:.6g}")
    print(f"step_settle_fit_ps_rms = {timing_rms * 1e12:.6g}")
    print(f"step_settle_pct = {p.step_settle * 100:.6g}")
    print(f"settle_tau_ns = {p.settle_tau * 1e9:.6g}")
    print(f"noise_uv_rms = {model.input_noise(p) * 1e6:.6g}")
    print(f"strobe_error_ps_rms = {np.sqrt(np.mean((instants - strobes) ** 2)) * 1e12:.6g}")
    print(f"held_err_mv_rms = {np.sqrt(np.mean(held_errors ** 2)) * 1e3:.6g}")
    for name, seconds in cpu.items():
        print(f"{name}_cpu_s = {seconds:.6g}")
    print(f"err_mv_rms = {err_rms * 1e3:.6g}")
    print(f"dr_db = {dr_db:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SimulationError, FitError, KeyError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
