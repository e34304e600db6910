import os
import re
import shutil
import subprocess

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
BENCH = os.path.join(ROOT, "tb", "wctl_bench.sv")
RESET = os.path.join(ROOT, "tb", "wctl_reset.sv")

STOP_CASES = {
    "phase0", "phase1", "phase2", "phase3", "phase4", "phase5", "phase6", "phase7",
    "high_short", "high_long", "short_stop", "second_stop", "stop_after_held",
    "reset_wave_low", "reset_wave_high", "reset_held_low", "reset_held_high",
}


def simulate(tmp_path, bench, design):
    for tool in ("iverilog", "vvp"):
        assert shutil.which(tool), f"{tool} is needed for the logic benches"
    program = tmp_path / "run.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(program), bench, design], check=True)
    result = subprocess.run(["vvp", "-n", str(program)], check=True, capture_output=True, text=True)
    return result.stdout


def figure(output, name):
    found = re.findall(rf"^{name} = (\d+)$", output, flags=re.M)
    assert len(found) == 1, output
    return int(found[0])


def failed_checks(output):
    return set(re.findall(r"^fail: (.+?): ", output, flags=re.M))


def mutant(tmp_path, old, new):
    """rtl/wctl.sv with one slip written in, so that the cases follow the product."""
    with open(os.path.join(ROOT, "rtl", "wctl.sv")) as handle:
        text = handle.read()
    assert text.count(old) == 1, f"{old!r} is not in rtl/wctl.sv once"
    path = tmp_path / "wctl.sv"
    path.write_text(text.replace(old, new))
    return str(path)


def test_bench_passes_the_write_control(tmp_path):
    output = simulate(tmp_path, BENCH, os.path.join(ROOT, "rtl", "wctl.sv"))
    assert figure(output, "failures") == 0
    assert figure(output, "checks") == 68


def test_bench_catches_a_launch_latch_reset_under_a_high_clock(tmp_path):
    design = mutant(tmp_path, "    if (!clk) blocked = resolved;\n",
                    "    if (!rst_n)    blocked = 1'b0;\n    else if (!clk) blocked = resolved;\n")
    output = simulate(tmp_path, BENCH, design)
    assert failed_checks(output) == {"reset_wave_high start", "reset_held_high start"}
    assert figure(output, "failures") == 2


def test_bench_names_every_start_check_of_an_ungated_clock(tmp_path):
    design = mutant(tmp_path, "assign start = clk & ~blocked;", "assign start = clk;")
    output = simulate(tmp_path, BENCH, design)
    failed = failed_checks(output)
    assert {name for name in failed if name.endswith(" start")} == {f"{case} start" for case in STOP_CASES}
    assert not any(name.endswith(" held") or name.endswith(" held timing") for name in failed)
    assert "reset_writing start" not in failed
    assert figure(output, "failures") == len(failed)


@pytest.mark.parametrize("slip, unknown", [
    (None, 0),
    ("held_without_reset", 1),
    ("outputs_open", 2),
])
def test_reset_counts_unknown_outputs(tmp_path, slip, unknown):
    if slip is None:
        design = os.path.join(ROOT, "rtl", "wctl.sv")
    elif slip == "held_without_reset":
        design = mutant(tmp_path, "      count <= 2'd0;\n      held  <= 1'b0;\n", "      count <= 2'd0;\n")
    else:
        design = os.path.join(CASES, "wctl_outputs_open.sv")
    output = simulate(tmp_path, RESET, design)
    assert figure(output, "unknown_outputs") == unknown
