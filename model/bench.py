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
CLOCK_EDGE = 0.2e-9
SPREAD = 0.02
SPAN = 0.25
SLOT = 15e-9
READ_LEAD = 134.7e-9
READ_SAMPLE = 14.4e-9
STOP_PHASE = 9.3e-9
REARM = 664e-9
WARMUP_READS = 182e-9
WARMUP_STOP = CLOCK_START + CLOCK.period + STOP_PHASE
PROBE = 20e-9
HELD_DELAY = 0.3e-9
PULSE_HEIGHT = 0.2
PULSE_RISE = 7.5e-9
TIMING_FIRST = CLOCK_START + 20 * CLOCK.period
EDGE_FRACTIONS = (0.03, 0.1, 0.3, 0.5, 0.7, 0.9, 0.97)

# The array run reads its cells in bit-reversed order, so that the read before each read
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


# timing run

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


def timing_deck(folder, paths, vctrl):
    edges = []
    for launch in (TIMING_FIRST, TIMING_FIRST + CLOCK.period):
        edges += [(launch, 0.0), (launch + CLOCK_EDGE, "{vdd}"), (launch + CLOCK.high, "{vdd}"),
                  (launch + CLOCK.high + CLOCK_EDGE, 0.0)]
    clock = " ".join(f"{time:.6e} {value}" for time, value in [(0.0, 0.0)] + edges)
    values = dict(paths, vctrl=f"{vctrl:.6f}", second=f"{vctrl + SPREAD:.6f}", clock=clock,
                  end=f"{TIMING_FIRST + CLOCK.period + 42e-9:.6e}", second_end=f"{TIMING_FIRST + 20e-9:.6e}")
    return simulate.render("model_timing.sp", folder, values)


def pulse_shape(time, values, rise, fall, supply, origin, reach=0.6e-9):
    window = (time > rise - reach) & (time < rise + reach)
    up = edge_shape(time[window], values[window], rise - reach, rise + reach, supply)
    window = (time > fall - reach) & (time < fall + reach)
    down = edge_shape(time[window], values[window], fall - reach, fall + reach, supply)
    points = [(up[0][0] - 0.1e-9, 0.0)] + up + [(up[-1][0] + 0.1e-9, supply)] + down + [(down[-1][0] + 0.1e-9, 0.0)]
    return [(when - origin, level) for when, level in points]


