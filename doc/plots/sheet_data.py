"""Readers and small measurements shared by the datasheet plots."""

import math
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "benches"))

from records import RecordError, read_table as read_records


class SheetError(Exception):
    pass


def read_table(path, columns):
    """Rows of a table that a deck wrote with echo, under a header of the given columns."""
    try:
        return read_records(path, columns)
    except RecordError as error:
        raise SheetError(str(error)) from None


def read_columns(path, count):
    """Columns of a file that ngspice wrote with wrdata, which has no header."""
    path = Path(path)
    if not path.is_file():
        raise SheetError(f"{path}: missing")
    columns = [[] for _ in range(count)]
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if line.strip():
            for column, value in zip(columns, numbers(path, number, line.split(), count)):
                column.append(value)
    if len(columns[0]) < 2:
        raise SheetError(f"{path}: fewer than two points")
    return columns


def numbers(path, number, fields, count):
    if len(fields) != count:
        raise SheetError(f"{path}:{number}: {len(fields)} fields, {count} expected")
    try:
        values = [float(field) for field in fields]
    except ValueError:
        raise SheetError(f"{path}:{number}: not a number: {' '.join(fields)}") from None
    if not all(math.isfinite(value) for value in values):
        raise SheetError(f"{path}:{number}: not finite")
    return values


def listing(names):
    return names[0] if len(names) == 1 else ", ".join(names[:-1]) + " and " + names[-1]


def read_table_text(path, number, field):
    return numbers(path, number, [field], 1)[0]


def run_label(folder):
    """Corner of a run and what it simulated, from its deck and netlist."""
    return ", ".join(run_parts(folder))


def run_parts(folder):
    """Condition of a run (process, supply, temperature and any passive corners) and what it simulated."""
    folder = Path(folder)
    deck, cells = folder / "run.sp", folder / "cells.spice"
    for path in (deck, cells):
        if not path.is_file():
            raise SheetError(f"{path}: missing, so the run is unknown")
    first = deck.read_text().splitlines()[0]
    if not first.startswith("* run at "):
        raise SheetError(f"{deck}: the first line does not name the corner")
    extracted, schematic = [], []
    for match in re.finditer(r"^\* (\w+)(, extracted by .*)?$", cells.read_text(), re.M):
        (extracted if match.group(2) else schematic).append(match.group(1))
    parts = [f"{listing(extracted)} extracted"] if extracted else []
    parts += [f"{listing(schematic)} schematic"] if schematic else []
    if not parts:
        raise SheetError(f"{cells}: names no block")
    condition = first[len("* run at "):]
    if len(condition.split(", ")) < 3:
        raise SheetError(f"{deck}: the first line does not give process, supply and temperature")
    return condition, ", ".join(parts)


def crossing(xs, ys, level):
    """First x at which y passes level, interpolated linearly between the points around it."""
    if len(xs) != len(ys) or len(xs) < 2:
        raise SheetError("a crossing needs two or more matching points")
    for index in range(1, len(xs)):
        below, above = ys[index - 1] - level, ys[index] - level
        if below == 0:
            return xs[index - 1]
        if below * above < 0 or above == 0:
            fraction = below / (below - above)
            return xs[index - 1] + fraction * (xs[index] - xs[index - 1])
    raise SheetError(f"the curve never reaches {level}")


def log_crossing(frequencies, ys, level):
    """Crossing on a logarithmic frequency axis."""
    logs = [math.log10(frequency) for frequency in frequencies]
    return 10 ** crossing(logs, ys, level)


def endpoint_residuals(inputs, reads):
    """Distance of every read from the line through the end points, in percent of the end-to-end span."""
    if len(inputs) != len(reads) or len(inputs) < 3:
        raise SheetError("an endpoint fit needs three or more matching points")
    points = sorted(zip(inputs, reads))
    (x_first, y_first), (x_last, y_last) = points[0], points[-1]
    if x_last <= x_first or y_last == y_first:
        raise SheetError("the points do not span a range")
    slope = (y_last - y_first) / (x_last - x_first)
    span = abs(y_last - y_first)
    return [(x, 100 * (y - (y_first + slope * (x - x_first))) / span) for x, y in points]


def integrated_rms(frequencies, densities):
    """rms of a noise density, taking the power as a power law of frequency between the points, as .noise does."""
    if len(frequencies) != len(densities) or len(frequencies) < 2:
        raise SheetError("an integral needs two or more matching points")
    total = 0.0
    for index in range(1, len(frequencies)):
        f_low, f_high = frequencies[index - 1], frequencies[index]
        p_low, p_high = densities[index - 1] ** 2, densities[index] ** 2
        if f_low <= 0 or f_high <= f_low:
            raise SheetError("the frequencies do not rise from above zero")
        if p_low == 0 or p_high == 0:
            total += 0.5 * (f_high - f_low) * (p_low + p_high)
            continue
        ratio = f_high / f_low
        exponent = math.log(p_high / p_low) / math.log(ratio)
        if abs(exponent + 1) < 1e-9:
            total += p_low * f_low * math.log(ratio)
        else:
            total += p_low * f_low / (exponent + 1) * (ratio ** (exponent + 1) - 1)
    return math.sqrt(total)
