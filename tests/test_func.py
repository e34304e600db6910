import subprocess
import sys
from pathlib import Path

import pytest

import func
from records import RecordError

CASES = Path(__file__).parent / "cases"
SCRIPT = Path(__file__).resolve().parent.parent / "benches" / "func.py"
KINDS = [0, 0, 0, 2, 1, 1, 1, 2] * 4


def reads_for(low, high, kinds=KINDS):
    return [low if kind == 0 else high if kind == 1 else 0.5 * (low + high) for kind in kinds]


def run(case):
    return subprocess.run([sys.executable, SCRIPT, CASES / case], capture_output=True, text=True)


def test_clean_pattern_has_no_error():
    errors, swing, worst = func.count_errors(KINDS, reads_for(0.70, 0.90), min_swing=0.08)
    assert errors == 0
    assert swing == pytest.approx(0.20)
    assert worst == pytest.approx(0, abs=1e-12)


def test_one_cell_past_two_percent_of_swing():
    reads = reads_for(0.70, 0.90)
    reads[0] += 0.0041
    reads[4] -= 0.0039
    errors, _, worst = func.count_errors(KINDS, reads, min_swing=0.08)
    assert errors == 1
    assert worst == pytest.approx(0.0205)


def test_offset_and_gain_come_from_the_reads():
    reads = reads_for(0.40, 0.55)
    reads[12] -= 0.0035
    assert func.count_errors(KINDS, reads, min_swing=0.05)[0] == 1
    reads[12] += 0.0010
    assert func.count_errors(KINDS, reads, min_swing=0.05)[0] == 0


def test_guard_cells_are_not_judged():
    reads = reads_for(0.70, 0.90)
    reads[3] = 0.0
    assert func.count_errors(KINDS, reads, min_swing=0.08)[0] == 0


def test_inverted_frame_counts_every_judged_cell():
    errors, swing, worst = func.count_errors(KINDS, reads_for(0.90, 0.70), min_swing=0.08)
    assert swing < 0
    assert errors == 24
    assert worst is None


def test_half_swing_fails_the_gain_check():
    errors, _, _ = func.count_errors(KINDS, reads_for(0.75, 0.79), min_swing=0.08)
    assert errors == 24


def test_unknown_kind_is_refused():
    with pytest.raises(RecordError):
        func.count_errors([0, 1, 5], [0.7, 0.9, 0.8], min_swing=0.08)


def test_good_case():
    good = run("func_good")
    assert good.returncode == 0
    assert "errors = 0" in good.stdout
    assert "chain_gain = 0.8" in good.stdout


def test_case_with_one_cell_off():
    result = run("func_one_off")
    assert result.returncode == 0
    assert "errors = 1" in result.stdout
    assert "worst_error_pct = 3" in result.stdout


def test_garbled_and_missing_runs_fail():
    assert run("func_garbled").returncode != 0
    assert run("no_such_run").returncode != 0
    assert run("func_old_swing_file").returncode != 0
