"""Area of each block: the drawn array's outline, the logic's standard cells, and device estimates."""

import argparse
import re
import subprocess
import sys
import tempfile
from pathlib import Path

KIT_DEVICES = {"sg13_lv_nmos", "sg13_lv_pmos", "cap_cmim", "rppd"}
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}

# Footprint rules of the estimate, in um. A MOS finger gets a poly end cap on each side and every
# source or drain strip is one contacted width, a MIM its top-plate enclosure, an rppd its two heads.
GATE_END = 0.18
DIFFUSION_STRIP = 0.38
MIM_ENCLOSURE = 0.6
RESISTOR_SIDE = 0.2
RESISTOR_HEAD = 0.5
# wells, guard rings, spacing and wiring, taken as much again as the devices
WIRING_FACTOR = 2.0


class AreaError(Exception):
    pass


def value_of(text):
    match = re.fullmatch(r"([-+]?[0-9]*\.?[0-9]+(?:e[-+]?\d+)?)(meg|[fpnumkg])?", text.strip().lower())
    if not match:
        raise AreaError(f"can't read the number {text!r}")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise AreaError("a continuation line comes first")
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def parse_subcircuits(text):
    """Instances of every subcircuit, as (kind, parameters) pairs."""
    subcircuits = {}
    current = None
    for line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            current = subcircuits.setdefault(words[1], [])
        elif keyword == ".ends":
            current = None
        elif keyword.startswith("x") and current is not None:
            positional = [word for word in words[1:] if "=" not in word]
            parameters = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
            current.append((positional[-1], parameters))
    return subcircuits


def device_area_um2(kind, parameters):
    """Footprint of one kit device, before wiring."""
    try:
        if kind in ("sg13_lv_nmos", "sg13_lv_pmos"):
            width = value_of(parameters["w"]) * 1e6
            length = value_of(parameters["l"]) * 1e6
            fingers = int(value_of(parameters.get("ng", "1")))
            return (width / fingers + 2 * GATE_END) * (fingers * length + (fingers + 1) * DIFFUSION_STRIP)
        if kind == "cap_cmim":
            width = value_of(parameters["w"]) * 1e6
            length = value_of(parameters["l"]) * 1e6
            return (width + 2 * MIM_ENCLOSURE) * (length + 2 * MIM_ENCLOSURE)
        if kind == "rppd":
            width = value_of(parameters["w"]) * 1e6
            length = value_of(parameters["l"]) * 1e6
            return (width + 2 * RESISTOR_SIDE) * (length + 2 * RESISTOR_HEAD)
    except KeyError as error:
        raise AreaError(f"{kind} has no {error}") from error
    raise AreaError(f"{kind} is not a kit device")


def devices_area_um2(subcircuits, name, depth=0):
    """Summed device footprints of a subcircuit and everything under it."""
    if depth > 20:
        raise AreaError(f"{name} nests too deep")
    if name not in subcircuits:
        raise AreaError(f"no subcircuit {name}")
    total = 0.0
    for kind, parameters in subcircuits[name]:
        multiplier = value_of(parameters.get("m", "1"))
        if kind in KIT_DEVICES:
            total += multiplier * device_area_um2(kind, parameters)
        elif kind in subcircuits:
            total += multiplier * devices_area_um2(subcircuits, kind, depth + 1)
        else:
            raise AreaError(f"{name} instantiates {kind}, which is neither defined nor a kit device")
    return total


def estimated_area_um2(paths, name):
    text = "\n".join(Path(path).read_text() for path in paths)
    return WIRING_FACTOR * devices_area_um2(parse_subcircuits(text), name)


def drawn_area_um2(gds, cell):
    import gdstk

    library = gdstk.read_gds(str(gds))
    found = [top for top in library.top_level() if top.name == cell]
    if not found:
        raise AreaError(f"{gds} has no top cell {cell}")
    (left, bottom), (right, top) = found[0].bounding_box()
    scale = library.unit / 1e-6
    return (right - left) * scale, (top - bottom) * scale


def standard_cell_area_um2(report):
    match = re.search(r"Chip area for module '\\?(\w+)':\s*([0-9.]+)", report)
    if not match:
        raise AreaError("the Yosys report has no chip area")
    return float(match.group(2))


def yosys_report(source, liberty, top):
    script = "\n".join([
        f"read_liberty -lib {liberty}",
        f"read_verilog -sv {source}",
        f"hierarchy -check -top {top}",
        f"synth -top {top} -flatten",
        f"dfflibmap -liberty {liberty}",
        f"abc -liberty {liberty}",
        "hilomap -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO",
        "opt_clean",
        f"tee -o {{report}} stat -liberty {liberty}",
    ])
    with tempfile.TemporaryDirectory() as folder:
        report = Path(folder) / "stat.txt"
        script_path = Path(folder) / "area.ys"
        script_path.write_text(script.format(report=report))
        result = subprocess.run(["yosys", "-q", "-s", str(script_path)], capture_output=True, text=True)
        if result.returncode != 0 or not report.exists():
            raise AreaError(f"yosys failed: {result.stderr.strip()[-400:]}")
        return report.read_text()


def render(rows, check):
    lines = [".. Generated by doc/plots/table_area.py. Edit the generator, not this file.", "",
             ".. list-table::", "   :header-rows: 1", "   :widths: 14 12 60", "",
             "   * - Block", "     - Area (um2)", "     - Source"]
    for block, area, source in rows:
        lines += [f"   * - {block}", f"     - {area:,.0f}", f"     - {source}"]
    lines += ["", check, ""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--gds", required=True)
    parser.add_argument("--liberty", required=True)
    parser.add_argument("--rtl", required=True)
    parser.add_argument("--circuits", required=True)
    parser.add_argument("--out", required=True)
    arguments = parser.parse_args(argv)
    circuits = Path(arguments.circuits)
    try:
        width, height = drawn_area_um2(arguments.gds, "sc_array")
        drawn = width * height
        estimate_of_array = estimated_area_um2([circuits / "sc_cell.spice", circuits / "sc_array.spice"], "sc_array")
        logic = standard_cell_area_um2(yosys_report(arguments.rtl, arguments.liberty, "wctl"))
        estimate_note = (f"devices of the schematic, times {WIRING_FACTOR:g} for wiring and wells")
        rows = [
            ("sf_buffer", estimated_area_um2([circuits / "sf_buffer.spice"], "sf_buffer"), estimate_note),
            ("delay_line", estimated_area_um2([circuits / "delay_line.spice"], "delay_line"), estimate_note),
            ("sc_array", drawn, f"outline of the drawn layout, {width:.1f} um by {height:.1f} um"),
            ("ro_bias", estimated_area_um2([circuits / "ro_bias.spice"], "ro_bias"), estimate_note),
            ("wctl", logic, "standard-cell area that Yosys reports with the kit's typical Liberty, before placement"),
        ]
    except (AreaError, OSError) as error:
        print(f"area: {error}", file=sys.stderr)
        return 1
    rows.append(("total", sum(row[1] for row in rows), "sum of the blocks, without the top-level wiring"))
    check = (f"The same estimate applied to the schematic of sc_array gives {estimate_of_array:,.0f} um2, "
             f"against {drawn:,.0f} um2 drawn.")
    Path(arguments.out).write_text(render(rows, check))
    return 0


if __name__ == "__main__":
    sys.exit(main())
