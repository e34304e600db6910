import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
_spec = importlib.util.spec_from_file_location("delay_table", ROOT / "tables" / "delay_table.py")
delay_table = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(delay_table)


def rows_from(frequency, voltages):
    return [(v, 1 / frequency(v)) for v in voltages]


def test_parabola_is_found_exactly():
    # 1/step = 4 v^2 - 1 per ns: 1.0 ns at sqrt(0.5) V, slope 8 v there
    rows = rows_from(lambda v: 4 * v * v - 1, [0.6, 0.65, 0.7, 0.75, 0.8])
    vctrl, gain = delay_table.crossing(rows)
    assert vctrl == pytest.approx(0.5 ** 0.5, abs=1e-6)
    assert gain == pytest.approx(8 * 0.5 ** 0.5, rel=1e-4)


@pytest.mark.parametrize("voltages", [[0.6, 0.69, 0.72, 0.9], [0.6, 0.7, 0.75, 0.9]])
def test_third_point_on_either_side(voltages):
    # a target near either end of its interval still gives the parabola's own answer
    rows = rows_from(lambda v: 4 * v * v - 1, voltages)
    vctrl, gain = delay_table.crossing(rows)
    assert vctrl == pytest.approx(0.5 ** 0.5, abs=1e-6)
    assert gain == pytest.approx(8 * 0.5 ** 0.5, rel=1e-4)


def test_falling_slope_is_positive():
    # a faster line at a higher vctrl gives a positive d(1/step)/d(vctrl)
    rows = rows_from(lambda v: 2.5 * v - 0.25, [0.4, 0.45, 0.5, 0.55])
    vctrl, gain = delay_table.crossing(rows)
    assert vctrl == pytest.approx(0.5, abs=1e-6)
    assert gain == pytest.approx(2.5, rel=1e-6)


def test_target_outside_the_sweep():
    rows = rows_from(lambda v: 0.5 + v, [0.1, 0.2, 0.3])
    assert delay_table.crossing(rows) == (None, None)


def test_parse_good_log():
    rows, keys = delay_table.parse((CASES / "delay_table_good.txt").read_text(), "tt", 5)
    assert rows[2] == ("tt", 0.5, 1.07039)
    assert keys == {"nmos": 1.208, "pmos": 1.957, "rppd": 260.0}


def test_parse_short_log_fails():
    with pytest.raises(RuntimeError):
        delay_table.parse((CASES / "delay_table_good.txt").read_text(), "tt", 6)


def test_parse_garbled_log_fails():
    with pytest.raises(RuntimeError):
        delay_table.parse((CASES / "delay_table_garbled.txt").read_text(), "tt", 5)


def test_parse_missing_key_fails():
    text = (CASES / "delay_table_good.txt").read_text().replace("key 1.208 1.957 260\n", "")
    with pytest.raises(RuntimeError):
        delay_table.parse(text, "tt", 5)
