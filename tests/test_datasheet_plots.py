import json
import math
import shutil
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "doc" / "plots"))
import table_aperture as aperture
import table_area as area
import plot_bandwidth as bandwidth
import plot_droop as droop
import table_power as power
import plot_step as step
import plot_transfer as transfer
from sheet_data import SheetError, crossing, endpoint_residuals, integrated_rms, log_crossing, read_columns

CASES = Path(__file__).parent / "cases"


# endpoint fit

def bowed(count=9, bow=0.08):
    inputs = [index / (count - 1) for index in range(count)]
    return inputs, [2 * x + bow * x * (1 - x) for x in inputs]


def test_endpoint_residual_of_a_known_bow():
    residuals = dict(endpoint_residuals(*bowed()))
    assert residuals[0.0] == pytest.approx(0)
    assert residuals[1.0] == pytest.approx(0)
    assert residuals[0.5] == pytest.approx(1.0)


def test_endpoint_residual_keeps_its_sign_and_ignores_order():
    inputs, reads = bowed(bow=-0.08)
    residuals = dict(endpoint_residuals(inputs[::-1], reads[::-1]))
    assert residuals[0.5] == pytest.approx(-1.0)


def test_endpoint_fit_needs_a_span():
    with pytest.raises(SheetError):
        endpoint_residuals([0.1, 0.1, 0.1], [1, 2, 3])


def test_worst_cell_in_both_orders():
    flat_inputs, flat_reads = bowed(bow=0.04)
    steep_inputs, steep_reads = bowed(bow=-0.08)
    cells = {3: list(zip(flat_inputs, flat_reads)), 7: list(zip(steep_inputs, steep_reads))}
    assert transfer.worst_cell(cells) == (7, pytest.approx(1.0))
    cells = {3: list(zip(steep_inputs, steep_reads)), 7: list(zip(flat_inputs, flat_reads))}
    assert transfer.worst_cell(cells) == (3, pytest.approx(1.0))


# crossings

def test_minus_3db_of_a_single_pole():
    frequencies = [10 ** (6 + index / 40) for index in range(161)]
    gains = [-10 * math.log10(1 + (frequency / 400e6) ** 2) for frequency in frequencies]
    assert log_crossing(frequencies, gains, -3.0103) == pytest.approx(400e6, rel=0.005)


def test_crossing_of_a_falling_line():
    assert crossing([0.4, 0.5, 0.6], [1.3, 1.1, 0.9], 1.0) == pytest.approx(0.55)


def test_curve_that_never_crosses_fails():
    with pytest.raises(SheetError):
        crossing([0.4, 0.5], [1.3, 1.2], 1.0)


# bandwidth

def single_pole(pole_hz, count=361):
    frequencies = [10 ** (4 + index / 40) for index in range(count)]
    return frequencies, [-10 * math.log10(1 + (frequency / pole_hz) ** 2) for frequency in frequencies]


def test_minus_3db_of_the_bench_sweep():
    assert bandwidth.minus_3db(*single_pole(400e6)) == pytest.approx(400e6, rel=0.002)
    assert bandwidth.minus_3db(*single_pole(800e6)) == pytest.approx(800e6, rel=0.002)


def test_rising_response_has_no_minus_3db():
    frequencies, gains = single_pole(400e6)
    with pytest.raises(SheetError):
        bandwidth.minus_3db(frequencies, [-gain for gain in gains])


def test_bandwidth_file_known_answer_and_bad_files(tmp_path):
    frequencies, gains = single_pole(400e6)
    lines = ["frequency_hz gain_db"] + [f"{frequency:g} {gain:g}" for frequency, gain in zip(frequencies, gains)]
    (tmp_path / "bw_response.txt").write_text("\n".join(lines) + "\n")
    assert bandwidth.minus_3db(*bandwidth.load(tmp_path)) == pytest.approx(400e6, rel=0.002)
    with pytest.raises(SheetError):
        bandwidth.load(tmp_path / "absent")
    (tmp_path / "bw_response.txt").write_text("\n".join(lines[:50] + ["1e6 -0.1 3"] + lines[50:]) + "\n")
    with pytest.raises(SheetError):
        bandwidth.load(tmp_path)


# noise integral

