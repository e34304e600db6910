"""Endpoint-fit integral nonlinearity of the inl bench."""

import sys
from collections import defaultdict

from records import RecordError, main, read_table

MIN_CAPTURES = 5


def endpoint_inl_pct(inputs, reads):
    """Largest distance from the line through the two end points, in percent of the end-to-end read span."""
    if len(inputs) != len(reads) or len(inputs) < 3:
        raise RecordError("an endpoint fit needs three or more matching points")
    points = sorted(zip(inputs, reads))
    (x_first, y_first), (x_last, y_last) = points[0], points[-1]
    if x_last <= x_first:
        raise RecordError("the inputs do not span a range")
    span = y_last - y_first
    if span == 0:
        raise RecordError("the reads do not move over the input span")
    slope = span / (x_last - x_first)
    worst = max(abs(y - (y_first + slope * (x - x_first))) for x, y in points)
    return 100 * worst / abs(span)


def capture_steps(by_cell):
    """Mean over the cells of the read step from each capture to the next, in order of capture."""
    count = len(next(iter(by_cell.values())))
    steps = []
    for capture in range(1, count):
        changes = [points[capture][1] - points[capture - 1][1] for points in by_cell.values()]
        steps.append(sum(changes) / len(changes))
    return steps


def compute(folder):
    rows = read_table(folder / "inl_points.txt", ["capture", "cell", "input", "read", "source_vsd"])
    by_cell = defaultdict(dict)
    for row in rows:
        cell, capture = int(row["cell"]), int(row["capture"])
        if capture in by_cell[cell]:
            raise RecordError(f"cell {cell} has capture {capture} twice")
        by_cell[cell][capture] = (row["input"], row["read"])
    captures = {tuple(sorted(points)) for points in by_cell.values()}
    if len(captures) != 1:
        raise RecordError("the cells were not read in the same captures")
    numbers = captures.pop()
    if numbers != tuple(range(len(numbers))) or len(numbers) < MIN_CAPTURES:
        raise RecordError(f"captures 0 to {MIN_CAPTURES - 1} or more expected, found {list(numbers)}")
    if {cell // 8 for cell in by_cell} != {0, 1, 2, 3}:
        raise RecordError(f"cells {sorted(by_cell)} do not cover every segment")
    ordered = {cell: [points[capture] for capture in numbers] for cell, points in by_cell.items()}

    per_cell = {}
    for cell, points in sorted(ordered.items()):
        inputs, reads = zip(*points)
        per_cell[f"inl_cell{cell}_pct"] = endpoint_inl_pct(inputs, reads)
    figures = {"inl_pct": max(per_cell.values())}
    for number, step in enumerate(capture_steps(ordered), start=1):
        figures[f"step{number}_mv"] = 1000 * step
    figures["source_vsd_min_mv"] = 1000 * min(row["source_vsd"] for row in rows)
    figures.update(per_cell)
    return figures


if __name__ == "__main__":
    sys.exit(main(compute))
