#!/usr/bin/env python3
"""Check the wctl_phase waveforms and print errors and cases."""

import os
import sys

import numpy as np

CASES = [str(index) for index in range(11)]
SIGNALS = ("clk", "stop", "rst_n", "start", "held")

PERIOD = 32e-9
HELD_PERIODS = 3
HELD_TOLERANCE = 1.5e-9
EDGE_TOLERANCE = 1.0e-9
RESET_TOLERANCE = 2.0e-9
MIN_PULSE = 5e-9


class WaveError(Exception):
    pass


def load(path):
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise WaveError(f"cannot read {path}: {error}") from error
    if data.shape[1] != 2 * len(SIGNALS) or data.shape[0] < 10:
        raise WaveError(f"{path}: expected {2 * len(SIGNALS)} columns and at least 10 rows, got {data.shape}")
    if not np.all(np.isfinite(data)):
        raise WaveError(f"{path}: values that are not numbers")
    time = data[:, 0]
    for column in range(2, data.shape[1], 2):
        if not np.array_equal(data[:, column], time):
            raise WaveError(f"{path}: the signals are not on one time axis")
    if np.any(np.diff(time) <= 0):
        raise WaveError(f"{path}: time does not increase")
    wave = {"time": time}
    for index, name in enumerate(SIGNALS):
        wave[name] = data[:, 2 * index + 1]
    return wave


def crossings(time, value, level, rising):
    above = value > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = value[index], value[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def runts(time, value, rail):
    # excursions above a tenth of the rail that never reach half of it
    high = value > 0.1 * rail
    found = []
    start = None
    for index, flag in enumerate(high):
        if flag and start is None:
            start = index
        if start is not None and (not flag or index == len(high) - 1):
            stop = index if flag else index - 1
            if np.max(value[start:stop + 1]) < 0.5 * rail:
                found.append(time[start])
            start = None
    return found


def check_case(wave):
    time = wave["time"]
    rail = np.max(wave["clk"])
    if rail < 0.5:
        return ["the clock never rises"]
    half = rail / 2
    end = time[-1]
    edges = {}
    for name in SIGNALS:
        edges[name] = (crossings(time, wave[name], half, True), crossings(time, wave[name], half, False))

    clk_rise, clk_fall = edges["clk"]
    start_rise, start_fall = edges["start"]
    held_rise, held_fall = edges["held"]
    rst_rise, rst_fall = edges["rst_n"]
    stop_rise = edges["stop"][0]

    if len(rst_rise) == 0:
        return ["rst_n is never released"]
    release = rst_rise[0]
    if len(stop_rise) == 0:
        return ["stop never rises"]
    stopped = stop_rise[0]
    resets = rst_fall[rst_fall > release]
    frame_end = resets[0] if len(resets) else end

    errors = []

    # start pulses
    for rise in start_rise:
        falls = start_fall[start_fall > rise]
        width = (falls[0] if len(falls) else end) - rise
        if len(falls) and width < MIN_PULSE:
            errors.append(f"start pulse of {width * 1e9:.2f} ns at {rise * 1e9:.2f} ns")
    for when in runts(time, wave["start"], rail):
        errors.append(f"runt on start at {when * 1e9:.2f} ns")

    def passed(edge):
        return np.any((start_rise >= edge) & (start_rise <= edge + EDGE_TOLERANCE))

    for rise in start_rise:
        if not np.any((rise >= clk_rise) & (rise <= clk_rise + EDGE_TOLERANCE)):
            errors.append(f"start rises at {rise * 1e9:.2f} ns without a rising clock edge")

    # the gate closes at the rising edge after the first falling edge after stop
    falls_after = clk_fall[clk_fall > stopped]
    if len(falls_after) == 0:
        return errors + ["no falling clock edge after stop"]
    expected_last = clk_rise[clk_rise < falls_after[0]]
    if len(expected_last) == 0:
        return errors + ["no rising clock edge before the gate closes"]
    expected_last = expected_last[-1]
    blocked = clk_rise[clk_rise > expected_last + EDGE_TOLERANCE]
    if len(blocked) == 0 or blocked[0] + HELD_PERIODS * PERIOD > frame_end:
        return errors + ["the run ends before held is due"]
    first_blocked = blocked[0]

    writing = clk_rise[(clk_rise > release) & (clk_rise <= expected_last + EDGE_TOLERANCE)]
    if len(writing) == 0:
        errors.append("no clock edge passes before the stop")
    for edge in writing:
        if not passed(edge):
            errors.append(f"clock edge at {edge * 1e9:.2f} ns blocked while writing")
    late = start_rise[(start_rise > expected_last + EDGE_TOLERANCE) & (start_rise < frame_end)]
    if len(late):
        errors.append(f"start passes at {late[0] * 1e9:.2f} ns after the gate closed "
                      f"(last passed edge expected at {expected_last * 1e9:.2f} ns)")

    # held three periods after the first blocked edge
    due = first_blocked + HELD_PERIODS * PERIOD
    rises = held_rise[held_rise > release]
    if len(rises) == 0:
        errors.append(f"held never rises (due at {due * 1e9:.2f} ns)")
    elif abs(rises[0] - due) > HELD_TOLERANCE:
        errors.append(f"held rises at {rises[0] * 1e9:.2f} ns, due at {due * 1e9:.2f} ns")
    early_falls = held_fall[(held_fall > release) & (held_fall < frame_end)]
    if len(early_falls):
        errors.append(f"held falls at {early_falls[0] * 1e9:.2f} ns without a reset")

    # writing again after rst_n
    if len(resets):
        cleared = held_fall[(held_fall >= resets[0]) & (held_fall <= resets[0] + RESET_TOLERANCE)]
        if len(cleared) == 0:
            errors.append("held is not cleared by rst_n")
        back = rst_rise[rst_rise > resets[0]]
        if len(back) == 0:
            errors.append("rst_n stays low to the end of the run")
        else:
            again = clk_rise[(clk_rise > back[0]) & (clk_rise < end - EDGE_TOLERANCE)]
            if len(again) == 0:
                errors.append("no clock edge after rst_n to show writing")
            for edge in again:
                if not passed(edge):
                    errors.append(f"clock edge at {edge * 1e9:.2f} ns blocked after rst_n")
            if np.any(held_rise > back[0]):
                errors.append("held rises again after rst_n without a stop")
    return errors


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder = argv[0] if argv else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("error: no run folder (SIGNOFF_DIR is not set)")
        return 1

    failed = 0
    unreadable = 0
    for case in CASES:
        path = os.path.join(folder, f"wctl_phase_{case}.txt")
        try:
            problems = check_case(load(path))
        except WaveError as error:
            problems = [str(error)]
            unreadable += 1
        for problem in problems:
            print(f"case {case} fails: {problem}")
        failed += bool(problems)

    print(f"errors = {failed}")
    print(f"cases = {len(CASES)}")
    return 1 if unreadable else 0


if __name__ == "__main__":
    sys.exit(main())
