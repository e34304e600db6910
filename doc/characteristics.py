"""Electrical characteristics table of the datasheet, from the values.csv of a signoff run."""

import argparse
import csv
import fnmatch
import re
import statistics
import sys
import tomllib
from pathlib import Path

COLUMNS = ["row", "where", "value", "unit", "netlist"]

# Command benches write no cells.spice, so what they simulate is stated here.
COMMAND_BENCHES = {
    "model": "model against the whole circuit",
    "wctl_bench": "logic, SystemVerilog in Icarus",
    "wctl_reset": "logic, SystemVerilog in Icarus",
    "wctl_flow": "logic, routed by OpenROAD",
}


class CharacteristicsError(Exception):
    pass


def read_config(path, root):
    """Rows and benches of a configuration and of the files that it includes."""
    path = Path(path)
    try:
        with open(path, "rb") as handle:
            config = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CharacteristicsError(f"{path}: {error}") from error
    rows = list(config.get("spec", []))
    benches = {bench["name"]: bench for bench in config.get("bench", [])}
    corners = [corner["name"] for corner in config.get("corner", [])]
    includes = config.get("include", [])
    for include in [includes] if isinstance(includes, str) else includes:
        inner_rows, inner_benches, inner_corners = read_config(Path(root) / include, root)
        rows = inner_rows + rows
        benches.update(inner_benches)
        corners = inner_corners + corners
    return rows, benches, corners


def read_values(path):
    """Figures of a values.csv, by row name, as (where, value, unit, netlist) tuples."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise CharacteristicsError(f"{path}: {error}") from error
    lines = list(csv.reader(text.splitlines()))
    if not lines or lines[0] != COLUMNS:
        raise CharacteristicsError(f"{path}: the header must be {','.join(COLUMNS)}")
    values = {}
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(COLUMNS):
            raise CharacteristicsError(f"{path}, line {number}: {len(fields)} fields")
        row, where, value, unit, netlist = fields
        try:
            number_value = float(value)
        except ValueError as error:
            raise CharacteristicsError(f"{path}, line {number}: value {value!r} is not a number") from error
        if number_value != number_value:
            raise CharacteristicsError(f"{path}, line {number}: value is nan")
        if not row or not where:
            raise CharacteristicsError(f"{path}, line {number}: row or where is empty")
        values.setdefault(row, []).append((where, number_value, unit, netlist))
    if not values:
        raise CharacteristicsError(f"{path}: no figures")
    return values


def read_pending(path):
    """Keys and reasons of a pending file."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise CharacteristicsError(f"{path}: {error}") from error
    pending = []
    for line in text.splitlines():
        if not line.strip() or line.startswith("#"):
            continue
        parts = line.split(None, 1)
        if len(parts) != 2:
            raise CharacteristicsError(f"{path}: pending row {line!r} has no reason")
        pending.append((parts[0], parts[1].strip()))
    return pending


def pending_reason(pending, config_name, row, bench=None, rows=()):
    """Reason from the row's own key, or else from a pending row of the same bench."""
    def own(name):
        for key, reason in pending:
            parts = key.split(":")
            if len(parts) == 3 and parts[1] == "spec" and fnmatch.fnmatch(config_name, parts[0]) \
                    and fnmatch.fnmatch(name, parts[2]):
                return reason
        return None

    reason = own(row)
    if reason is None and bench is not None:
        for other in rows:
            if other["name"] != row and other["figure"].split(".")[0] == bench:
                reason = own(other["name"])
                if reason is not None:
                    break
    return reason


def corner_of(where):
    return where.split()[0]


def place(where):
    """Where a figure was found, without the temperature that the row's condition gives."""
    return re.sub(r"\s*temp=\S+", "", where)


def run_folder(spec_folder, bench, where):
    return Path(spec_folder) / bench / re.sub(r"[ =]", "_", where)


def listing(names):
    if len(names) == 1:
        return names[0]
    return ", ".join(names[:-1]) + " and " + names[-1]


