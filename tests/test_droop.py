import pytest

import droop
from records import RecordError

HEADER = "cell hold_after_sample hold_before_held first_read second_read"


def test_early_and_late_loss_add():
    assert droop.cell_droop(0.300, 0.296, 0.850, 0.844) == pytest.approx(-0.010)


def test_sign_follows_the_hold_node():
    assert droop.cell_droop(0.300, 0.303, 0.850, 0.852) == pytest.approx(0.005)


def test_worst_cell_in_both_orders(tmp_path):
    def worst(rows):
        (tmp_path / "droop_cells.txt").write_text(HEADER + "\n" + "\n".join(rows) + "\n")
        return droop.compute(tmp_path)["droop_mv"]

    small = "5 0.300 0.299 0.850 0.849"
    large = "20 0.300 0.294 0.850 0.847"
    assert worst([small, large]) == pytest.approx(9.0)
    assert worst([large, small]) == pytest.approx(9.0)


def test_garbled_row_fails(tmp_path):
    (tmp_path / "droop_cells.txt").write_text(HEADER + "\n5 0.300 0.299 0.850\n")
    with pytest.raises(RecordError):
        droop.compute(tmp_path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(RecordError):
        droop.compute(tmp_path)
