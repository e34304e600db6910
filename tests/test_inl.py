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


def write_points(folder, bows, captures=6, compress=0.0, low_headroom=None):
    lines = ["capture cell input read source_vsd"]
    for cell, bow in bows.items():
        for k in range(captures):
            u = k / (captures - 1)
            y = u + bow * 4 * u * (1 - u) - compress * (k == 0)
            vsd = 0.12 if (k, cell) == low_headroom else 0.35
            lines.append(f"{k} {cell} {u + cell * 1e-4} {y} {vsd}")
    (folder / "inl_points.txt").write_text("\n".join(lines) + "\n")
    return inl.compute(folder)


def test_worst_cell_in_both_orders(tmp_path):
    bows = {3: 0.005, 11: 0.012, 19: 0.0, 27: 0.002}
    assert write_points(tmp_path, bows)["inl_pct"] == pytest.approx(1.152, rel=1e-6)
    bows = {3: 0.012, 11: 0.005, 19: 0.002, 27: 0.0}
    assert write_points(tmp_path, bows)["inl_pct"] == pytest.approx(1.152, rel=1e-6)


def test_steps_show_a_compressed_bottom(tmp_path):
    figures = write_points(tmp_path, {0: 0, 9: 0, 18: 0, 31: 0}, compress=0.05)
    assert figures["step1_mv"] == pytest.approx(250, rel=1e-3)
    assert figures["step2_mv"] == pytest.approx(200, rel=1e-3)
    assert figures["step5_mv"] == pytest.approx(200, rel=1e-3)
    assert "step6_mv" not in figures
    assert figures["source_vsd_min_mv"] == pytest.approx(350)


def test_lowest_headroom_is_reported(tmp_path):
    figures = write_points(tmp_path, {0: 0, 9: 0, 18: 0, 31: 0}, low_headroom=(5, 31))
    assert figures["source_vsd_min_mv"] == pytest.approx(120)
    figures = write_points(tmp_path, {0: 0, 9: 0, 18: 0, 31: 0}, low_headroom=(0, 0))
    assert figures["source_vsd_min_mv"] == pytest.approx(120)


def test_too_few_captures_fail(tmp_path):
    with pytest.raises(RecordError):
        write_points(tmp_path, {0: 0, 9: 0, 18: 0, 31: 0}, captures=4)


def test_missing_segment_fails(tmp_path):
    with pytest.raises(RecordError):
        write_points(tmp_path, {0: 0, 4: 0, 9: 0, 18: 0})


def test_missing_capture_of_one_cell_fails(tmp_path):
    write_points(tmp_path, {0: 0, 9: 0, 18: 0, 31: 0})
    lines = (tmp_path / "inl_points.txt").read_text().splitlines()
    (tmp_path / "inl_points.txt").write_text("\n".join(lines[:-1]) + "\n")
    with pytest.raises(RecordError):
        inl.compute(tmp_path)


def test_garbled_line_fails(tmp_path):
    write_points(tmp_path, {0: 0, 9: 0, 18: 0, 31: 0})
    text = (tmp_path / "inl_points.txt").read_text().replace(" 0.35\n", " 0.3S\n", 1)
    (tmp_path / "inl_points.txt").write_text(text)
    with pytest.raises(RecordError):
        inl.compute(tmp_path)
