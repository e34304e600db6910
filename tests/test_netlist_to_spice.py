import os
import shutil
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
sys.path.insert(0, os.path.join(ROOT, "rtl"))

import netlist_to_spice  # noqa: E402

SMALL = os.path.join(CASES, "netlist_small.v")
CELLS = os.path.join(CASES, "cells_small.spice")


def convert(tmp_path, text=None, cells=CELLS):
    source = SMALL
    if text is not None:
        source = tmp_path / "in.v"
        source.write_text(text)
    target = tmp_path / "out.spice"
    status = netlist_to_spice.main([str(source), str(target), "--cells", cells])
    return status, (target.read_text() if target.exists() else None)


def instance_lines(spice):
    return {line.split()[0]: line.split()[1:] for line in spice.splitlines() if line.startswith("x")}


def test_header_and_pin_order(tmp_path):
    status, spice = convert(tmp_path)
    assert status == 0
    assert ".subckt tiny vdd vss clk rst_n d q qb" in spice
    assert spice.rstrip().endswith(".ends")
    lines = instance_lines(spice)
    assert lines["x_1_"] == ["_0_", "d", "vdd", "vss", "sg13g2_inv_1"]
    assert lines["x_2_"] == ["stage_0", "clk", "_0_", "rst_n", "vdd", "vss", "sg13g2_dfrbpq_1"]


def test_alias_to_port_and_open_pin(tmp_path):
    _, spice = convert(tmp_path)
    lines = instance_lines(spice)
    assert lines["x_3_"] == ["q", "nc__3__Q_N", "clk", "stage_0", "rst_n", "vdd", "vss", "sg13g2_dfrbp_1"]
    assert lines["xout_gate"] == ["qb", "q", "d", "vdd", "vss", "sg13g2_nor2b_1"]
    assert "stage_1" not in spice


def test_wire_loads_grow_with_pins(tmp_path):
    _, spice = convert(tmp_path)
    caps = {line.split()[1]: float(line.split()[3]) for line in spice.splitlines() if line.startswith("cwire")}
    assert caps["clk"] == pytest.approx(2.0e-15)
    assert caps["rst_n"] == pytest.approx(2.0e-15)
    assert caps["d"] == pytest.approx(2.0e-15)
    assert caps["q"] == pytest.approx(2.0e-15)
    assert caps["_0_"] == pytest.approx(2.0e-15)
    assert caps["stage_0"] == pytest.approx(2.0e-15)
    assert caps["qb"] == pytest.approx(1.5e-15)
    assert "vdd" not in caps and "vss" not in caps


def test_every_pin_order_of_the_kit_is_followed(tmp_path):
    pins = netlist_to_spice.read_cell_pins(CELLS)
    kit = os.path.join(os.environ["PDK_ROOT"], netlist_to_spice.CELL_SPICE)
    real = netlist_to_spice.read_cell_pins(kit)
    for cell, order in pins.items():
        assert real[cell] == order


def replace(old, new):
    with open(SMALL) as handle:
        text = handle.read()
    assert old in text
    return text.replace(old, new)


@pytest.mark.parametrize("old, new", [
    ("sg13g2_inv_1 _1_", "sg13g2_inv_9 _1_"),
    (".A(d),\n    .Y(_0_)", ".A(d),\n    .Z(_0_)"),
    ("assign q = stage[1];", "assign q = 1'h1;"),
    ("assign q = stage[1];", "assign q = stage[1] & d;"),
    ("    .A(d),\n", "    d,\n"),
    ("endmodule", ""),
    ("assign q = stage[1];", "assign q = qb;"),
])
def test_bad_netlists_fail(tmp_path, old, new):
    status, _ = convert(tmp_path, replace(old, new))
    assert status != 0


def test_unconnected_port_fails(tmp_path):
    status, _ = convert(tmp_path, replace("  assign q = stage[1];\n", ""))
    assert status != 0


def test_missing_files_fail(tmp_path):
    assert netlist_to_spice.main([str(tmp_path / "none.v"), str(tmp_path / "out.spice"), "--cells", CELLS]) != 0
    assert netlist_to_spice.main([SMALL, str(tmp_path / "out.spice"), "--cells", str(tmp_path / "none.spice")]) != 0
    assert not (tmp_path / "out.spice").exists()


def test_empty_cell_library_fails(tmp_path):
    empty = tmp_path / "empty.spice"
    empty.write_text("* no cells\n")
    status, _ = convert(tmp_path, cells=str(empty))
    assert status != 0


def test_wctl_builds_from_source(tmp_path):
    yosys = shutil.which("yosys")
    assert yosys, "yosys is needed to build wctl"
    work = tmp_path / "work"
    (work / "rtl").mkdir(parents=True)
    for name in ("wctl.sv", "wctl.tcl"):
        shutil.copy(os.path.join(ROOT, "rtl", name), work / "rtl" / name)
    env = dict(os.environ, TMPDIR="/tmp")
    subprocess.run([yosys, "-q", "-c", "rtl/wctl.tcl"], cwd=work, env=env, check=True)
    mapped = work / "build" / "rtl" / "wctl_mapped.v"
    spice = work / "build" / "rtl" / "wctl.spice"
    assert netlist_to_spice.main([str(mapped), str(spice)]) == 0
    text = spice.read_text()
    assert ".subckt wctl vdd vss clk rst_n stop start held" in text
    cells = [line.split()[-1] for line in text.splitlines() if line.startswith("x")]
    assert cells.count("sg13g2_dfrbpq_1") == 5
    assert cells.count("sg13g2_dlhq_1") == 1
    assert "sg13g2_tiehi" in cells