def timing_fit(folder, vctrl):
    names = (["time", "clk"] + [f"s{cell}" for cell in range(32)] + [f"g{group}" for group in range(4)]
             + [f"gb{group}" for group in range(4)])
    edges = fit.read_columns(folder / "model_edges.txt", names)
    second = fit.read_columns(folder / "model_second.txt", ["time", "clk", "s0", "s8"])
    half = float(simulate.environment()["vdd"]) / 2
    time = edges["time"]

    def both(name, rising):
        found = fit.crossings(time, edges[name], half, rising)
        if len(found) < 2:
            raise FitError(f"{name}: two waves need two {'rises' if rising else 'falls'}")
        return found[-2], found[-1]

    clocks = both("clk", True)
    falls = np.array([both(f"s{cell}", False) for cell in range(32)])
    rises = np.array([both(f"s{cell}", True) for cell in range(32)])
    offsets, pitch = fit.tap_offsets(falls[:, 1])
    _, first_pitch = fit.tap_offsets(falls[:, 0])
    latency = falls[0, 1] - clocks[1]
    first_latency = falls[0, 0] - clocks[0]

    # The second control point runs the first wave as far as cell 8, so it takes the
    # second wave's difference from the first at the start point.
    second_clock = fit.crossing(second["time"], second["clk"], half, True, name="clk")
    second_first = fit.crossing(second["time"], second["s0"], half, False, name="s0")
    second_last = fit.crossing(second["time"], second["s8"], half, False, name="s8")
    second_pitch = (second_last - second_first) / (falls[8, 0] - falls[0, 0]) * pitch
    second_latency = second_first - second_clock + latency - first_latency

    reference, reference_step, slope = fit.step_law([(vctrl, pitch), (vctrl + SPREAD, second_pitch)])
    fixed, per_step = fit.latency_law([(pitch, latency), (second_pitch, second_latency)])

    supply = 2 * half
    shapes = {}
    for cell in range(32):
        name = f"s{cell}"
        shapes[name] = pulse_shape(time, edges[name], rises[cell, 1], falls[cell, 1], supply, clocks[1])
    for group in range(4):
        name = f"g{group}"
        rise = fit.crossings(time, edges[name], half, True)
        fall = fit.crossings(time, edges[name], half, False)
        if len(rise) == 0 or len(fall) == 0 or fall[-1] < rise[-1]:
            raise FitError(f"{name}: no rise and fall in the second wave")
        shapes[name] = pulse_shape(time, edges[name], rise[-1], fall[-1], supply, clocks[1])

        # a segment park enable falls as its group joins, so its shape is taken upside down
        name = f"gb{group}"
        fall = fit.crossings(time, edges[name], half, False)
        rise = fit.crossings(time, edges[name], half, True)
        if len(rise) == 0 or len(fall) == 0 or rise[-1] < fall[-1]:
            raise FitError(f"{name}: no fall and rise in the second wave")
        shape = pulse_shape(time, supply - edges[name], fall[-1], rise[-1], supply, clocks[1])
        shapes[name] = [(when, supply - level) for when, level in shape]

    return {
        "vctrl_ref": (reference, "V", "vctrl of the timing run, the delay table's point for a 1.0 ns step"),
        "step_ref": (reference_step, "s", "mean sampling step at vctrl_ref"),
        "step_slope": (slope, "1/(s V)", "change of 1/step per volt of vctrl"),
        "latency_fixed": (fixed, "s", "clock edge to the fall of s0, fixed part"),
        "latency_steps": (per_step, "1", "clock edge to the fall of s0, in steps of the line"),
        "tap_offset": (list(offsets), "s", "fall of each strobe against a straight line from s0 to s31"),
        "first_wave_step": (first_pitch, "s", "mean step of a wave launched from idle, for reference"),
    }, shapes


def edge_shape(time, values, low, high, supply):
    """An edge as the times at which it crosses a few fractions of the supply.

    Every point of a source is a breakpoint of the simulator, so a replayed edge keeps
    seven points, which hold its timing and slope through the switch threshold.
    """
    rising = values[-1] > values[0]
    points = []
    for fraction in EDGE_FRACTIONS:
        level = fraction * supply
        points.append((fit.crossing(time, values, level, rising, after=low - 1e-12), level))
    points.sort()
    if points[-1][0] > high:
        raise FitError("an edge leaves its window")
    return points


def strobe_sources(shapes, launches):
    lines = []
    for name, shape in shapes.items():
        points = [(0.0, shape[0][1])]
        for launch in launches:
            points += [(launch + when, value) for when, value in shape]
            points.append((launch + shape[-1][0] + 1e-12, shape[-1][1]))
        lines.append(source(name, f"{name}src", points, 50, name))
    return "\n".join(lines)


def select_sources(record_starts, order=tuple(range(32)), orders=None):
    orders = orders or [order] * len(record_starts)
    lines = []
    for cell in range(32):
        points = [(0.0, 0.0)]
        for start, sequence in zip(record_starts, orders):
            begin = start + sequence.index(cell) * SLOT
            points += [(begin, 0.0), (begin + 0.3e-9, "vdd"), (begin + 14.4e-9, "vdd"), (begin + 14.7e-9, 0.0)]
        lines.append(select_source(cell, points))
    return "\n".join(lines)


def select_source(cell, points):
    words = []
    for time, value in points:
        words.append(f"{time:.6e} {'{vdd}' if value == 'vdd' else f'{value:.6f}'}")
    return f"vrsel{cell} rselsrc{cell} 0 pwl({' '.join(words)})\nrrsel{cell} rselsrc{cell} rsel{cell} 100"


# inputs

