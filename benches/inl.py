"""Endpoint-fit integral nonlinearity of the inl bench."""

import sys
from collections import defaultdict

from records import RecordError, main, read_table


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


def compute(folder):
    rows = read_table(folder / "inl_points.txt", ["capture", "cell", "input", "read"])
    by_cell = defaultdict(list)
    for row in rows:
        by_cell[int(row["cell"])].append((row["input"], row["read"]))
    counts = {len(points) for points in by_cell.values()}
    if counts != {9}:
        raise RecordError(f"every cell needs nine captures, found {sorted(counts)}")
    if len(by_cell) != 4:
        raise RecordError(f"one cell in every segment expected, found {sorted(by_cell)}")
    figures = {}
    for cell, points in sorted(by_cell.items()):
        inputs, reads = zip(*points)
        figures[f"inl_cell{cell}_pct"] = endpoint_inl_pct(inputs, reads)
    figures = {"inl_pct": max(figures.values()), **figures}
    return figures


if __name__ == "__main__":
    sys.exit(main(compute))
