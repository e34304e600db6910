import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "benches" / "tstep.py"
CASES = ROOT / "tests" / "cases"


def run(tmp_path, case=None):
    if case is not None:
        shutil.copy(CASES / case, tmp_path / "sampling_times.txt")
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    return subprocess.run([sys.executable, str(SCRIPT)], cwd=ROOT, env=environment,
                          capture_output=True, text=True)


def figure(result):
    found = re.findall(r"^step_rms_ps = (\S+)$", result.stdout, re.MULTILINE)
    assert result.returncode == 0, result.stderr
    assert len(found) == 1, result.stdout
    return float(found[0])


def test_one_long_step(tmp_path):
    # 30 steps of 1 ns and one of 1.031 ns: a two-valued spread of 31 ps at p = 1/31
    assert math.isclose(figure(run(tmp_path, "tstep_one_long_step.txt")), math.sqrt(30), abs_tol=0.01)


def test_alternating_steps(tmp_path):
    # 16 steps of 1.02 ns and 15 of 0.98 ns
    expected = 40 * math.sqrt(16 * 15) / 31
    assert math.isclose(figure(run(tmp_path, "tstep_alternating.txt")), expected, abs_tol=0.01)


def test_reversed_times_fail(tmp_path):
    assert run(tmp_path, "tstep_reversed.txt").returncode != 0


def test_missing_file_fails(tmp_path):
    assert run(tmp_path).returncode != 0


def test_short_file_fails(tmp_path):
    assert run(tmp_path, "tstep_short.txt").returncode != 0


def test_garbled_file_fails(tmp_path):
    result = run(tmp_path, "tstep_garbled.txt")
    assert result.returncode != 0
    assert "step_rms_ps" not in result.stdout


def test_short_mean_step_is_scaled_up(tmp_path):
    # 16 steps of 0.98 ns and 15 of 0.94 ns, a mean of 0.9606 ns, referred to 1.0 ns
    spread = 40 * math.sqrt(16 * 15) / 31
    mean = (16 * 0.98 + 15 * 0.94) / 31
    assert math.isclose(figure(run(tmp_path, "tstep_short_steps.txt")), spread / mean, abs_tol=0.01)


def test_long_mean_step_is_not_scaled_down(tmp_path):
    # 16 steps of 1.06 ns and 15 of 1.02 ns, a mean of 1.0406 ns
    spread = 40 * math.sqrt(16 * 15) / 31
    result = run(tmp_path, "tstep_long_steps.txt")
    assert math.isclose(figure(result), spread, abs_tol=0.01)
    assert re.search(r"^mean_step_ns = 1\.0406", result.stdout, re.MULTILINE)