def frame_end(launch, p):
    """Just after the last cell of the frame launched at launch has sampled."""
    return model.sampling_instants(launch, p.vctrl_ref, p)[-1] + 0.15e-9


def array_input(centre, p):
    """Input of the array run and the frames whose held levels it judges."""
    high, low = centre + SPAN / 2, centre - SPAN / 2
    launches = [CLOCK.first_edge + CLOCK.period * (1 + index) for index in range(6)]
    warm = CLOCK.first_edge
    levels = [centre, high, high, low, low]
    points = [(0.0, centre)]
    for index in range(1, len(levels)):
        if levels[index] != levels[index - 1]:
            change = frame_end(launches[index - 1], p)
            points += [(change, levels[index - 1]), (change + 0.2e-9, levels[index])]

    # triangle of 1 ns edges with flats of 0.3 ns, so that the cells sample every phase
    when = frame_end(launches[-2], p)
    points += [(when, low), (when + 0.2e-9, centre)]
    when += 0.2e-9
    corners = [(0.5e-9, centre + 0.1), (0.3e-9, centre + 0.1), (1e-9, centre - 0.1), (0.3e-9, centre - 0.1)]
    end = frame_end(launches[-1], p) + 1e-9
    index = 0
    while when < end:
        duration, level = corners[index % 4]
        when += duration
        points.append((when, level))
        index += 1
        if index == 1:
            corners[0] = (1e-9, centre + 0.1)
    points += [(when + 1e-9, centre), (2e-6, centre)]
    return np.array(points), [warm] + launches, levels


def pulse_input(centre, p):
    """Pulse of 200 mV for 10 ns with 1 ns edges, after a frame near the top of the span."""
    base, top, before = centre - PULSE_HEIGHT / 2, centre + PULSE_HEIGHT / 2, centre + SPAN / 2
    previous = CLOCK.first_edge + CLOCK.period * 21
    judged = previous + CLOCK.period
    fall = model.sampling_instants(previous, p.vctrl_ref, p)[27] + 0.3e-9
    rise = model.sampling_instants(judged, p.vctrl_ref, p)[0] + PULSE_RISE
    points = [(0.0, centre), (670e-9, centre), (670.2e-9, before), (fall, before), (fall + 1e-9, base),
              (rise, base), (rise + 1e-9, top), (rise + 11e-9, top), (rise + 12e-9, base), (2e-6, base)]
    return np.array(points), judged


# array run

def array_deck(folder, paths, centre, shapes, p):
    points, written, levels = array_input(centre, p)
    launches = written[1:]
    judged = launches[-1]
    stop = judged - CLOCK.first_edge + CLOCK_START + STOP_PHASE
    held = judged + CLOCK.period + 3 * CLOCK.period + HELD_DELAY
    read = stop + READ_LEAD
    held_words = f"0 0 {held:.6e} 0 {held + 0.1e-9:.6e} {{vdd}}"
    holds = [simulate.hold_node(paths["netlist"], cell) for cell in range(32)]
    values = dict(paths, input=pwl(points), held=held_words, strobes=strobe_sources(shapes, written),
                  selects=select_sources([read, read + 32 * SLOT], orders=READ_ORDERS), holds=" ".join(holds),
                  end=f"{read + 64 * SLOT + 1e-9:.6e}")
    deck = simulate.render("model_array.sp", folder, values)
    plan = {"points": points, "launches": launches, "levels": levels, "stop": stop, "read": read,
            "holds": holds, "held": held}
    return deck, plan


