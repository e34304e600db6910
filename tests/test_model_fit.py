import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))

import fit
from fit import FitError

CASES = Path(__file__).resolve().parent / "cases"


def test_step_law_recovers_its_slope_and_reference():
    law = lambda vctrl: 1 / (1e9 + 3e9 * (vctrl - 0.5))
    reference, step, slope = fit.step_law([(0.5, law(0.5)), (0.52, law(0.52))])
    assert reference == 0.5
    assert step == pytest.approx(1e-9)
    assert slope == pytest.approx(3e9)
    assert fit.control_for(law(0.6), reference, step, slope) == pytest.approx(0.6)


def test_a_step_that_lengthens_with_vctrl_fails():
    with pytest.raises(FitError):
        fit.step_law([(0.5, 1e-9), (0.52, 1.1e-9)])


def test_latency_law_splits_fixed_part_and_steps():
    fixed, per_step = fit.latency_law([(1e-9, 0.3e-9 + 6e-9), (0.9e-9, 0.3e-9 + 5.4e-9)])
    assert fixed == pytest.approx(0.3e-9)
    assert per_step == pytest.approx(6.0)


def test_tap_offsets_are_measured_from_the_straight_line():
    bend = np.zeros(32)
    bend[10] = -20e-12
    falls = 5e-9 + 1e-9 * np.arange(32) + bend
    offsets, pitch = fit.tap_offsets(falls)
    assert pitch == pytest.approx(1e-9)
    assert offsets[10] == pytest.approx(-20e-12)
    assert offsets[11] == pytest.approx(0, abs=1e-15)
    with pytest.raises(FitError):
        fit.tap_offsets(falls[::-1])


def test_transfer_recovers_gain_curvature_and_cell_offsets():
    levels = [0.675, 0.8, 0.925]
    cells = 1e-3 * np.sin(np.arange(32))
    cells -= cells.mean()
    held = np.array([0.26 + 0.8 * (x - 0.8) - 0.3 * (x - 0.8) ** 2 + cells for x in levels])
    offset, gain, curvature, found = fit.transfer(levels, held, 0.8)
    assert offset == pytest.approx(0.26)
    assert gain == pytest.approx(0.8)
    assert curvature == pytest.approx(-0.3)
    assert found == pytest.approx(cells, abs=1e-12)


def test_transfer_needs_three_levels():
    with pytest.raises(FitError):
        fit.transfer([0.7, 0.9, 0.9], np.zeros((3, 32)), 0.8)


def test_slow_settling_and_write_memory_are_told_apart():
    generator = np.random.default_rng(2)
    slopes = np.full(60, 0.8)
    parts = generator.uniform(-0.1, 0.1, 60)
    kicks = generator.uniform(-0.2, 0.2, 60)
    errors = -0.8 * 0.025 * parts + 0.002 * kicks
    fraction, coefficient, cost = fit.slow_and_memory(errors, slopes, parts, kicks, np.ones(60, bool))
    assert fraction == pytest.approx(0.025)
    assert coefficient == pytest.approx(0.002)
    assert cost == pytest.approx(0, abs=1e-18)
    fraction, coefficient, _ = fit.slow_and_memory(-errors, slopes, parts, kicks, np.ones(60, bool))
    assert fraction == pytest.approx(-0.025)
    with pytest.raises(FitError):
        fit.slow_and_memory(errors, slopes, parts, np.zeros(60), np.ones(60, bool))


def test_droop_law_recovers_rate_and_level():
    held = np.linspace(0.15, 0.36, 32)
    since = np.linspace(20e-9, 500e-9, 32)[::-1]
    lost = (2.0 + 5.0 * (held - 0.26)) * since
    rate, level = fit.droop_law(held, held - lost, since, 0.26)
    assert rate == pytest.approx(2.0)
    assert level == pytest.approx(5.0)


def twice_read(held, cell_offsets, memory, drift=0.0):
    """Two readouts of a record, in bit-reversed order and back, with a read memory."""
    order = [int(f"{cell:05b}"[::-1], 2) for cell in range(32)]
    orders = [order, order[::-1]]
    reads = np.zeros((2, 32))
    previous = np.zeros((2, 32))
    last = 0.9
    for number, sequence in enumerate(orders):
        for cell in sequence:
            offset = held[number][cell] - 0.26
            previous[number][cell] = last
            reads[number][cell] = (0.9 + 0.95 * offset + 0.2 * offset ** 2 + cell_offsets[cell]
                                   + memory * (last - 0.9) + drift * number)
            last = reads[number][cell]
    return reads, previous


def test_readout_twice_recovers_gain_curvature_and_memory():
    generator = np.random.default_rng(1)
    level = 0.26 + 0.1 * generator.uniform(-1, 1, 32)
    held = np.array([level, level - 20e-6])
    reads, previous = twice_read(held, np.zeros(32), 0.002)
    offset, gain, curvature, memory = fit.readout_twice(held, reads, previous, 0.26)
    assert offset == pytest.approx(0.9, abs=1e-6)
    assert gain == pytest.approx(0.95, rel=1e-3)
    assert curvature == pytest.approx(0.2, rel=1e-2)
    assert memory == pytest.approx(0.002, rel=1e-3)
    inverted = 0.9 - (reads - 0.9)
    assert fit.readout_twice(held, inverted, 0.9 - (previous - 0.9), 0.26)[1] == pytest.approx(-0.95, rel=0.01)


