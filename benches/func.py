"""Read-back errors, read offsets and held timing of the func bench."""

import sys

from records import RecordError, main, read_table

LOW, HIGH, GUARD = 0, 1, 2
RECORDS = (1, 2)


def median(values):
    ordered = sorted(values)
    middle = len(ordered) // 2
    if len(ordered) % 2:
        return ordered[middle]
    return 0.5 * (ordered[middle - 1] + ordered[middle])


def levels(kinds, reads):
    """Medians of the low and the high cells of one record."""
    if len(kinds) != len(reads):
        raise RecordError("kinds and reads differ in length")
    if any(kind not in (LOW, HIGH, GUARD) for kind in kinds):
        raise RecordError("unknown cell kind")
    lows = [read for kind, read in zip(kinds, reads) if kind == LOW]
    highs = [read for kind, read in zip(kinds, reads) if kind == HIGH]
    if not lows or not highs:
        raise RecordError("the pattern needs low and high cells")
    return median(lows), median(highs)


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
    result = judge({1: (kinds, reads)}, min_swing, tolerance)
    return result["errors"], result["swing"], result["worst"]


def judge(records, min_swing, tolerance=0.02):
    """Errors and read offsets over records that share one chain.

    records maps a record number to its kinds and reads, cell by cell. A
    record whose own swing is under min_swing counts every judged cell as
    wrong and takes no part in the chain's levels. The levels are the
    medians of the low and the high cells of the other records together,
    and a judged cell's offset is its read minus the level of its kind.

    Returns a dict with errors, swing (of the last record that failed, or
    of the chain), worst (largest distance over the swing, None when no
    record passed), spread (largest minus smallest offset) and the record,
    cell and offset of the judged cell furthest from its level.
    """
    if min_swing <= 0:
        raise RecordError("min_swing must be positive")
    errors = 0
    passed = {}
    swing = None
    for record, (kinds, reads) in records.items():
        low, high = levels(kinds, reads)
        if high - low < min_swing:
            errors += sum(1 for kind in kinds if kind != GUARD)
            swing = high - low
        else:
            passed[record] = (kinds, reads)
    result = {"errors": errors, "swing": swing, "worst": None, "spread": None,
              "worst_record": None, "worst_cell": None, "worst_offset": None}
    if not passed:
        return result

    lows = [read for kinds, reads in passed.values() for kind, read in zip(kinds, reads) if kind == LOW]
    highs = [read for kinds, reads in passed.values() for kind, read in zip(kinds, reads) if kind == HIGH]
    low_level, high_level = median(lows), median(highs)
    swing = high_level - low_level
    offsets = []
    for record, (kinds, reads) in passed.items():
        for cell, (kind, read) in enumerate(zip(kinds, reads)):
            if kind != GUARD:
                offsets.append((read - (high_level if kind == HIGH else low_level), record, cell))
    errors += sum(1 for offset, _, _ in offsets if abs(offset) > tolerance * swing)
    furthest = max(offsets, key=lambda entry: abs(entry[0]))
    result.update(errors=errors, swing=swing, worst=abs(furthest[0]) / swing,
                  spread=max(entry[0] for entry in offsets) - min(entry[0] for entry in offsets),
                  worst_record=furthest[1], worst_cell=furthest[2], worst_offset=furthest[0])
    return result


def timing(rows):
    """held after the stop, the first read after held and the window of each record, in ns."""
    by_record = {int(row["record"]): row for row in rows}
    if len(rows) != len(RECORDS) or sorted(by_record) != list(RECORDS):
        raise RecordError(f"func_held.txt must hold records {list(RECORDS)} once each")
    figures = {}
    delays = []
    gaps = []
    for record, name in zip(RECORDS, ("early", "late")):
        row = by_record[record]
        if not row["stop"] < row["held"] < row["first_read"]:
            raise RecordError(f"record {record}: stop, held and first read are out of order")
        delay = 1e9 * (row["held"] - row["stop"])
        delays.append(delay)
        gaps.append(1e9 * (row["first_read"] - row["held"]))
        figures[f"held_{name}_ns"] = delay
        figures[f"window_{name}_ns"] = 1e9 * (row["first_sample"] - row["stop"])
    # The held timing row is judged on the stop while the clock is high, the case that it was
    # written for. A stop while the clock is low gets its record one clock period later, and so
    # its held, which is printed beside it.
    figures["held_ns"] = delays[0]
    figures["read_after_held_ns"] = min(gaps)
    return figures


def compute(folder):
    cells = read_table(folder / "func_reads.txt", ["record", "cell", "kind", "read"])
    limits = read_table(folder / "func_swing.txt", ["written_swing", "min_swing"])
    held = read_table(folder / "func_held.txt", ["record", "stop", "held", "first_read", "first_sample"])
    written = limits[0]["written_swing"]
    if written <= 0:
        raise RecordError("written_swing must be positive")

    records = {}
    read_cells = None
    for record in RECORDS:
        rows = sorted((row for row in cells if int(row["record"]) == record), key=lambda row: row["cell"])
        numbers = [int(row["cell"]) for row in rows]
        if len(set(numbers)) != len(numbers) or not set(numbers) <= set(range(32)):
            raise RecordError(f"func_reads.txt must hold each read cell of record {record} once, from 0 to 31")
        if read_cells is not None and numbers != read_cells:
            raise RecordError("the two records were not read in the same cells")
        read_cells = numbers
        kinds = [int(row["kind"]) for row in rows]
        for segment in range(4):
            found = {kind for number, kind in zip(numbers, kinds) if number // 8 == segment}
            if not {LOW, HIGH} <= found:
                raise RecordError(f"record {record} has no low and high cell read in segment {segment}")
        records[record] = (kinds, [row["read"] for row in rows])
    if sum(len(kinds) for kinds, _ in records.values()) != len(cells):
        raise RecordError(f"func_reads.txt holds a record other than {list(RECORDS)}")

    result = judge(records, limits[0]["min_swing"])
    figures = {"errors": result["errors"], "read_swing_mv": 1000 * result["swing"],
               "chain_gain": result["swing"] / written}
    if result["worst"] is not None:
        figures["worst_error_pct"] = 100 * result["worst"]
        figures["offset_spread_mv"] = 1000 * result["spread"]
        figures["offset_worst_record"] = result["worst_record"]
        figures["offset_worst_cell"] = result["worst_cell"]
        figures["offset_worst_mv"] = 1000 * result["worst_offset"]
    figures.update(timing(held))
    return figures


if __name__ == "__main__":
    sys.exit(main(compute))
