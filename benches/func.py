"""Read-back errors of the func bench."""

import sys

from records import RecordError, main, read_table

LOW, HIGH, GUARD = 0, 1, 2


def median(values):
    ordered = sorted(values)
    middle = len(ordered) // 2
    if len(ordered) % 2:
        return ordered[middle]
    return 0.5 * (ordered[middle - 1] + ordered[middle])


def count_errors(kinds, reads, min_swing, tolerance=0.1):
    """Cells whose read lies more than tolerance x swing from their level.

    The two levels are the medians of the low and the high cells, so the
    chain's own gain and offset set them. A swing under min_swing, or of the
    wrong sign, means the written pattern did not come back, and every judged
    cell counts as wrong.
    """
    if len(kinds) != len(reads):
        raise RecordError("kinds and reads differ in length")
    if any(kind not in (LOW, HIGH, GUARD) for kind in kinds):
        raise RecordError("unknown cell kind")
    lows = [read for kind, read in zip(kinds, reads) if kind == LOW]
    highs = [read for kind, read in zip(kinds, reads) if kind == HIGH]
    if not lows or not highs:
        raise RecordError("the pattern needs low and high cells")
    if min_swing <= 0:
        raise RecordError("min_swing must be positive")
    low_level, high_level = median(lows), median(highs)
    swing = high_level - low_level
    if swing < min_swing:
        return len(lows) + len(highs), swing
    errors = sum(1 for read in lows if abs(read - low_level) > tolerance * swing)
    errors += sum(1 for read in highs if abs(read - high_level) > tolerance * swing)
    return errors, swing


def compute(folder):
    cells = read_table(folder / "func_reads.txt", ["cell", "kind", "read"])
    limits = read_table(folder / "func_swing.txt", ["min_swing"])
    if len(cells) != 32 or sorted(int(row["cell"]) for row in cells) != list(range(32)):
        raise RecordError("func_reads.txt must hold cells 0 to 31 once each")
    errors, swing = count_errors([int(row["kind"]) for row in cells],
                                 [row["read"] for row in cells],
                                 limits[0]["min_swing"])
    return {"errors": errors, "read_swing_mv": 1000 * swing}


if __name__ == "__main__":
    sys.exit(main(compute))
