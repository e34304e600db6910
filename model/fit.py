import math
from pathlib import Path

import numpy as np

import model


class FitError(Exception):
    pass


# tables

def read_columns(path, columns):
    """A table written by wrdata with vector names, time first."""
    path = Path(path)
    if not path.is_file():
        raise FitError(f"{path}: missing")
    lines = path.read_text().splitlines()
    if not lines:
        raise FitError(f"{path}: empty")
    header = lines[0].split()
    missing = [name for name in columns if name not in header]
    if missing:
        raise FitError(f"{path}: no column {', '.join(missing)}")
    try:
        data = np.array([[float(field) for field in line.split()] for line in lines[1:] if line.strip()])
    except ValueError:
        raise FitError(f"{path}: a row that is not numbers") from None
    if data.ndim != 2 or len(data) < 2 or data.shape[1] != len(header):
        raise FitError(f"{path}: rows do not match the {len(header)} columns of the header")
    if not np.all(np.isfinite(data)):
        raise FitError(f"{path}: values that are not finite")
    time = data[:, header.index(columns[0])]
    if np.any(np.diff(time) < 0):
        raise FitError(f"{path}: time runs backwards")
    return {name: data[:, header.index(name)] for name in columns}


def crossings(time, values, level, rising):
    above = values > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    left, right = values[index], values[index + 1]
    return time[index] + (level - left) / (right - left) * (time[index + 1] - time[index])


def crossing(time, values, level, rising, after=-math.inf, name="signal"):
    found = crossings(time, values, level, rising)
    found = found[found > after]
    if len(found) == 0:
        edge = "rising" if rising else "falling"
        raise FitError(f"{name}: no {edge} crossing of {level:.4g} V after {after:.4g} s")
    return found[0]


def sample(time, values, when):
    when = np.asarray(when)
    if np.any(when < time[0]) or np.any(when > time[-1]):
        raise FitError("a sample time lies outside the simulated time")
    return np.interp(when, time, values)


# timing

def step_law(points):
    """Mean step against vctrl as a straight line in 1/step through two or more points."""
    vctrl = np.array([point[0] for point in points], dtype=float)
    steps = np.array([point[1] for point in points], dtype=float)
    if len(points) < 2 or np.ptp(vctrl) < 1e-6:
        raise FitError("the step law needs two control points")
    if np.any(steps <= 0):
        raise FitError("a step that is not positive")
    slope, intercept = np.polyfit(vctrl, 1 / steps, 1)
    if slope <= 0:
        raise FitError("the step does not shorten as vctrl rises")
    reference = vctrl[0]
    return reference, 1 / (intercept + slope * reference), slope


def control_for(step, reference, reference_step, slope):
    return reference + (1 / step - 1 / reference_step) / slope


def latency_law(points):
    """Latency from the clock edge to the fall of s0 as a fixed part plus a number of steps."""
    steps = np.array([point[0] for point in points], dtype=float)
    latency = np.array([point[1] for point in points], dtype=float)
    if len(points) < 2 or np.ptp(steps) < 1e-13:
        raise FitError("the latency law needs two different steps")
    per_step, fixed = np.polyfit(steps, latency, 1)
    return fixed, per_step


def tap_offsets(falls):
    falls = np.asarray(falls, dtype=float)
    if len(falls) != model.CELLS or np.any(np.diff(falls) <= 0):
        raise FitError("the strobe falls must come once for each of 32 cells, in order")
    pitch = (falls[-1] - falls[0]) / (model.CELLS - 1)
    return falls - falls[0] - pitch * np.arange(model.CELLS), pitch


# transfer

def transfer(levels, held, centre):
    """Shared gain and curvature, with an offset and a gain of its own for each cell, by least squares.

    levels are the inputs of each record and held is records by cells. The cells' own gains
    and offsets are returned as differences from the shared ones.
    """
    held = np.asarray(held, dtype=float)
    records, cells = held.shape
    levels = np.asarray(levels, dtype=float)
    if levels.ndim == 1:
        levels = np.repeat(levels[:, None], cells, axis=1)
    if records < 3 or len(np.unique(np.round(levels.mean(axis=1), 3))) < 3:
        raise FitError("a curved transfer needs three levels")
    rows, targets = [], []
    for record in range(records):
        for cell in range(cells):
            offset = levels[record, cell] - centre
            row = np.zeros(2 * cells + 1)
            row[cell] = 1
            row[cells + cell] = offset
            row[-1] = offset ** 2
            rows.append(row)
            targets.append(held[record, cell])
    solution, *_ = np.linalg.lstsq(np.array(rows), np.array(targets), rcond=None)
    offsets, gains = solution[:cells], solution[cells:2 * cells]
    return offsets.mean(), gains.mean(), solution[-1], offsets - offsets.mean(), gains - gains.mean()