def test_readout_twice_keeps_cell_offsets_out_of_the_memory():
    generator = np.random.default_rng(2)
    level = 0.26 + 0.1 * generator.uniform(-1, 1, 32)
    held = np.array([level, level])
    cell_offsets = 0.3e-3 * generator.standard_normal(32)
    for memory in (-0.001, 0.003):
        reads, previous = twice_read(held, cell_offsets, memory, drift=0.2e-3)
        assert fit.readout_twice(held, reads, previous, 0.26)[3] == pytest.approx(memory, abs=2e-5)


def test_readout_twice_refuses_what_cannot_tell_the_memory():
    held = np.full((2, 32), 0.3)
    with pytest.raises(FitError):
        fit.readout_twice(held, np.full((2, 32), 0.9), np.full((2, 32), 0.9), 0.26)
    with pytest.raises(FitError):
        fit.readout_twice(np.full(32, 0.3), np.full(32, 0.9), np.full(32, 0.9), 0.26)
    generator = np.random.default_rng(3)
    level = 0.26 + 0.1 * generator.uniform(-1, 1, 32)
    reads, previous = twice_read(np.array([level, level]), np.zeros(32), 0.002)
    with pytest.raises(FitError):
        fit.readout_twice(np.array([level, level]), reads, np.array([previous[0], previous[0]]), 0.26)


def test_tracking_finds_the_minimum_and_refuses_the_range_edge():
    residual = lambda tau, aperture: (tau - 180e-12) ** 2 + (aperture + 25e-12) ** 2
    tau, aperture, _ = fit.tracking(residual, (20e-12, 1e-9), (-400e-12, 400e-12))
    assert tau == pytest.approx(180e-12, abs=1e-12)
    assert aperture == pytest.approx(-25e-12, abs=1e-12)
    with pytest.raises(FitError):
        fit.tracking(residual, (300e-12, 1e-9), (-400e-12, 400e-12))


def test_crossings_tell_rising_from_falling():
    time = np.linspace(0, 4e-9, 401)
    wave = np.where((time > 1e-9) & (time < 3e-9), 1.2, 0.0)
    assert fit.crossing(time, wave, 0.6, True) == pytest.approx(1.005e-9, abs=6e-12)
    assert fit.crossing(time, wave, 0.6, False) == pytest.approx(2.995e-9, abs=6e-12)
    with pytest.raises(FitError):
        fit.crossing(time, wave, 0.6, False, after=3.5e-9)


def test_a_good_table_is_read():
    table = fit.read_columns(CASES / "model_table_good.txt", ["time", "vout"])
    assert table["vout"][1] == pytest.approx(0.91)


@pytest.mark.parametrize("name", ["model_table_garbled.txt", "model_table_short_row.txt", "model_table_missing.txt"])
def test_a_missing_or_garbled_table_fails(name):
    with pytest.raises(FitError):
        fit.read_columns(CASES / name, ["time", "vout"])


def test_a_table_without_the_column_fails():
    with pytest.raises(FitError):
        fit.read_columns(CASES / "model_table_good.txt", ["time", "col"])


def test_the_start_point_comes_from_the_corner_row_of_the_delay_table():
    import bench
    assert bench.start_control("tt", 1.2, 27) == pytest.approx(0.5223)
    with pytest.raises(FitError):
        bench.start_control("nowhere", 1.2, 27)
    with pytest.raises(FitError):
        bench.start_control("tt", 1.08, 27)


def test_an_edge_keeps_its_crossing_times():
    import bench
    time = np.linspace(0, 1e-9, 1001)
    values = np.clip((time - 0.4e-9) / 0.2e-9, 0, 1) * 1.2
    points = bench.edge_shape(time, values, 0, 1e-9, 1.2)
    assert [level for _, level in points] == pytest.approx([f * 1.2 for f in bench.EDGE_FRACTIONS])
    assert points[3][0] == pytest.approx(0.5e-9, abs=1e-12)
    falling = bench.edge_shape(time, 1.2 - values, 0, 1e-9, 1.2)
    assert falling[0][1] == pytest.approx(0.97 * 1.2)
    assert falling[3][0] == pytest.approx(0.5e-9, abs=1e-12)


def test_a_pulse_record_without_every_cell_fails(tmp_path):
    import bench
    lines = ["record cell strobe read"]
    lines += [f"{record} {cell} {cell * 1e-9} 0.8" for record in (0, 1) for cell in range(32) if (record, cell) != (1, 7)]
    (tmp_path / "model_pulse_reads.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(FitError):
        bench.pulse_reads(tmp_path)
