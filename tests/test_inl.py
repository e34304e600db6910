import pytest

import inl
from records import RecordError


def test_straight_line_has_no_error():
    inputs = [0.1 * k for k in range(9)]
    assert inl.endpoint_inl_pct(inputs, [0.8 * x + 0.1 for x in inputs]) == pytest.approx(0, abs=1e-9)


def test_known_bow():
    inputs = [k / 8 for k in range(9)]
    reads = [x + 0.02 * 4 * x * (1 - x) for x in inputs]
    assert inl.endpoint_inl_pct(inputs, reads) == pytest.approx(2.0, rel=1e-6)


def test_gain_does_not_change_the_percentage_but_the_bow_does():
    inputs = [k / 8 for k in range(9)]
    bowed = [x + 0.01 * 4 * x * (1 - x) for x in inputs]
    assert inl.endpoint_inl_pct(inputs, [0.5 * y for y in bowed]) == pytest.approx(1.0, rel=1e-6)
    assert inl.endpoint_inl_pct(inputs, [-y for y in bowed]) == pytest.approx(1.0, rel=1e-6)


def test_order_of_points_does_not_matter():
    inputs = [k / 8 for k in range(9)]
    reads = [x + 0.03 * (x > 0.4) * (x < 0.6) for x in inputs]
    forward = inl.endpoint_inl_pct(inputs, reads)
    backward = inl.endpoint_inl_pct(inputs[::-1], reads[::-1])
    assert forward == pytest.approx(backward)
    assert forward == pytest.approx(3.0, rel=1e-6)


def test_flat_reads_fail():
    with pytest.raises(RecordError):
        inl.endpoint_inl_pct([0, 1, 2], [0.5, 0.5, 0.5])


def test_missing_file_fails(tmp_path):
    with pytest.raises(RecordError):
        inl.compute(tmp_path)


def test_worst_cell_in_both_orders(tmp_path):
    def write(bows):
        lines = ["capture cell input read"]
        for cell, bow in bows.items():
            for k in range(9):
                x = k / 8
                lines.append(f"{k} {cell} {x} {x + bow * 4 * x * (1 - x)}")
        (tmp_path / "inl_points.txt").write_text("\n".join(lines) + "\n")
        return inl.compute(tmp_path)["inl_pct"]

    assert write({3: 0.005, 11: 0.012, 19: 0.0, 27: 0.002}) == pytest.approx(1.2, rel=1e-6)
    assert write({3: 0.012, 11: 0.005, 19: 0.002, 27: 0.0}) == pytest.approx(1.2, rel=1e-6)
