import subprocess
import sys
from pathlib import Path

import pytest

import pulse
from records import RecordError

SCRIPT = Path(__file__).resolve().parent.parent / "benches" / "pulse.py"
GAIN, OFFSET = 0.76, 0.072


def write_run(folder, pulse_error=None, lead_levels=(0.6, 0.8), drop=None):
    lines = ["record cell time input read"]
    for cell in range(32):
        level = lead_levels[(cell // 8) % 2]
        if drop != (0, cell):
            lines.append(f"0 {cell} {cell * 1e-9} {level} {OFFSET + GAIN * level}")
    for cell in range(32):
        level = 0.8 if 8 <= cell < 19 else 0.6
        read = OFFSET + GAIN * level
        if pulse_error and cell == pulse_error[0]:
            read += GAIN * pulse_error[1]
        if drop != (1, cell):
            lines.append(f"1 {cell} {(40 + cell) * 1e-9} {level} {read}")
    (folder / "pulse_reads.txt").write_text("\n".join(lines) + "\n")
    line = ["time input"] + [f"{(38 + k * 0.25) * 1e-9} 0.6" for k in range(144)]
    (folder / "pulse_input.txt").write_text("\n".join(line) + "\n")
    (folder / "run.sp").write_text("* run at tt, 1.2 V, 27 C\n")
    (folder / "cells.spice").write_text("* The cells of bench pulse\n* sc_array, extracted by Magic\n")


def test_fit_recovers_gain_and_offset():
    gain, offset = pulse.chain_fit([0.6, 0.6, 0.8, 0.8], [0.528, 0.528, 0.68, 0.68])
    assert gain == pytest.approx(GAIN)
    assert offset == pytest.approx(OFFSET)


def test_referred_samples_match_the_input(tmp_path):
    write_run(tmp_path)
    gain, offset, _, referred, errors, rms, _ = pulse.analyse(tmp_path)
    assert gain == pytest.approx(GAIN)
    assert offset == pytest.approx(OFFSET)
    assert referred[10] == pytest.approx(0.8)
    assert referred[2] == pytest.approx(0.6)
    assert rms == pytest.approx(0, abs=1e-12)


def test_one_cell_off_is_input_referred(tmp_path):
    write_run(tmp_path, pulse_error=(12, -0.004))
    _, _, _, _, errors, rms, _ = pulse.analyse(tmp_path)
    assert errors[12] == pytest.approx(-0.004)
    assert rms == pytest.approx(0.004 / 32 ** 0.5)


def test_inverted_chain_fails(tmp_path):
    with pytest.raises(RecordError):
        pulse.chain_fit([0.6, 0.8], [0.7, 0.5])


def test_flat_lead_in_fails(tmp_path):
    write_run(tmp_path, lead_levels=(0.6, 0.6))
    with pytest.raises(RecordError):
        pulse.analyse(tmp_path)


def test_missing_cell_fails(tmp_path):
    write_run(tmp_path, drop=(1, 5))
    with pytest.raises(RecordError):
        pulse.analyse(tmp_path)


def test_plot_needs_the_run_deck(tmp_path):
    write_run(tmp_path)
    (tmp_path / "run.sp").unlink()
    result = subprocess.run([sys.executable, SCRIPT, tmp_path, tmp_path / "plot.png"],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert not (tmp_path / "plot.png").exists()


def test_title_names_the_corner_and_the_extracted_block(tmp_path):
    write_run(tmp_path)
    assert pulse.run_title(tmp_path) == "tt, 1.2 V, 27 C, schematic, sc_array extracted"
    (tmp_path / "cells.spice").write_text("* The cells of bench pulse\n")
    assert pulse.run_title(tmp_path) == "tt, 1.2 V, 27 C, schematic"


def test_plot_is_written(tmp_path):
    write_run(tmp_path)
    result = subprocess.run([sys.executable, SCRIPT, tmp_path, tmp_path / "plot.png"],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert "chain_gain = 0.76" in result.stdout
    assert (tmp_path / "plot.png").stat().st_size > 1000
