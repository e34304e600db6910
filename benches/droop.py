"""Held-cell droop of the droop bench, for each input level after the stop."""

import sys

from records import RecordError, main, read_table

# input after the stop: top of the span, its bottom, 0.25 V below it, 0 V
CASES = {0: "span", 1: "bottom", 2: "below", 3: "zero"}


def cell_droop(hold_after_sample, hold_before_held, first_read, second_read):
    """Change of a held cell from its sampling edge to 500 ns after the stop.

    The early part is the hold node itself until held rises, with col at vss.
    The late part is the difference of two reads with the same select timing,
    so pedestal and column coupling cancel in it. The follower's gain is
    taken as one, which understates the late part by its shortfall from one.
    """
    return (hold_before_held - hold_after_sample) + (second_read - first_read)


def compute(folder):
    rows = read_table(folder / "droop_cells.txt",
                      ["case", "cell", "hold_after_sample", "hold_before_held", "first_read", "second_read"])
    by_case = {case: {} for case in CASES}
    for row in rows:
        case, cell = row["case"], int(row["cell"])
        if case not in CASES:
            raise RecordError(f"unknown case {case:g}")
        if cell in by_case[case]:
            raise RecordError(f"case {case:g} has cell {cell} twice")
        by_case[case][cell] = cell_droop(row["hold_after_sample"], row["hold_before_held"],
                                         row["first_read"], row["second_read"])
    cells = {tuple(sorted(changes)) for changes in by_case.values()}
    if len(cells) != 1 or not next(iter(cells)):
        raise RecordError(f"every case of {sorted(CASES)} must hold the same cells")

    figures = {}
    worst = None
    for case, name in CASES.items():
        cell, change = max(by_case[case].items(), key=lambda item: abs(item[1]))
        figures[f"droop_{name}_mv"] = 1000 * abs(change)
        if worst is None or abs(change) > abs(worst[2]):
            worst = (case, cell, change)
    return {"droop_mv": 1000 * abs(worst[2]), **figures,
            "droop_worst_case": worst[0], "droop_worst_cell": worst[1], "droop_worst_signed_mv": 1000 * worst[2]}


if __name__ == "__main__":
    sys.exit(main(compute))