def simulated(spec_folder, bench, wheres, blocks):
    """What a bench simulated, from the cells.spice of each of its run folders."""
    descriptions = set()
    for where in wheres:
        path = run_folder(spec_folder, bench, where) / "cells.spice"
        try:
            lines = path.read_text().splitlines()
        except OSError as error:
            raise CharacteristicsError(f"{path}: {error}") from error
        extracted, schematic = [], []
        for line in lines:
            match = re.match(r"\*\s+(\w+)(, extracted\b.*)?$", line)
            if match and match.group(1) in blocks:
                (extracted if match.group(2) else schematic).append(match.group(1))
        if not extracted and not schematic:
            raise CharacteristicsError(f"{path}: no block of the design")
        parts = []
        if extracted:
            parts.append(listing(sorted(extracted)) + " extracted")
        if schematic:
            parts.append(listing(sorted(schematic)) + " schematic")
        descriptions.add(", ".join(parts))
    if len(descriptions) != 1:
        raise CharacteristicsError(f"bench {bench}: the corners simulated different netlists")
    return descriptions.pop()


def number(value):
    if value == 0:
        return "0"
    text = f"{value:.4g}"
    if "e" in text:
        text = f"{value:.4f}".rstrip("0").rstrip(".")
    return text


def limit_text(spec):
    low, high = spec.get("min"), spec.get("max")
    if low is not None and high is not None:
        text = f"{number(low)} to {number(high)}"
    elif low is not None:
        text = f"at least {number(low)}"
    elif high is not None:
        text = f"at most {number(high)}"
    else:
        raise CharacteristicsError(f"row {spec['name']} has no limit")
    return text + (" (stretch)" if spec.get("stretch") else "")


def condition_text(spec):
    parts = []
    at = spec.get("at", {})
    if "temp" in at:
        parts.append(f"at {number(at['temp'])} C")
    if "samples" in spec:
        parts.append(f"{spec['samples']} mismatch samples")
    if spec.get("corners"):
        parts.append(", ".join(spec["corners"]) + " only")
    return ", ".join(parts)


def place_order(corners):
    def key(where):
        corner = corner_of(where)
        sample = re.search(r"sample (\d+)", where)
        return (corners.index(corner) if corner in corners else len(corners), int(sample.group(1)) if sample else 0,
                where)
    return key


def summarise(figures, corners=()):
    """Least, typical and greatest figure, each with where it was found.

    The typical figure is the one at tt, or the mean of the tt samples of a
    mismatch row. A row measured at one place has no least or greatest.
    """
    typical = [value for where, value, *_ in figures if corner_of(where) == "tt"]
    typ = statistics.fmean(typical) if typical else None
    if len(figures) == 1:
        return None, typ, None
    extremes = []
    for value in (min(figure[1] for figure in figures), max(figure[1] for figure in figures)):
        wheres = sorted((where for where, figure_value, *_ in figures if figure_value == value), key=place_order(corners))
        places = [place(where) for where in wheres]
        extremes.append((value, "all" if len(places) == len(figures) else ", ".join(places)))
    return extremes[0], typ, extremes[1]