def test_white_noise_integral():
    frequencies = [10 ** (3 + index / 10) for index in range(61)]
    total = integrated_rms(frequencies, [10e-9] * len(frequencies))
    assert total == pytest.approx(10e-9 * math.sqrt(1e9 - 1e3), rel=1e-9)


def test_flicker_noise_integral():
    frequencies = [10 ** (3 + index / 10) for index in range(31)]
    densities = [math.sqrt(1e-12 / frequency) for frequency in frequencies]
    assert integrated_rms(frequencies, densities) == pytest.approx(math.sqrt(1e-12 * math.log(1e3)), rel=1e-9)


def test_noise_file_missing_fails(tmp_path):
    with pytest.raises(SheetError):
        read_columns(tmp_path / "noise_hold.txt", 2)


def test_noise_file_garbled_fails(tmp_path):
    path = tmp_path / "noise.txt"
    path.write_text(" 1.0e3 2.0e-8\n 2.0e3 nan\n")
    with pytest.raises(SheetError):
        read_columns(path, 2)


# droop envelope

def test_droop_envelope_in_both_orders():
    times = [0.5, 100.5, 500.5]
    falling = {0.5: 0.0, 100.5: -2.0, 500.5: -4.5}
    rising = {0.5: 0.0, 100.5: 0.5, 500.5: 1.5}
    for curves in ([falling, rising], [rising, falling]):
        lowest, highest, droop_mv = droop.envelope(curves, times)
        assert lowest == [0.0, -2.0, -4.5]
        assert highest == [0.0, 0.5, 1.5]
        assert droop_mv == 4.5


def test_droop_is_taken_at_the_last_hold_time():
    times = [0.5, 10.5, 500.5]
    dipping = {0.5: 0.0, 10.5: -1.8, 500.5: -0.4}
    rising = {0.5: 0.0, 10.5: -0.2, 500.5: 0.9}
    for curves in ([dipping, rising], [rising, dipping]):
        assert droop.envelope(curves, times)[2] == 0.9


def test_droop_envelope_needs_the_same_times():
    with pytest.raises(SheetError):
        droop.envelope([{0.5: 0.0}, {1.5: 0.0}], [0.5])


def write_droop(folder, levels=(0.15, 0.36, 0.0), cells=range(32), extra=()):
    lines = ["trunk_v cell level hold_ns change_mv"]
    for trunk in levels:
        for cell in cells:
            for hold in (0.5, 500.5):
                change = -0.01 * cell * (hold - 0.5) / 500 if trunk else 0.02 * cell * (hold - 0.5) / 500
                lines.append(f"{trunk:g} {cell} 0.3 {hold:g} {change:g}")
    (folder / "array_hold_curve.txt").write_text("\n".join(lines + list(extra)) + "\n")


def test_droop_file_known_answer(tmp_path):
    write_droop(tmp_path)
    cases = droop.load(tmp_path)
    assert list(cases) == [0.15, 0.36, 0.0]
    curves = list(cases[0.0].values())
    assert droop.envelope(curves, sorted(curves[0]))[2] == pytest.approx(0.62)
    curves = list(cases[0.36].values())
    lowest, highest, droop_mv = droop.envelope(curves, sorted(curves[0]))
    assert lowest == pytest.approx([0, -0.31])
    assert droop_mv == pytest.approx(0.31)


def test_droop_file_without_every_cell_fails(tmp_path):
    write_droop(tmp_path, cells=range(31))
    with pytest.raises(SheetError):
        droop.load(tmp_path)


def test_droop_file_with_a_point_twice_fails(tmp_path):
    write_droop(tmp_path, extra=["0.15 3 0.3 500.5 -0.2"])
    with pytest.raises(SheetError):
        droop.load(tmp_path)


def test_droop_file_in_the_old_format_fails(tmp_path):
    (tmp_path / "array_hold_curve.txt").write_text("cell level hold_ns change_mv\n0 0.36 0.5 0\n")
    with pytest.raises(SheetError):
        droop.load(tmp_path)


# power table

def test_power_table_known_answer():
    table = power.load(CASES / "datasheet_power_good.txt")
    assert table["buffer", "write"] == 3.5
    assert table["line", "read"] == 0.125
    text = power.render(table, "the demo run", "tt")
    assert "4.438" in text
    assert "3.906" in text


