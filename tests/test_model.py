import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))

import model

CASE = Path(__file__).resolve().parent / "cases" / "model_parameters_small.json"
CLOCK = model.Clock(first_edge=4.1e-9, period=32e-9, high=12.8e-9)


@pytest.fixture
def p():
    return model.Parameters.load(CASE)


def flat(level, end=400e-9):
    return np.array([0.0, end]), np.array([level, level])


def expected_read(level, p, stop):
    vctrl = p.vctrl_ref
    instants = model.sampling_instants(model.frozen_launch(CLOCK, stop), vctrl, p)
    held = model.write_transfer(level, p)
    reads = stop + model.Reads().first + model.Reads().slot * np.arange(32)
    return model.read_memory(model.read_transfer(model.droop(held, reads - instants, p), p), p)


def test_dc_input_returns_the_transfer_curve(p):
    stop = 150e-9
    for level in (0.7, 0.8, 0.9):
        time, vin = flat(level)
        reads = model.read_back(time, vin, p.vctrl_ref, stop, p, CLOCK)
        assert reads == pytest.approx(expected_read(level, p, stop), abs=1e-6)
    low = model.read_back(*flat(0.7), p.vctrl_ref, stop, p, CLOCK)
    high = model.read_back(*flat(0.9), p.vctrl_ref, stop, p, CLOCK)
    slope = (high - low).mean() / 0.2
    assert slope == pytest.approx(0.8 * 0.95, rel=0.02)


def test_zero_noise_is_exactly_repeatable(p):
    time, vin = flat(0.8)
    first = model.read_back(time, vin, p.vctrl_ref, 150e-9, p, CLOCK, noise_scale=0.0, seed=3)
    second = model.read_back(time, vin, p.vctrl_ref, 150e-9, p, CLOCK, noise_scale=0.0, seed=4)
    assert np.array_equal(first, second)


def test_a_seed_reproduces_its_noise(p):
    time, vin = flat(0.8, 3.3e-6)
    _, first = model.frames(time, vin, p.vctrl_ref, p, CLOCK, noise_scale=1.0, seed=11)
    _, again = model.frames(time, vin, p.vctrl_ref, p, CLOCK, noise_scale=1.0, seed=11)
    _, other = model.frames(time, vin, p.vctrl_ref, p, CLOCK, noise_scale=1.0, seed=12)
    assert np.array_equal(first, again)
    assert not np.array_equal(first, other)
    spread = (first - first.mean(axis=0)).std()
    expected = np.hypot(p.write_noise * p.read_gain, p.read_noise)
    assert spread == pytest.approx(expected, rel=0.15)


def test_a_step_shows_the_fitted_bandwidth(p):
    launch = model.frozen_launch(CLOCK, 150e-9)
    instants = model.sampling_instants(launch, p.vctrl_ref, p) + p.aperture
    cell = 16
    edge = instants[cell] - p.tau
    time = np.array([0.0, edge, edge + 1e-15, 400e-9])
    vin = np.array([0.7, 0.7, 0.9, 0.9])
    before = model.read_back(*flat(0.7), p.vctrl_ref, 150e-9, p, CLOCK)
    after = model.read_back(*flat(0.9), p.vctrl_ref, 150e-9, p, CLOCK)
    reads = model.read_back(time, vin, p.vctrl_ref, 150e-9, p, CLOCK)
    fraction = (reads[cell] - before[cell]) / (after[cell] - before[cell])
    assert fraction == pytest.approx(1 - np.exp(-1), abs=0.03)
    assert 1 / (2 * np.pi * p.tau) == pytest.approx(796e6, rel=0.01)


def test_the_frozen_frame_is_the_last_edge_before_the_first_fall_after_the_stop():
    assert model.frozen_launch(CLOCK, 4.1e-9 + 32e-9 + 9.3e-9) == pytest.approx(36.1e-9)
    assert model.frozen_launch(CLOCK, 4.1e-9 + 32e-9 + 13e-9) == pytest.approx(68.1e-9)
    assert model.frozen_launch(CLOCK, 4.1e-9 + 32e-9 - 1e-9) == pytest.approx(36.1e-9)


def test_the_step_follows_vctrl(p):
    assert model.step(p.vctrl_ref, p) == pytest.approx(1e-9)
    assert model.step(p.vctrl_ref + 0.1, p) == pytest.approx(1 / 1.3e9)
    assert model.control_for_step(1 / 1.3e9, p) == pytest.approx(p.vctrl_ref + 0.1)


def test_a_joining_cell_leaves_its_old_level(p):
    previous = np.full(32, 0.3)
    held = np.full(32, 0.2)
    kicked = model.write_memory(held, previous, p)
    assert kicked[0] - 0.2 == pytest.approx(0.004 * 0.1)
    assert kicked[6] == pytest.approx(0.2)
    assert kicked[7] == pytest.approx(0.2)


def test_a_parameter_without_a_unit_fails(tmp_path):
    text = CASE.read_text().replace('"unit": "s"', '"units": "s"', 1)
    path = tmp_path / "broken.json"
    path.write_text(text)
    with pytest.raises(ValueError):
        model.Parameters.load(path)


def test_the_step_settles_after_writing_starts(p):
    values = dict(p.values)
    values["step_settle"] = {"value": 0.02, "unit": "1"}
    values["latency_settle"] = {"value": 100e-12, "unit": "s"}
    settled = model.Parameters(values)
    first = model.sampling_instants(CLOCK.first_edge, p.vctrl_ref, settled)
    late = model.sampling_instants(CLOCK.first_edge + 10e-6, p.vctrl_ref, settled) - 10e-6
    assert (first[-1] - first[0]) / 31 == pytest.approx(0.98e-9, rel=1e-6)
    assert (late[-1] - late[0]) / 31 == pytest.approx(1e-9, rel=1e-6)
    assert late[0] - first[0] == pytest.approx(100e-12, abs=1e-15)
    at_tau = model.sampling_instants(CLOCK.first_edge + 200e-9, p.vctrl_ref, settled) - 200e-9
    assert (at_tau[-1] - at_tau[0]) / 31 == pytest.approx(1e-9 * (1 - 0.02 / np.e), rel=1e-6)


def test_the_tracking_slows_with_level(p):
    values = dict(p.values)
    values["tau_level"] = {"value": 2.0, "unit": "1/V"}
    slowed = model.Parameters(values)
    time = np.array([0.0, 1e-9, 1e-9 + 1e-15, 10e-9])
    instants = np.array([1e-9 + 200e-12 - p.aperture])
    fractions = []
    for low, high in ((0.65, 0.75), (0.85, 0.95)):
        level = model.tracked(time, np.array([low, low, high, high]), instants, instants - 3e-9, low, slowed)
        fractions.append(float((level[0] - low) / (high - low)))
    expected = [1 - np.exp(-200e-12 / (p.tau * (1 + 2.0 * (mid - p.centre)))) for mid in (0.7, 0.9)]
    assert fractions[0] > fractions[1]
    assert fractions == pytest.approx(expected, abs=0.02)
