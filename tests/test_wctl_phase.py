import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import wctl_phase  # noqa: E402

NS = 1e-9
RAIL = 1.2
PERIOD = 32 * NS
DELAY = 0.3 * NS


def pulses(time, intervals, edge=0.1 * NS):
    value = np.zeros_like(time)
    for rise, fall in intervals:
        up = np.clip((time - rise) / edge, 0, 1)
        down = np.clip((time - fall) / edge, 0, 1)
        value += RAIL * (up - down)
    return value


def make_wave(stop=(40 * NS, 60 * NS), reset=None, gate_shift=0, held_periods=3, held_offset=0.0,
              start_width=16 * NS, start_on_fall=False, resume=True, runt_at=None, end=250 * NS):
    """Waveforms of a correct wctl, with knobs that plant one fault each."""
    time = np.arange(0, end, 20e-12)
    clk_rise = 2 * NS + PERIOD * np.arange(int(end / PERIOD) + 1)
    clk_rise = clk_rise[clk_rise < end]
    clk = pulses(time, [(r, r + 16 * NS) for r in clk_rise])
    stop_wave = pulses(time, [stop])
    release = 10 * NS
    if reset is None:
        rst_n = pulses(time, [(release, end + NS)])
    else:
        rst_n = pulses(time, [(release, reset[0]), (reset[1], end + NS)])

    falls = clk_rise + 16 * NS
    first_fall = falls[falls > stop[0]][0]
    last = clk_rise[clk_rise < first_fall][-1] + gate_shift * PERIOD
    first_blocked = last + PERIOD
    edges = [r for r in clk_rise if r <= last + 1e-12]
    if reset is not None and resume:
        edges += [r for r in clk_rise if r > reset[1]]
    launch = 16 * NS if start_on_fall else 0.0
    start = pulses(time, [(r + launch + DELAY, r + launch + DELAY + start_width) for r in edges])
    if runt_at is not None:
        start += np.where(np.abs(time - runt_at) < 0.2 * NS, 0.3 * RAIL, 0.0)

    held_at = first_blocked + held_periods * PERIOD + DELAY + held_offset
    held_end = reset[0] + 0.5 * NS if reset is not None else end + NS
    held = pulses(time, [(held_at, held_end)])
    return {"time": time, "clk": clk, "stop": stop_wave, "rst_n": rst_n, "start": start, "held": held}


def write_case(path, wave):
    columns = []
    for name in wctl_phase.SIGNALS:
        columns += [wave["time"], wave[name]]
    np.savetxt(path, np.column_stack(columns))


@pytest.mark.parametrize("phase", range(8))
def test_every_phase_passes(phase):
    stop = 36 * NS + 4 * NS * phase
    assert wctl_phase.check_case(make_wave(stop=(stop, stop + 20 * NS))) == []


def test_stop_after_the_falling_edge_moves_the_record():
    early = make_wave(stop=(48 * NS, 68 * NS))
    late = make_wave(stop=(52 * NS, 72 * NS))
    assert wctl_phase.check_case(early) == []
    assert wctl_phase.check_case(late) == []
    assert np.max(late["start"][late["time"] > 60 * NS]) > 0.9 * RAIL
    assert np.max(early["start"][early["time"] > 60 * NS]) < 0.1 * RAIL


def test_reset_case_passes():
    wave = make_wave(stop=(40 * NS, 76 * NS), reset=(180 * NS, 185 * NS))
    assert wctl_phase.check_case(wave) == []


def test_gate_closing_a_period_late_fails():
    errors = wctl_phase.check_case(make_wave(gate_shift=1))
    assert any("after the gate closed" in error for error in errors)


def test_gate_closing_a_period_early_fails():
    errors = wctl_phase.check_case(make_wave(gate_shift=-1))
    assert any("blocked while writing" in error for error in errors)


@pytest.mark.parametrize("periods", [2, 4, 6])
def test_held_at_the_wrong_period_fails(periods):
    errors = wctl_phase.check_case(make_wave(held_periods=periods, end=320 * NS))
    assert any("held rises" in error for error in errors)


def test_held_within_tolerance_passes_and_beyond_fails():
    assert wctl_phase.check_case(make_wave(held_offset=1.0 * NS)) == []
    assert wctl_phase.check_case(make_wave(held_offset=-1.0 * NS)) == []
    assert wctl_phase.check_case(make_wave(held_offset=2.5 * NS)) != []


def test_short_start_pulse_fails():
    errors = wctl_phase.check_case(make_wave(start_width=3 * NS))
    assert any("start pulse of" in error for error in errors)


def test_start_on_the_falling_clock_edge_fails():
    errors = wctl_phase.check_case(make_wave(start_on_fall=True))
    assert any("without a rising clock edge" in error for error in errors)


def test_runt_on_start_fails():
    errors = wctl_phase.check_case(make_wave(runt_at=120 * NS))
    assert any("runt" in error for error in errors)


def test_no_writing_after_reset_fails():
    wave = make_wave(stop=(40 * NS, 76 * NS), reset=(180 * NS, 185 * NS), resume=False)
    errors = wctl_phase.check_case(wave)
    assert any("blocked after rst_n" in error for error in errors)


def test_held_never_rising_fails():
    wave = make_wave()
    wave["held"] = np.zeros_like(wave["time"])
    assert any("never rises" in error for error in wctl_phase.check_case(wave))


def run_main(folder, capsys):
    status = wctl_phase.main([str(folder)])
    figures = {}
    for line in capsys.readouterr().out.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            figures[name] = float(value)
    return status, figures


def write_all(folder, bad=None):
    for case in wctl_phase.CASES:
        wave = make_wave(gate_shift=1) if case == bad else make_wave()
        write_case(folder / f"wctl_phase_{case}.txt", wave)


def test_main_counts_clean_cases(tmp_path, capsys):
    write_all(tmp_path)
    status, figures = run_main(tmp_path, capsys)
    assert status == 0
    assert figures == {"errors": 0, "cases": 11}


@pytest.mark.parametrize("bad", [wctl_phase.CASES[0], wctl_phase.CASES[-1]])
def test_main_counts_one_failure_first_or_last(tmp_path, capsys, bad):
    write_all(tmp_path, bad=bad)
    status, figures = run_main(tmp_path, capsys)
    assert status == 0
    assert figures == {"errors": 1, "cases": 11}


def test_missing_case_fails(tmp_path, capsys):
    write_all(tmp_path)
    os.remove(tmp_path / "wctl_phase_4.txt")
    status, figures = run_main(tmp_path, capsys)
    assert status != 0
    assert figures["errors"] == 1


def test_garbled_case_fails(tmp_path, capsys):
    write_all(tmp_path)
    garbled = os.path.join(ROOT, "tests", "cases", "wctl_phase_garbled.txt")
    with open(garbled) as source, open(tmp_path / "wctl_phase_7.txt", "w") as target:
        target.write(source.read())
    status, figures = run_main(tmp_path, capsys)
    assert status != 0
    assert figures["errors"] == 1


def test_no_run_folder_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert wctl_phase.main([]) != 0