@pytest.mark.parametrize("case", ["datasheet_power_missing_block.txt", "datasheet_power_garbled.txt",
                                  "datasheet_power_twice.txt", "datasheet_power_absent.txt"])
def test_bad_power_file_fails(case):
    with pytest.raises(SheetError):
        power.load(CASES / case)


# aperture

def test_aperture_in_picoseconds():
    assert aperture.aperture_ps(CASES / "datasheet_model_parameters.json") == pytest.approx(-23.5)


@pytest.mark.parametrize("case", ["datasheet_model_parameters_no_unit.json", "datasheet_model_parameters_garbled.json",
                                  "datasheet_model_parameters_absent.json"])
def test_bad_model_parameters_fail(case):
    with pytest.raises(SheetError):
        aperture.aperture_ps(CASES / case)


def test_one_parameters_file_a_corner(tmp_path):
    folder = tmp_path / "wm_model_tt"
    (folder / "a").mkdir(parents=True)
    with pytest.raises(SheetError):
        aperture.parameters_file(folder)
    shutil.copy(CASES / "datasheet_model_parameters.json", folder / "a" / "model_parameters.json")
    assert aperture.parameters_file(folder).name == "model_parameters.json"
    (folder / "b").mkdir()
    shutil.copy(CASES / "datasheet_model_parameters.json", folder / "b" / "model_parameters.json")
    with pytest.raises(SheetError):
        aperture.parameters_file(folder)


