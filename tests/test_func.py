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


def test_clean_pattern_has_no_error():
    errors, swing = func.count_errors(KINDS, reads_for(0.70, 0.90), min_swing=0.08)
    assert errors == 0
    assert swing == pytest.approx(0.20)


def test_one_cell_past_ten_percent_of_swing():
    reads = reads_for(0.70, 0.90)
    reads[0] += 0.021
    reads[4] -= 0.019
    errors, _ = func.count_errors(KINDS, reads, min_swing=0.08)
    assert errors == 1


def test_guard_cells_are_not_judged():
    reads = reads_for(0.70, 0.90)
    reads[3] = 0.0
    assert func.count_errors(KINDS, reads, min_swing=0.08)[0] == 0


def test_inverted_frame_counts_every_judged_cell():
    errors, swing = func.count_errors(KINDS, reads_for(0.90, 0.70), min_swing=0.08)
    assert swing < 0
    assert errors == 24


def test_half_swing_fails_the_gain_check():
    errors, _ = func.count_errors(KINDS, reads_for(0.75, 0.79), min_swing=0.08)
    assert errors == 24


def test_cases_through_the_script():
    good = subprocess.run([sys.executable, SCRIPT, CASES / "func_good"], capture_output=True, text=True)
    assert good.returncode == 0
    assert "errors = 0" in good.stdout
    garbled = subprocess.run([sys.executable, SCRIPT, CASES / "func_garbled"], capture_output=True, text=True)
    assert garbled.returncode != 0
    missing = subprocess.run([sys.executable, SCRIPT, CASES / "no_such_run"], capture_output=True, text=True)
    assert missing.returncode != 0


def test_unknown_kind_is_refused():
    with pytest.raises(RecordError):
        func.count_errors([0, 1, 5], [0.7, 0.9, 0.8], min_swing=0.08)
