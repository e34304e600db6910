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


def test_bench_passes_a_gate_cleared_through_its_data(tmp_path):
    output = simulate(tmp_path, BENCH, os.path.join(CASES, "wctl_gate_cleared_low.sv"))
    assert figure(output, "failures") == 0
    assert figure(output, "checks") == 68


def test_bench_names_every_start_check_of_an_ungated_clock(tmp_path):
    output = simulate(tmp_path, BENCH, os.path.join(CASES, "wctl_start_ungated.sv"))
    failed = failed_checks(output)
    assert {name for name in failed if name.endswith(" start")} == {f"{case} start" for case in STOP_CASES}
    assert not any(name.endswith(" held") or name.endswith(" held timing") for name in failed)
    assert "reset_writing start" not in failed
    assert figure(output, "failures") == len(failed)


@pytest.mark.parametrize("design, unknown", [
    (os.path.join(ROOT, "rtl", "wctl.sv"), 0),
    (os.path.join(CASES, "wctl_held_without_reset.sv"), 1),
    (os.path.join(CASES, "wctl_outputs_open.sv"), 2),
])
def test_reset_counts_unknown_outputs(tmp_path, design, unknown):
    output = simulate(tmp_path, RESET, design)
    assert figure(output, "unknown_outputs") == unknown
