import importlib.util
from pathlib import Path

import numpy as np
import pytest

_path = Path(__file__).resolve().parent.parent / "tables" / "mos_tables.py"
_spec = importlib.util.spec_from_file_location("mos_tables", _path)
mos_tables = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(mos_tables)
TableError = mos_tables.TableError


def acm_sweep(n=1.3, ut=0.0257, vt=0.4, specific=1e-6, step=0.002):
    """Gate sweep of a device that follows gm n Ut / id = 2 / (1 + sqrt(1 + 4 IC)) exactly."""
    ic_dense = np.logspace(-5, 3, 20000)
    root = np.sqrt(1 + 4 * ic_dense)
    v_dense = vt + n * ut * (root - 2 + np.log(root - 1))
    vgs = np.arange(v_dense[0], v_dense[-1], step)
    ic = np.exp(np.interp(vgs, v_dense, np.log(ic_dense)))
    return vgs, specific * ic, ic


def test_known_inversion_coefficient():
    vgs, current, ic_true = acm_sweep()
    _, _, ic = mos_tables.inversion(vgs, current)
    middle = (ic_true > 0.1) & (ic_true < 10)
    assert np.allclose(ic[middle], ic_true[middle], rtol=0.03)


def test_weak_inversion_slope():
    vgs, current, ic_true = acm_sweep(n=1.3, ut=0.0257)
    _, gm_id, _ = mos_tables.inversion(vgs, current)
    weak = ic_true < 1e-3
    assert gm_id[weak].mean() == pytest.approx(1 / (1.3 * 0.0257), rel=0.02)


def test_specific_current_does_not_scale_ic():
    vgs, current, _ = acm_sweep(specific=1e-6)
    _, _, ic_one = mos_tables.inversion(vgs, current)
    _, _, ic_two = mos_tables.inversion(vgs, 2 * current)
    assert np.allclose(ic_one, ic_two)


def test_steeper_device_has_higher_peak_in_either_order():
    vgs_a, current_a, _ = acm_sweep(n=1.2)
    vgs_b, current_b, _ = acm_sweep(n=1.5)
    peak_a = mos_tables.inversion(vgs_a, current_a)[1].max()
    peak_b = mos_tables.inversion(vgs_b, current_b)[1].max()
    assert peak_a / peak_b == pytest.approx(1.5 / 1.2, rel=0.02)


def test_falling_sweep_fails():
    vgs, current, _ = acm_sweep()
    with pytest.raises(TableError):
        mos_tables.inversion(vgs[::-1], current[::-1])


def test_garbled_current_fails():
    vgs, current, _ = acm_sweep()
    current[10] = np.nan
    with pytest.raises(TableError):
        mos_tables.inversion(vgs, current)


def test_sweep_that_stays_weak_fails():
    vgs = np.linspace(0, 0.2, 50)
    with pytest.raises(TableError):
        mos_tables.inversion(vgs, 1e-9 * np.exp(vgs / 0.035))


def test_sweep_file_with_missing_column_fails(tmp_path):
    path = tmp_path / "sweep.txt"
    rows = ["v-sweep i(vdm0) i(vdm1)"] + [f"{0.01 * k} 1e-6 2e-6" for k in range(30)]
    path.write_text("\n".join(rows) + "\n")
    with pytest.raises(TableError):
        mos_tables.read_sweep(path, 4)


def test_sweep_file_reads_back(tmp_path):
    path = tmp_path / "sweep.txt"
    rows = ["v-sweep a b"] + [f"{0.01 * k} {k}e-6 {2 * k}e-6" for k in range(30)]
    path.write_text("\n".join(rows) + "\n")
    data = mos_tables.read_sweep(path, 2)
    assert data.shape == (30, 3)
    assert data[29, 2] == pytest.approx(58e-6)


def test_missing_operating_point_fails():
    values = mos_tables.parse_op("op r0_0 id -1.5e-05\nop l0 id 2e-11\n")
    assert mos_tables.lookup(values, "r0_0", "id") == pytest.approx(-1.5e-5)
    with pytest.raises(TableError):
        mos_tables.lookup(values, "l0", "ig")


def test_pmos_switch_is_mirrored_about_the_supply():
    assert mos_tables.on_bias("nmos", 1.08, 0.36) == (1.08, 0.36, 0.0)
    gate, source, bulk = mos_tables.on_bias("pmos", 1.08, 0.36)
    assert (gate, bulk) == (0.0, 1.08)
    assert source == pytest.approx(0.72)


def test_startup_file_without_osdi_fails(tmp_path):
    models = tmp_path / "ihp-sg13g2" / "libs.tech" / "ngspice"
    models.mkdir(parents=True)
    (models / ".spiceinit").write_text("set ngbehavior=hsa\n")
    with pytest.raises(TableError):
        mos_tables.write_spiceinit(models, tmp_path)


def test_limits_without_corners_fail(tmp_path):
    path = tmp_path / "nokit.limits.toml"
    path.write_text('kind = "models"\nkit = "nokit"\n')
    with pytest.raises(TableError):
        mos_tables.read_corners(path)
