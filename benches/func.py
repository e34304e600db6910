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


def count_errors(kinds, reads, min_swing, tolerance=0.02):
    """Judged cells whose read lies more than tolerance x swing from its predicted level.

    The chain's offset and gain are taken from the medians of the low and
    the high cells, so the predicted levels are those medians, and the swing
    between them is the written swing times the chain's gain. A tolerance
    of 0.02 is therefore 2% of the written swing referred to the input. A
    swing under min_swing, or of the wrong sign, means the written pattern
    did not come back, and every judged cell counts as wrong.

    Returns the error count, the read swing and the worst distance of a
    judged cell from its level as a fraction of the swing (None when the
    swing check failed).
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
        return len(lows) + len(highs), swing, None
    distances = [abs(read - low_level) for read in lows] + [abs(read - high_level) for read in highs]
    errors = sum(1 for distance in distances if distance > tolerance * swing)
    return errors, swing, max(distances) / swing


def compute(folder):
    cells = read_table(folder / "func_reads.txt", ["cell", "kind", "read"])
    limits = read_table(folder / "func_swing.txt", ["written_swing", "min_swing"])
    if len(cells) != 32 or sorted(int(row["cell"]) for row in cells) != list(range(32)):
        raise RecordError("func_reads.txt must hold cells 0 to 31 once each")
    written = limits[0]["written_swing"]
    if written <= 0:
        raise RecordError("written_swing must be positive")
    errors, swing, worst = count_errors([int(row["kind"]) for row in cells],
                                        [row["read"] for row in cells],
                                        limits[0]["min_swing"])
    figures = {"errors": errors, "read_swing_mv": 1000 * swing, "chain_gain": swing / written}
    if worst is not None:
        figures["worst_error_pct"] = 100 * worst
    return figures


if __name__ == "__main__":
    sys.exit(main(compute))
