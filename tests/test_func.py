import subprocess
import sys
from pathlib import Path

import pytest

import func
from records import RecordError

CASES = Path(__file__).parent / "cases"
SCRIPT = Path(__file__).resolve().parent.parent / "benches" / "func.py"
KINDS = [0, 0, 0, 2, 1, 1, 1, 2] * 4
INVERTED = [kind if kind == 2 else 1 - kind for kind in KINDS]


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


def test_offsets_over_two_records():
    first = reads_for(0.70, 0.90)
    second = reads_for(0.70, 0.90, INVERTED)
    first[5] += 0.003
    second[1] -= 0.001
    result = func.judge({1: (KINDS, first), 2: (INVERTED, second)}, min_swing=0.08)
    assert result["errors"] == 0
    assert result["spread"] == pytest.approx(0.004)
    assert (result["worst_record"], result["worst_cell"]) == (1, 5)
    assert result["worst_offset"] == pytest.approx(0.003)


def test_worst_offset_in_both_orders():
    small = reads_for(0.70, 0.90)
    large = reads_for(0.70, 0.90, INVERTED)
    small[12] -= 0.002
    large[20] += 0.005
    for records in ({1: (KINDS, small), 2: (INVERTED, large)}, {2: (INVERTED, large), 1: (KINDS, small)}):
        result = func.judge(records, min_swing=0.08)
        assert (result["worst_record"], result["worst_cell"]) == (2, 20)
        assert result["worst_offset"] == pytest.approx(0.005)
        assert result["spread"] == pytest.approx(0.007)
        assert result["errors"] == 1


def test_record_of_the_wrong_wave_counts_its_cells():
    good = reads_for(0.70, 0.90)
    wrong = reads_for(0.70, 0.90)
    result = func.judge({1: (KINDS, good), 2: (INVERTED, wrong)}, min_swing=0.08)
    assert result["errors"] == 24
    assert result["worst"] == pytest.approx(0, abs=1e-12)
    assert result["swing"] == pytest.approx(0.20)


def held_rows(first_read=1.7455e-07):
    return [{"record": 1, "stop": 4.79e-08, "held": 1.645e-07, "first_read": first_read, "first_sample": 4.23e-08},
            {"record": 2, "stop": 6.579e-07, "held": 8.045e-07, "first_read": 8.1455e-07, "first_sample": 6.823e-07}]


def test_timing_of_both_records():
    figures = func.timing(held_rows())
    assert figures["held_early_ns"] == pytest.approx(116.6)
    assert figures["held_late_ns"] == pytest.approx(146.6)
    assert figures["held_ns"] == pytest.approx(116.6)
    assert figures["window_early_ns"] == pytest.approx(-5.6)
    assert figures["window_late_ns"] == pytest.approx(24.4)
    assert figures["read_after_held_ns"] == pytest.approx(10.05)


def test_shortest_read_after_held_in_both_orders():
    second_shorter = held_rows(first_read=1.7655e-07)
    assert func.timing(second_shorter)["read_after_held_ns"] == pytest.approx(10.05)
    first_shorter = held_rows(first_read=1.7355e-07)
    first_shorter[1]["first_read"] = 8.1655e-07
    assert func.timing(first_shorter)["read_after_held_ns"] == pytest.approx(9.05)


def test_read_before_held_fails():
    with pytest.raises(RecordError):
        func.timing(held_rows(first_read=1.6e-07))


def test_missing_record_timing_fails():
    with pytest.raises(RecordError):
        func.timing(held_rows()[:1])


def test_good_case():
    good = run("func_good")
    assert good.returncode == 0, good.stderr
    assert "errors = 0" in good.stdout
    assert "chain_gain = 0.8" in good.stdout
    assert "offset_spread_mv = 0\n" in good.stdout
    assert "held_ns = 116.6" in good.stdout


def test_case_with_one_cell_off():
    result = run("func_one_off")
    assert result.returncode == 0, result.stderr
    assert "errors = 1" in result.stdout
    assert "worst_error_pct = 3" in result.stdout
    assert "offset_spread_mv = 6" in result.stdout
    assert "offset_worst_record = 2" in result.stdout
    assert "offset_worst_cell = 21" in result.stdout


def test_garbled_and_missing_runs_fail():
    assert run("func_garbled").returncode != 0
    assert run("no_such_run").returncode != 0
    assert run("func_old_swing_file").returncode != 0
    assert run("func_no_held").returncode != 0
    assert run("func_one_record").returncode != 0


def test_judged_cells_alone_give_the_same_figures():
    every = run("func_good")
    judged = run("func_judged_only")
    assert judged.returncode == 0, judged.stderr
    assert judged.stdout == every.stdout


def test_segment_without_both_levels_fails():
    result = run("func_segment_one_level")
    assert result.returncode != 0
    assert "segment 1" in result.stderr


def test_records_read_in_other_cells_fail():
    assert run("func_cells_differ").returncode != 0
