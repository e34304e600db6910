"""Strict reader for the small result tables that the decks write with echo."""

import math
import os
import sys
from pathlib import Path


class RecordError(Exception):
    pass


def read_table(path, columns):
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: missing")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise RecordError(f"{path}: empty")
    if lines[0] != list(columns):
        raise RecordError(f"{path}: header {lines[0]} is not {list(columns)}")
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(columns):
            raise RecordError(f"{path}:{number}: {len(fields)} fields, {len(columns)} expected")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise RecordError(f"{path}:{number}: not a number: {' '.join(fields)}") from None
        if not all(math.isfinite(value) for value in values):
            raise RecordError(f"{path}:{number}: not finite: {' '.join(fields)}")
        rows.append(dict(zip(columns, values)))
    if not rows:
        raise RecordError(f"{path}: no rows")
    return rows


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if len(sys.argv) > 1:
        folder = sys.argv[1]
    if not folder:
        raise RecordError("no run folder: SIGNOFF_DIR is unset and none was given")
    return Path(folder)


def main(compute):
    try:
        figures = compute(run_folder())
    except RecordError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0
