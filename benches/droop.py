"""Held-cell droop of the droop bench."""

import sys

from records import RecordError, main, read_table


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
                      ["cell", "hold_after_sample", "hold_before_held", "first_read", "second_read"])
    figures = {}
    for row in rows:
        change = cell_droop(row["hold_after_sample"], row["hold_before_held"],
                            row["first_read"], row["second_read"])
        figures[f"droop_cell{int(row['cell'])}_mv"] = 1000 * change
    worst = max(figures.values(), key=abs)
    return {"droop_mv": abs(worst), **figures}


if __name__ == "__main__":
    sys.exit(main(compute))