def array_fit(folder, plan, centre, p):
    columns = ["time", "vout"] + plan["holds"]
    data = fit.read_columns(folder / "model_array.txt", columns)
    time = data["time"]
    holds = np.array([data[name] for name in plan["holds"]])

    def probe(launch, delay=PROBE):
        instants = model.sampling_instants(launch, p.vctrl_ref, p)
        return np.array([fit.sample(time, holds[cell], instants[cell] + delay) for cell in range(32)])

    launches, levels = plan["launches"], plan["levels"]
    held = np.array([probe(launch) for launch in launches])

    # write transfer, slow settling and write memory from the frames at fixed levels
    # Cells 0 and 1 sample within 2 ns of a level change at a frame boundary, so they
    # are left out of the frames that follow one.
    clean, changed = [0, 2, 4], [1, 3]
    fixed = clean + changed
    before_join = -model.TRACKING_TAPS * p.step_ref - 0.1e-9
    instants = np.array([model.sampling_instants(launches[index], p.vctrl_ref, p) for index in fixed])
    priors = np.array([probe(launches[index], before_join) for index in fixed])
    observed = held[fixed]
    mask = np.ones_like(observed, dtype=bool)
    mask[len(clean):, :2] = False
    source_time, source_level = plan["points"][:, 0], plan["points"][:, 1]
    inputs = np.interp(instants, source_time, source_level)
    kicks = np.zeros_like(observed)
    for cell in range(30):
        if (cell + 2) // model.SEGMENT == cell // model.SEGMENT:
            kicks[:, cell] = priors[:, cell + 2] - observed[:, cell + 2]

    effective = inputs.copy()
    for _ in range(3):
        offset, gain, curvature, cell_offsets = fit.transfer(effective[:len(clean)],
                                                             observed[:len(clean)], centre)
        trial = extend(p, {"centre": (centre, "V", ""), "write_offset": (offset, "V", ""),
                           "write_gain": (gain, "1", ""), "write_curvature": (curvature, "1/V", ""),
                           "write_cell_offset": (list(cell_offsets), "V", "")})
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
        observed = held[fixed] - coefficient * kicks
    found = {
        "centre": (centre, "V", "input level that puts the buffer output at 0.26 V"),
        "write_offset": (offset, "V", "held level at the centre input"),
        "write_gain": (gain, "1", "held level per volt of input, at DC"),
        "write_curvature": (curvature, "1/V", "second-order term of the held level"),
        "write_cell_offset": (list(cell_offsets), "V", "offset of each cell's held level"),
        "slow_fraction": (fraction, "1", "shortfall of the buffer's gain above a few MHz against DC"),
        "slow_tau": (slow_tau, "s", "time constant of the recovery of that shortfall"),
        "write_memory": (coefficient, "1", "change of a held level per volt between the old and new "
                                            "level of the cell that joins two taps later"),
    }
    p = extend(p, found)

    # tracking time constant and aperture from the triangle frame
    judged = launches[-1]
    instants = model.sampling_instants(judged, p.vctrl_ref, p)
    joins = model.joining_instants(instants, p.vctrl_ref, p)
    prior = probe(judged, before_join)
    merged_time, merged_level = model.merged(source_time, source_level, p)

    def residual(tau, aperture):
        trial = extend(p, {"tau": (tau, "s", ""), "aperture": (aperture, "s", "")})
        level = model.tracked(merged_time, merged_level, instants, joins, centre, trial)
        predicted = model.write_memory(model.write_transfer(level, trial), prior, trial)
        return float(np.sum((predicted - held[-1]) ** 2))

    tau, aperture, cost = fit.tracking(residual, (20e-12, 1e-9), (-400e-12, 400e-12))
    found["tau"] = (tau, "s", "time constant of the cell branch from the 50 ohm source")
    found["aperture"] = (aperture, "s", "lag of the effective sampling instant behind the strobe fall")
    p = extend(p, found)
    tracking_rms = float(np.sqrt(cost / 32))

    # droop of the judged frame before held rises
    # Once col is live, every follower couples its hold node to col, so the loss is
    # taken while col still sits at vss.
    quiet = plan["held"] - 1e-9
    before_held = np.array([fit.sample(time, holds[cell], quiet) for cell in range(32)])
    hold_centre = float(model.write_transfer(centre, p).mean())
    rate, level = fit.droop_law(held[-1], before_held, quiet - (instants + PROBE), hold_centre)
    found["hold_centre"] = (hold_centre, "V", "mean held level at the centre input")
    found["droop_rate"] = (rate, "V/s", "loss of a held level per second at hold_centre")
    found["droop_level"] = (level, "1/s", "change of droop_rate per volt of held level")
    p = extend(p, found)

    # read transfer and read memory from the two readouts of the triangle frame
    reads, kept, previous = [], [], []
    for number, order in enumerate(READ_ORDERS):
        slots = np.array([order.index(cell) for cell in range(32)])
        read_times = plan["read"] + SLOT * (32 * number + slots) + READ_SAMPLE
        reads.append(fit.sample(time, data["vout"], read_times))
        kept.append(model.droop(held[-1], read_times - instants, p))
    reads, kept = np.array(reads), np.array(kept)
    for number, order in enumerate(READ_ORDERS):
        before = [reads[number][order[slot - 1]] for slot in range(1, 32)]
        first = reads[number - 1][READ_ORDERS[number - 1][-1]] if number else reads.mean()
        previous.append(np.array([([first] + before)[order.index(cell)] for cell in range(32)]))
    previous = np.array(previous)

    # The first read of the record has no read before it, so it is taken against the read
    # offset, as the clamp holds col near it.
    for _ in range(2):
        offset, gain, curvature, memory = fit.readout_twice(kept, reads, previous, hold_centre)
        previous[0][READ_ORDER[0]] = offset
    found.update({
        "read_offset": (offset, "V", "read level of a cell held at hold_centre"),
        "read_gain": (gain, "1", "read level per volt of held level"),
        "read_curvature": (curvature, "1/V", "second-order term of the read level"),
        "read_memory": (memory, "1", "change of a read per volt of the read before it"),
    })
    return found, tracking_rms


