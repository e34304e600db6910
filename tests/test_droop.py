import pytest

import droop
from records import RecordError

HEADER = "case cell hold_after_sample hold_before_held first_read second_read"
QUIET = "0.300 0.300 0.850 0.850"


def write(folder, rows):
    (folder / "droop_cells.txt").write_text(HEADER + "\n" + "\n".join(rows) + "\n")
    return droop.compute(folder)


def quiet_cases(cells=(4, 12)):
    return {case: {cell: QUIET for cell in cells} for case in range(4)}


def rows_of(cases):
    return [f"{case} {cell} {values}" for case, cells in cases.items() for cell, values in cells.items()]


def test_early_and_late_loss_add():
    assert droop.cell_droop(0.300, 0.296, 0.850, 0.844) == pytest.approx(-0.010)


def test_sign_follows_the_hold_node():
    assert droop.cell_droop(0.300, 0.303, 0.850, 0.852) == pytest.approx(0.005)


def test_each_case_and_the_worst(tmp_path):
    cases = quiet_cases()
    cases[0][12] = "0.300 0.299 0.850 0.849"
    cases[2][4] = "0.300 0.294 0.850 0.847"
    cases[3][12] = "0.300 0.303 0.850 0.852"
    figures = write(tmp_path, rows_of(cases))
    assert figures["droop_span_mv"] == pytest.approx(2.0)
    assert figures["droop_bottom_mv"] == pytest.approx(0.0)
    assert figures["droop_below_mv"] == pytest.approx(9.0)
    assert figures["droop_zero_mv"] == pytest.approx(5.0)
    assert figures["droop_mv"] == pytest.approx(9.0)
    assert (figures["droop_worst_case"], figures["droop_worst_cell"]) == (2, 4)
    assert figures["droop_worst_signed_mv"] == pytest.approx(-9.0)


def test_worst_cell_in_both_orders(tmp_path):
    small = "0.300 0.299 0.850 0.849"
    large = "0.300 0.294 0.850 0.847"
    for first, second, worst_cell in ((small, large, 20), (large, small, 5)):
        cases = quiet_cases(cells=(5, 20))
        cases[1] = {5: first, 20: second}
        figures = write(tmp_path, rows_of(cases))
        assert figures["droop_bottom_mv"] == pytest.approx(9.0)
        assert figures["droop_mv"] == pytest.approx(9.0)
        assert figures["droop_worst_cell"] == worst_cell


def test_worst_case_in_both_orders(tmp_path):
    for rising in (True, False):
        cases = quiet_cases()
        cases[0][4] = "0.300 0.297 0.850 0.850" if rising else "0.300 0.300 0.850 0.858"
        cases[3][4] = "0.300 0.300 0.850 0.858" if rising else "0.300 0.297 0.850 0.850"
        figures = write(tmp_path, rows_of(cases))
        assert figures["droop_mv"] == pytest.approx(8.0)
        assert figures["droop_worst_case"] == (3 if rising else 0)
        assert figures["droop_worst_signed_mv"] == pytest.approx(8.0)


def test_missing_case_fails(tmp_path):
    cases = quiet_cases()
    del cases[2]
    with pytest.raises(RecordError):
        write(tmp_path, rows_of(cases))


def test_unknown_case_fails(tmp_path):
    cases = quiet_cases()
    cases[4] = {4: QUIET, 12: QUIET}
    with pytest.raises(RecordError):
        write(tmp_path, rows_of(cases))


def test_case_with_other_cells_fails(tmp_path):
    cases = quiet_cases()
    cases[1] = {4: QUIET, 13: QUIET}
    with pytest.raises(RecordError):
        write(tmp_path, rows_of(cases))


def test_cell_twice_fails(tmp_path):
    rows = rows_of(quiet_cases()) + ["0 4 " + QUIET]
    with pytest.raises(RecordError):
        write(tmp_path, rows)


def test_garbled_row_fails(tmp_path):
    rows = rows_of(quiet_cases())
    rows[3] = "1 12 0.300 0.299 0.850"
    with pytest.raises(RecordError):
        write(tmp_path, rows)
    rows[3] = "1 12 0.300 0.299 0.85O 0.850"
    with pytest.raises(RecordError):
        write(tmp_path, rows)


def test_missing_file_fails(tmp_path):
    with pytest.raises(RecordError):
        droop.compute(tmp_path)