def slow_and_memory(errors, slopes, slow_parts, kicks, mask):
    """Fraction of the slow settling and the write memory, by least squares.

    errors are held levels less the DC transfer, slopes the transfer's gain at each level,
    slow_parts the input less its slow response, and kicks the old less the new level of
    the cell that joins two taps later.
    """
    design = np.column_stack([-np.asarray(slopes)[mask] * np.asarray(slow_parts)[mask],
                              np.asarray(kicks)[mask]])
    if np.linalg.matrix_rank(design) < 2:
        raise FitError("the frames do not tell slow settling from write memory")
    target = np.asarray(errors)[mask]
    (fraction, coefficient), *_ = np.linalg.lstsq(design, target, rcond=None)
    cost = float(np.sum((design @ [fraction, coefficient] - target) ** 2))
    return fraction, coefficient, cost


def droop_law(held, later, since, centre):
    """Loss of a held level per second, and its change per volt of level."""
    held = np.asarray(held, dtype=float)
    lost = held - np.asarray(later, dtype=float)
    since = np.asarray(since, dtype=float)
    if np.ptp(held) < 1e-3:
        raise FitError("the droop fit needs cells at more than one level")
    if np.any(since <= 0):
        raise FitError("the droop fit needs a later time for every cell")
    design = np.column_stack([since, (held - centre) * since])
    (rate, level), *_ = np.linalg.lstsq(design, lost, rcond=None)
    return rate, level


def readout_twice(held, reads, previous, hold_centre):
    """Read transfer and read memory from a record read twice, each cell after another cell.

    Rows of held, reads and previous are the two readouts, columns the cells. The memory
    comes from the difference of each cell's two reads, so that an offset of its own, which
    a single readout can't tell from the read before it, cancels. The transfer is then
    fitted to both readouts with the memory taken out.
    """
    held = np.asarray(held, dtype=float)
    reads = np.asarray(reads, dtype=float)
    previous = np.asarray(previous, dtype=float)
    if held.ndim != 2 or held.shape[0] != 2 or held.shape != reads.shape or held.shape != previous.shape:
        raise FitError("two readouts of the same cells are needed, as rows of equal length")
    if held.shape[1] < 8:
        raise FitError("the read fit needs eight cells or more")
    moved = previous[1] - previous[0]
    if np.ptp(moved) < 1e-3:
        raise FitError("the reads before each cell do not differ between the readouts")
    offset = held - hold_centre
    if np.ptp(offset) < 1e-3:
        raise FitError("the read fit needs cells at more than one level")

    gain = 1.0
    for _ in range(3):
        change = reads[1] - reads[0] - gain * (held[1] - held[0])
        (drift, memory), *_ = np.linalg.lstsq(np.column_stack([np.ones_like(moved), moved]), change, rcond=None)
        plain = reads - memory * previous - drift * np.array([[0.0], [1.0]])
        design = np.column_stack([np.ones(offset.size), offset.ravel(), offset.ravel() ** 2])
        (constant, gain, curvature), *_ = np.linalg.lstsq(design, plain.ravel(), rcond=None)
    return constant / (1 - memory), gain, curvature, memory


def least_squares(residuals, start, scale, rounds=40, delta=1e-2):
    """Parameters that minimise the sum of squares of residuals(values), by Levenberg-Marquardt.

    The parameters are taken in units of scale, and the Jacobian from forward differences of
    delta in those units.
    """
    scale = np.asarray(scale, dtype=float)
    unit = np.asarray(start, dtype=float) / scale

    def evaluate(values):
        found = np.asarray(residuals(values * scale), dtype=float)
        if not np.all(np.isfinite(found)):
            raise FitError("a residual that is not finite")
        return found

    current = evaluate(unit)
    cost = float(current @ current)
    damping = 1e-3
    for _ in range(rounds):
        jacobian = np.empty((len(current), len(unit)))
        for index in range(len(unit)):
            shifted = unit.copy()
            shifted[index] += delta
            jacobian[:, index] = (evaluate(shifted) - current) / delta
        normal = jacobian.T @ jacobian
        gradient = jacobian.T @ current
        for _ in range(12):
            step = np.linalg.solve(normal + damping * np.diag(np.diag(normal) + 1e-12 * np.max(np.diag(normal))), -gradient)
            trial = evaluate(unit + step)
            if trial @ trial < cost:
                break
            damping *= 4
        else:
            break
        unit, current, cost = unit + step, trial, float(trial @ trial)
        damping = max(damping / 3, 1e-9)
        if np.max(np.abs(step)) < 1e-4:
            break
    return unit * scale, cost