def test_aperture_table_fails_without_fits(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text('[[corner]]\nname = "tt"\n')
    assert aperture.main(limits, str(tmp_path / "wm_model_{corner}"), tmp_path / "aperture.rst") == 1
    assert not (tmp_path / "aperture.rst").exists()


def test_aperture_table_of_every_corner(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text('[[corner]]\nname = "tt"\n\n[[corner]]\nname = "ss"\n')
    for corner in ("tt", "ss"):
        (tmp_path / f"wm_model_{corner}" / "spec").mkdir(parents=True)
        shutil.copy(CASES / "datasheet_model_parameters.json", tmp_path / f"wm_model_{corner}" / "spec" / "model_parameters.json")
    assert aperture.main(limits, str(tmp_path / "wm_model_{corner}"), tmp_path / "aperture.rst") == 0
    text = (tmp_path / "aperture.rst").read_text()
    assert text.startswith(".. Generated by doc/plots/table_aperture.py")
    assert text.count("-23.5") == 2


# area estimate

def test_transistor_footprint():
    assert area.device_area_um2("sg13_lv_nmos", {"w": "2u", "l": "0.13u"}) == pytest.approx(2.36 * 0.89)
    assert area.device_area_um2("sg13_lv_pmos", {"w": "4u", "l": "0.13u", "ng": "2"}) == pytest.approx(2.36 * 1.40)


def test_nested_block_with_multiplier():
    subcircuits = area.parse_subcircuits((CASES / "datasheet_netlist.spice").read_text())
    inverter = 2.36 * 0.89 + 2.36 * 1.40
    expected = 3 * inverter + 11.2 * 11.2 + 1.4 * 10.0
    assert area.devices_area_um2(subcircuits, "demo_block") == pytest.approx(expected)
    assert area.estimated_area_um2([CASES / "datasheet_netlist.spice"], "demo_block") == pytest.approx(2 * expected)


def test_unknown_device_fails():
    subcircuits = area.parse_subcircuits((CASES / "datasheet_netlist.spice").read_text())
    with pytest.raises(area.AreaError):
        area.devices_area_um2(subcircuits, "demo_broken")


def test_numbers_with_suffixes():
    assert area.value_of("3.5u") == pytest.approx(3.5e-6)
    assert area.value_of("1meg") == pytest.approx(1e6)
    with pytest.raises(area.AreaError):
        area.value_of("{w}")


def test_standard_cell_area_from_yosys():
    assert area.standard_cell_area_um2((CASES / "datasheet_yosys_stat.txt").read_text()) == pytest.approx(357.4368)
    with pytest.raises(area.AreaError):
        area.standard_cell_area_um2("=== wctl ===\n 17 cells\n")


# step against vctrl

def tries(*points):
    return [{"vctrl_v": control, "step1_ns": step_ns + 0.001, "step2_ns": step_ns, "latency1_ns": latency + 0.1,
             "latency2_ns": latency} for control, step_ns, latency in points]


def test_control_and_latency_at_one_ns_in_both_orders():
    rows = tries((0.5, 1.1, 7.0), (0.6, 0.9, 5.0))
    for ordered in (rows, rows[::-1]):
        control, slope, latency = step.at_one_ns(ordered)
        assert control == pytest.approx(0.55)
        assert slope == pytest.approx(-2.0)
        assert latency == pytest.approx(6.0)


def test_the_two_tries_nearest_one_ns_set_the_point():
    rows = tries((0.40, 1.5, 9.0), (0.52, 1.004, 6.2), (0.53, 0.998, 6.1))
    for ordered in (rows, rows[::-1], rows[1:] + rows[:1]):
        control, slope, latency = step.at_one_ns(ordered)
        assert control == pytest.approx(0.52 + 0.01 * 4 / 6)
        assert slope == pytest.approx(-0.6)


def test_a_search_that_ended_at_its_first_try():
    assert step.at_one_ns(tries((0.5223, 0.9995, 6.13))) == (0.5223, None, 6.13)


def test_tries_with_the_same_step_fail():
    with pytest.raises(SheetError):
        step.at_one_ns(tries((0.50, 1.01, 6.0), (0.51, 1.01, 6.0)))


def test_step_file_known_answer_and_bad_files(tmp_path):
    header = "vctrl_v step1_ns step2_ns latency1_ns latency2_ns"
    (tmp_path / "dltune_tries.txt").write_text(f"{header}\n0.6 0.95 0.9 5.1 5.0\n0.5 1.15 1.1 7.1 7.0\n")
    rows = step.load(tmp_path)
    assert [row["vctrl_v"] for row in rows] == [0.5, 0.6]
    assert step.at_one_ns(rows)[0] == pytest.approx(0.55)
    with pytest.raises(SheetError):
        step.load(tmp_path / "absent")
    (tmp_path / "dltune_tries.txt").write_text(f"{header}\n0.6 0.95 0.9 5.1 5.0\n0.6 0.95 0.9 5.1 5.0\n")
    with pytest.raises(SheetError):
        step.load(tmp_path)
    (tmp_path / "dltune_tries.txt").write_text("vctrl_v step_ns latency_ns\n0.5 1.1 7.0\n")
    with pytest.raises(SheetError):
        step.load(tmp_path)


def write_delay_table(path, rows, first="# generated by tables/delay_table.py: mean step of one wave"):
    path.write_text("\n".join([first, "corner,vctrl_v,step_ns"] + rows) + "\n")


def test_delay_table_known_answer(tmp_path):
    write_delay_table(tmp_path / "delay.csv", ["tt,0.6,0.83", "tt,0.4,1.63", "ss,0.4,1.56", "ss,0.6,1.01"])
    table = step.read_delay_table(tmp_path / "delay.csv")
    assert table["tt"] == [(0.4, 1.63), (0.6, 0.83)]
    assert table["ss"] == [(0.4, 1.56), (0.6, 1.01)]


@pytest.mark.parametrize("rows, first", [
    (["tt,0.4,1.63", "tt,0.6,fast"], None),
    (["tt,0.4,1.63", "tt,0.6"], None),
    (["tt,0.4,1.63"], None),
    (["tt,0.4,1.63", "tt,0.6,0.83"], "corner,vctrl_v,step_ns"),
])
def test_bad_delay_table_fails(tmp_path, rows, first):
    path = tmp_path / "delay.csv"
    if first is None:
        write_delay_table(path, rows)
    else:
        write_delay_table(path, rows, first)
    with pytest.raises(SheetError):
        step.read_delay_table(path)
    with pytest.raises(SheetError):
        step.read_delay_table(tmp_path / "absent.csv")


def test_the_committed_delay_table_has_every_corner():
    table = step.read_delay_table(Path(__file__).parent.parent / "tables" / "delay_table.csv")
    for corner in ("tt", "ss", "ff", "ss_cold", "fs_cold"):
        controls = [control for control, _ in table[corner]]
        assert len(controls) >= 5 and controls[0] < 0.5 < controls[-1]
