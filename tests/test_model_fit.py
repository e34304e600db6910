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
    gains = 3e-3 * np.cos(np.arange(32))
    gains -= gains.mean()
    held = np.array([0.26 + (0.8 + gains) * (x - 0.8) - 0.3 * (x - 0.8) ** 2 + cells for x in levels])
    offset, gain, curvature, found, found_gains = fit.transfer(levels, held, 0.8)
    assert offset == pytest.approx(0.26)
    assert gain == pytest.approx(0.8)
    assert curvature == pytest.approx(-0.3)
    assert found == pytest.approx(cells, abs=1e-12)
    assert found_gains == pytest.approx(gains, abs=1e-12)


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


def test_least_squares_recovers_a_decay_and_its_offset():
    time = np.linspace(0, 1e-9, 60)
    wave = 0.2 * np.exp(-time / 180e-12) - 25e-3
    found, cost = fit.least_squares(lambda values: values[0] * np.exp(-time / values[1]) + values[2] - wave,
                                    (0.1, 300e-12, 0.0), (0.1, 100e-12, 0.01))
    assert found == pytest.approx([0.2, 180e-12, -25e-3], rel=1e-4)
    assert cost < 1e-12


def test_least_squares_refuses_a_residual_that_is_not_finite():
    with pytest.raises(FitError):
        fit.least_squares(lambda values: np.array([np.nan, values[0]]), (1.0,), (1.0,))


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


def strobe_waves(frames, pitch, latency, offsets, cells=range(32), supply=1.2):
    """Columns of clock rises and strobe falls at known times, frame k at pitch(k) and latency(k)."""
    import bench
    time = np.arange(0, (frames + 2) * 32e-9, 5e-12)
    ramp = lambda start, end: np.clip((time - start) / 50e-12 + 0.5, 0, 1) - np.clip((time - end) / 50e-12 + 0.5, 0, 1)
    clock_rises = bench.launches(frames)
    columns = {"time": time, "clk": np.zeros_like(time)}
    for rise in clock_rises:
        columns["clk"] += supply * ramp(rise, rise + 12.8e-9)
    for cell in cells:
        wave = np.zeros_like(time)
        for frame, rise in enumerate(clock_rises):
            fall = rise + latency(frame) + cell * pitch(frame) + offsets[cell]
            wave += supply * ramp(fall - 3 * pitch(frame), fall)
        columns[f"s{cell}"] = wave
    return columns


def settled_timing(running, share, tau, fixed, per_step, settle):
    import bench
    age = lambda frame: bench.launches(frame + 1)[-1] - 4.1e-9
    pitch = lambda frame: running * (1 - share * np.exp(-age(frame) / tau))
    latency = lambda frame: fixed + per_step * running - settle * np.exp(-age(frame) / tau)
    return pitch, latency


def test_timing_comes_from_the_training_frames():
    import bench
    offsets = 4e-12 * np.sin(np.arange(32))
    offsets -= offsets[0] + (offsets[-1] - offsets[0]) * np.arange(32) / 31
    training = strobe_waves(bench.TRAINING_FRAMES, *settled_timing(1.015e-9, 0.02, 200e-9, 0.3e-9, 6, 0.1e-9), offsets)
    first = strobe_waves(bench.TIMING_FRAMES, *settled_timing(1.015e-9, 0.02, 200e-9, 0.3e-9, 6, 0.1e-9),
                         np.zeros(32), cells=(0, 8))
    second = strobe_waves(bench.TIMING_FRAMES, *settled_timing(0.95e-9, 0.02, 200e-9, 0.3e-9, 6, 0.1e-9),
                          np.zeros(32), cells=(0, 8))
    found, rms = bench.timing_fit(training, first, second, 0.52, 1.2)
    value = {name: entry[0] for name, entry in found.items()}
    assert value["step_ref"] == pytest.approx(1.015e-9, abs=0.3e-12)
    assert value["step_settle"] == pytest.approx(0.02, abs=0.002)
    assert value["settle_tau"] == pytest.approx(200e-9, rel=0.1)
    assert value["step_slope"] == pytest.approx((1 / 0.95e-9 - 1 / 1.015e-9) / bench.SPREAD, rel=0.01)
    assert value["latency_steps"] == pytest.approx(6, abs=0.1)
    assert value["latency_fixed"] == pytest.approx(0.3e-9, abs=10e-12)
    assert value["latency_settle"] == pytest.approx(0.1e-9, abs=5e-12)
    assert value["tap_offset"] == pytest.approx(offsets, abs=1e-12)
    assert rms < 0.2e-12


def test_timing_refuses_a_frame_without_its_strobe_fall():
    import bench
    law = settled_timing(1e-9, 0.01, 200e-9, 0.3e-9, 6, 0.0)
    training = strobe_waves(bench.TRAINING_FRAMES, *law, np.zeros(32))
    run = strobe_waves(bench.TIMING_FRAMES, *law, np.zeros(32), cells=(0, 8))
    training["s7"] = np.where(training["time"] > 200e-9, 0.0, training["s7"])
    with pytest.raises(FitError):
        bench.timing_fit(training, run, run, 0.52, 1.2)


def test_a_pulse_run_without_every_strobe_fall_fails(tmp_path):
    import bench
    time = np.arange(0, 300e-9, 0.1e-9)
    holds = [f"h{cell}" for cell in range(32)]
    columns = {"time": time, "vout": np.full_like(time, 0.8)}
    instants = 20e-9 + np.arange(32) * 1e-9
    for cell in range(32):
        columns[f"s{cell}"] = np.where((time > instants[cell] - 3e-9) & (time < instants[cell]), 1.2, 0.0)
        columns[holds[cell]] = np.full_like(time, 0.25)
    columns["s7"] = np.zeros_like(time)
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    (tmp_path / "model_pulse.txt").write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{value:.6e}" for value in row) for row in rows) + "\n")
    with pytest.raises(FitError):
        bench.pulse_reads(tmp_path, holds, instants, 100e-9, 1.2)