def build_rows(configs, pending, absent_reason=None):
    """One table row a specification row, over every configuration.

    configs holds (name, rows, benches, corners, blocks, values, spec folder) for each configuration.
    A row with no figure needs a pending reason, or else absent_reason, which says why the run
    predates the row's bench.
    """
    table = []
    for config_name, rows, benches, corners, blocks, values, spec_folder in configs:
        known = {spec["name"] for spec in rows}
        unknown = sorted(set(values) - known)
        if unknown:
            raise CharacteristicsError(f"{config_name}: values for rows {unknown} that the configuration does not define")
        for spec in rows:
            name = spec["name"]
            bench = spec["figure"].split(".")[0]
            if bench not in benches:
                raise CharacteristicsError(f"{config_name}: row {name} names bench {bench}, which is not defined")
            entry = {"name": name, "about": spec.get("about", ""), "condition": condition_text(spec),
                     "limit": limit_text(spec), "unit": spec.get("unit", ""), "bench": bench}
            figures = values.get(name)
            if not figures:
                reason = pending_reason(pending, config_name, name, bench, rows)
                status = "not measured"
                if reason is None and absent_reason:
                    reason, status = absent_reason, "not in this run"
                if reason is None:
                    raise CharacteristicsError(f"{config_name}: row {name} has no figure and no pending reason")
                entry.update(measured=False, reason=reason, status=status, simulated="")
                table.append(entry)
                continue
            units = {figure[2] for figure in figures}
            if spec.get("unit") and units != {spec["unit"]}:
                raise CharacteristicsError(f"{config_name}: row {name} is in {sorted(units)}, not {spec['unit']}")
            if "command" in benches[bench]:
                if bench not in COMMAND_BENCHES:
                    raise CharacteristicsError(f"command bench {bench} has no description")
                described = COMMAND_BENCHES[bench]
            else:
                described = simulated(spec_folder, bench, [figure[0] for figure in figures], blocks)
            least, typ, greatest = summarise(figures, corners)
            entry.update(measured=True, least=least, typ=typ, greatest=greatest, simulated=described)
            table.append(entry)
    return table


def cell_value(pair):
    if pair is None:
        return ""
    value, where = pair
    return f"{number(value)} ({where})"


def render(table, run):
    lines = [f".. Generated by doc/characteristics.py from {run}. Edit the generator, not this file.", ""]
    lines += [
        f"Every figure below comes from {run}.",
        "Least and greatest are taken over the corners of the row, with the corner named,",
        "and the typical figure is the one at tt (the mean of the samples for a mismatch row).",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "   :widths: 26 12 11 8 11 6 8 18",
        "",
        "   * - Row",
        "     - Limit",
        "     - Least",
        "     - Typical",
        "     - Greatest",
        "     - Unit",
        "     - Bench",
        "     - Simulated",
    ]
    for entry in table:
        title = f"{entry['name']}: {entry['about']}" if entry["about"] else entry["name"]
        if entry["condition"]:
            title += f" ({entry['condition']})"
        if entry["measured"]:
            cells = [cell_value(entry["least"]), "" if entry["typ"] is None else number(entry["typ"]),
                     cell_value(entry["greatest"])]
            what = entry["simulated"]
        else:
            cells = [entry["status"], "", ""]
            what = entry["reason"]
        lines += [f"   * - {title}", f"     - {entry['limit']}"]
        lines += [f"     - {cell}" for cell in cells]
        lines += [f"     - {entry['unit']}", f"     - {entry['bench']}", f"     - {what}"]
    lines.append("")
    return "\n".join(lines)


def configuration(config_path, values_path, root):
    rows, benches, corners = read_config(config_path, root)
    with open(config_path, "rb") as handle:
        config = tomllib.load(handle)
    blocks = set(config.get("library", {}).get("cells", []))
    blocks |= {cell["name"] for cell in config.get("cell", [])}
    values = read_values(values_path)
    return Path(config_path).stem, rows, benches, corners, blocks, values, Path(values_path).parent


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--pair", nargs=2, action="append", required=True, metavar=("CONFIG", "VALUES"),
                        help="a configuration and the values.csv of its run")
    parser.add_argument("--pending", required=True)
    parser.add_argument("--run", required=True, help="words that name the run, for the first line")
    parser.add_argument("--absent", default="",
                        help="reason for rows that the run has no figure for and that are not pending, "
                             "for a run older than their benches")
    parser.add_argument("--root", default=".")
    parser.add_argument("--out", required=True)
    arguments = parser.parse_args(argv)
    try:
        configs = [configuration(config, values, arguments.root) for config, values in arguments.pair]
        table = build_rows(configs, read_pending(arguments.pending), arguments.absent or None)
    except (CharacteristicsError, KeyError, OSError) as error:
        print(f"characteristics: {error}", file=sys.stderr)
        return 1
    Path(arguments.out).write_text(render(table, arguments.run))
    return 0


if __name__ == "__main__":
    sys.exit(main())