def extend(p, found):
    values = dict(p.values)
    for name, (value, unit, meaning) in found.items():
        values[name] = {"value": value, "unit": unit, "meaning": meaning}
    return model.Parameters(values, p.corner, p.source)


# whole circuit

def pulse_deck(folder, paths, centre, vctrl, p):
    points, judged = pulse_input(centre, p)
    judged_stop = judged - CLOCK.first_edge + CLOCK_START + STOP_PHASE
    reads = [WARMUP_READS, judged_stop + READ_LEAD]
    holds = [simulate.hold_node(paths["netlist"], cell) for cell in range(32)]
    values = dict(paths, input=pwl(points), holds=" ".join(holds), vctrl=f"{vctrl:.6f}", warmup_stop=f"{WARMUP_STOP:.6e}",
                  stop=f"{judged_stop:.6e}", rearm=f"{REARM:.6e}", selects=select_sources(reads),
                  measures=pulse_measures(judged - CLOCK.first_edge + CLOCK_START, reads,
                                          holds,
                                          model.sampling_instants(judged, vctrl, p)),
                  end=f"{reads[-1] + 32 * SLOT + 1e-9:.6e}")
    deck = simulate.render("model_pulse.sp", folder, values)
    return deck, points, judged_stop


def pulse_measures(launch, reads, holds, instants):
    lines = ['echo "cell held" > model_pulse_held.txt']
    for cell in range(32):
        lines.append(f"meas tran held find v({holds[cell]}) at={instants[cell] + PROBE:.6e}")
        lines.append(f'echo "{cell} $&held" >> model_pulse_held.txt')
    lines.append('echo "record cell strobe read" > model_pulse_reads.txt')
    for record, start in enumerate(reads):
        for cell in range(32):
            if record:
                lines.append(f"meas tran strobe when v(s{cell})=$&half fall=1 from={instants[cell] - 0.5e-9:.6e}")
            else:
                lines.append("let strobe = 0")
            lines.append(f"meas tran level find v(vout) at={start + cell * SLOT + READ_SAMPLE:.6e}")
            lines.append(f'echo "{record} {cell} $&strobe $&level" >> model_pulse_reads.txt')
    return "\n".join(lines)


def pulse_reads(folder):
    table = fit.read_columns(folder / "model_pulse_reads.txt", ["record", "cell", "strobe", "read"])
    reads = {}
    for record, cell, strobe, level in zip(table["record"], table["cell"], table["strobe"], table["read"]):
        reads.setdefault(int(record), {})[int(cell)] = (strobe, level)
    for record in (0, 1):
        if sorted(reads.get(record, {})) != list(range(32)):
            raise FitError(f"model_pulse_reads.txt: record {record} must hold cells 0 to 31 once each")
    judged = reads[1]
    return np.array([judged[cell][0] for cell in range(32)]), np.array([judged[cell][1] for cell in range(32)])


def write_parameters(folder, corner, p, runs):
    data = {"corner": corner, "runs": runs, "parameters": p.values}
    (folder / "model_parameters.json").write_text(json.dumps(data, indent=1) + "\n")


def main():
    paths_env = simulate.environment()
    folder = Path(paths_env["dir"])
    paths = {"header": paths_env["header"], "netlist": paths_env["netlist"], "benches": str(simulate.BENCHES)}

    start = start_control(paths_env["corner"], float(paths_env["vdd"]), float(paths_env["temp"]))
    timing = timing_deck(folder, paths, start)
    noise = simulate.render("model_noise.sp", folder, dict(paths, hold=simulate.hold_node(paths["netlist"], 29)))
    timing_log = simulate.run(timing)
    noise_log = simulate.run(noise)
    found, shapes = timing_fit(folder, start)
    p = extend(model.Parameters({}, paths_env["corner"]), found)
    centre = simulate.figure(noise_log, "centre_v")
    track_noise = simulate.figure(noise_log, "track_noise_v")
    read_noise = simulate.figure(noise_log, "read_noise_v")
    vctrl = fit.control_for(1e-9, p.vctrl_ref, p.step_ref, p.step_slope)

    array, plan = array_deck(folder, paths, centre, shapes, p)
    pulse, points, stop = pulse_deck(folder, paths, centre, vctrl, p)
    array_log = simulate.run(array)
    pulse_log = simulate.run(pulse)

    more, tracking_rms = array_fit(folder, plan, centre, p)
    found.update(more)
    found["write_noise"] = (track_noise, "V", "rms noise of a held level, from .noise while tracking")
    found["read_noise"] = (read_noise, "V", "rms noise of a read at vout, from .noise while reading")
    p = extend(p, found)

    strobes, transistor = pulse_reads(folder)
    predicted = model.read_back(points[:, 0], points[:, 1], vctrl, stop, p, CLOCK)
    gain = model.chain_gain(p)
    errors = (transistor - predicted) / gain
    err_rms = float(np.sqrt(np.mean(errors ** 2)))
    dr_db = 20 * np.log10(SPAN / model.input_noise(p))
    instants = model.sampling_instants(model.frozen_launch(CLOCK, stop), vctrl, p)

    # held levels of the judged frame, to tell the write side from the read side
    probed = fit.read_columns(folder / "model_pulse_held.txt", ["cell", "held"])["held"]
    if len(probed) != 32:
        raise FitError("model_pulse_held.txt must hold 32 cells")
    launches = model.launch_edges(CLOCK, model.frozen_launch(CLOCK, stop) + CLOCK.period / 2)
    _, model_held = model.written(points[:, 0], points[:, 1], vctrl, launches, p)
    held_errors = (probed - model_held[-1]) / p.write_gain

    cpu = {name: simulate.cpu_seconds(text) for name, text in
           (("timing", timing_log), ("noise", noise_log), ("array", array_log), ("pulse", pulse_log))}
    runs = {"cpu_seconds": cpu, "vctrl": vctrl}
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
    print(f"tau_ps = {p.tau * 1e12:.6g}")
    print(f"bandwidth_mhz = {1 / (2 * np.pi * p.tau) / 1e6:.6g}")
    print(f"gain = {gain:.6g}")
    print(f"write_gain = {p.write_gain:.6g}")
    print(f"read_gain = {p.read_gain:.6g}")
    print(f"write_memory_pct = {p.write_memory * 100:.6g}")
    print(f"read_memory_pct = {p.read_memory * 100:.6g}")
    print(f"droop_mv_per_us = {p.droop_rate * 1e-3:.6g}")
    print(f"tracking_fit_mv_rms = {tracking_rms * 1e3:.6g}")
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
