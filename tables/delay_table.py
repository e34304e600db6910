#!/usr/bin/env python3
"""Stage delay of the delay line against vctrl at every corner of the limits file and a few more conditions."""

import argparse
import csv
import os
import re
import subprocess
import sys
import tempfile
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "gavel_strobe.limits.toml"
CIRCUIT = ROOT / "circuits" / "delay_line.spice"
TABLE = ROOT / "tables" / "delay_table.csv"
START = ROOT / "tables" / "delay_start.sp"
PLOT = ROOT / "tables" / "delay_table.png"
LOGS = ROOT / "build" / "tables"
SCRIPT = "tables/delay_table.py"

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
MODELS = KIT / "libs.tech" / "ngspice" / "models"
OSDI = KIT / "libs.tech" / "ngspice" / "osdi"
CELLS = KIT / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"

TARGET_NS = 1.0
SWEEP = [0.4, 0.45, 0.5, 0.55, 0.6, 0.65, 0.7, 0.8, 1.0]

# Conditions beyond the corner list, so that the search finds a start point in the droop row's
# runs at 125 C and in the crossing runs of the delay line.
EXTRA = {
    "ff_hot_low": {"process": "ff", "vdd": 1.08, "temp": 125, "res": "bcs", "cap": "bcs"},
    "ss_bcs": {"process": "ss", "vdd": 1.08, "temp": 125, "res": "bcs", "cap": "bcs"},
    "ff_wcs": {"process": "ff", "vdd": 1.32, "temp": -40, "res": "wcs", "cap": "wcs"},
    "tt_hot": {"process": "tt", "vdd": 1.20, "temp": 125},
    "ff_hot": {"process": "ff", "vdd": 1.32, "temp": 125, "res": "bcs", "cap": "bcs"},
    "fs_hot": {"process": "fs", "vdd": 1.08, "temp": 125},
}

# kit parameters that tell the model sections apart
KEYS = {"nmos": "sg13g2_lv_nmos_ctl", "pmos": "sg13g2_lv_pmos_ctl", "rppd": "rsh_rppd"}

# gate loads of the array (sampling switch and group switch, with their wiring)
STROBE_LOAD = "14f"
GROUP_LOAD = "150f"


def conditions():
    with open(LIMITS, "rb") as handle:
        limits = tomllib.load(handle)
    table = {corner["name"]: corner for corner in limits["corner"]}
    for name, condition in EXTRA.items():
        table[name] = dict(condition, name=name)
    return table


def points(vdd):
    return [v for v in SWEEP if v < vdd - 1e-6] + [vdd]


def deck(corner):
    vdd = corner["vdd"]
    res = corner.get("res", "typ")
    cap = corner.get("cap", "typ")
    strobes = " ".join(f"s{i}" for i in range(32))
    loads = "\n".join(f"cs{i} s{i} 0 {STROBE_LOAD}" for i in range(32))
    loads += "\n" + "\n".join(f"cg{g} g{g} 0 {GROUP_LOAD}" for g in range(4))
    sweep = " ".join(f"{v:g}" for v in points(vdd))
    keys = "\n".join(f".csparam key_{name} = {{{parameter}}}" for name, parameter in KEYS.items())
    printed = " ".join(f"$&key_{name}" for name in KEYS)
    return f"""delay table at {corner['name']}
.lib {MODELS}/cornerMOSlv.lib mos_{corner['process']}
.lib {MODELS}/cornerRES.lib res_{res}
.lib {MODELS}/cornerCAP.lib cap_{cap}
.include {CELLS}
.include {CIRCUIT}
.temp {corner['temp']}
.param vdd={vdd}
.csparam half={vdd / 2}
{keys}
.option method=gear reltol=1e-4

vdd vdd 0 {vdd}
vcontrol vctrl_source 0 0
rcontrol vctrl_source vctrl 1k
vstart start_source 0 pulse(0 {vdd} 1n 0.2n 0.2n 16n 1)
rstart start_source start_in 50
xstartbuf start start_in vdd 0 sg13g2_buf_2
xline vdd 0 start vctrl {strobes} g0 g1 g2 g3 last delay_line
{loads}

.control
set num_threads=1
save s0 s31 last
echo "key {printed}"
foreach v {sweep}
  alter vcontrol dc = $v
  delete all
  stop when v(last) > $&half
  tran 50p 150n
  let tfirst = -1
  let tlast = -1
  meas tran tfirst when v(s0)=$&half fall=1
  meas tran tlast when v(s31)=$&half fall=1
  if tfirst gt 0 and tlast gt tfirst
    let step = (tlast - tfirst) / 31 * 1e9
    echo "point $v $&step"
  else
    if tfirst gt 0
      echo "point $v slow"
    else
      echo "point $v failed"
    end
  end
end
.endc
.end
"""


def simulate(name, corner):
    with tempfile.TemporaryDirectory(prefix="delay_table_") as folder:
        folder = Path(folder)
        init = "\n".join(f"osdi '{OSDI / model}'" for model in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi"))
        (folder / ".spiceinit").write_text("set num_threads=1\n" + init + "\n")
        (folder / "table.sp").write_text(deck(corner))
        run = subprocess.run(["ngspice", "-b", "table.sp"], cwd=folder, capture_output=True, text=True)
    LOGS.mkdir(parents=True, exist_ok=True)
    log = LOGS / f"delay_table_{name}.log"
    log.write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise RuntimeError(f"{name}: ngspice failed, see {log}")
    return parse(run.stdout, name, len(points(corner["vdd"])))


def parse(text, name, count):
    """Rows and kit parameters from the log of one condition's sweep."""
    found = re.findall(r"^point (\S+) (\S+)\s*$", text, re.MULTILINE)
    keys = re.findall(r"^key" + r" (\S+)" * len(KEYS) + r"\s*$", text, re.MULTILINE)
    if len(found) != count or len(keys) != 1:
        raise RuntimeError(f"{name}: {len(found)} of {count} sweep points and {len(keys)} key lines in the log")
    rows = []
    for vctrl, step in found:
        if step == "failed":
            raise RuntimeError(f"{name}: no wave at vctrl {vctrl} V")
        if step != "slow":
            rows.append((name, float(vctrl), float(step)))
    return rows, dict(zip(KEYS, (float(value) for value in keys[0])))


def crossing(rows):
    """vctrl for the target step and d(1/step)/d(vctrl) there, on a parabola in 1/step."""
    for index, ((v1, s1), (v2, s2)) in enumerate(zip(rows, rows[1:])):
        if not s1 >= TARGET_NS >= s2:
            continue
        # third point on the side nearer the target, so the parabola follows the bend of the curve
        if index + 2 < len(rows) and (index == 0 or s1 - TARGET_NS > TARGET_NS - s2):
            chosen = rows[index:index + 3]
        elif index > 0:
            chosen = rows[index - 1:index + 2]
        else:
            chosen = rows[index:index + 2]
        voltages = [v for v, _ in chosen]
        frequencies = [1 / step for _, step in chosen]
        low, high = v1, v2
        for _ in range(60):
            middle = 0.5 * (low + high)
            if interpolate(voltages, frequencies, middle) < 1 / TARGET_NS:
                low = middle
            else:
                high = middle
        vctrl = 0.5 * (low + high)
        return vctrl, slope(voltages, frequencies, vctrl)
    return None, None


def interpolate(voltages, frequencies, v):
    total = 0.0
    for i, (vi, fi) in enumerate(zip(voltages, frequencies)):
        term = fi
        for j, vj in enumerate(voltages):
            if j != i:
                term *= (v - vj) / (vi - vj)
        total += term
    return total


def slope(voltages, frequencies, v):
    delta = 1e-6
    return (interpolate(voltages, frequencies, v + delta) - interpolate(voltages, frequencies, v - delta)) / (2 * delta)


def write_start(table, keys, found):
    lines = [
        f"* generated by {SCRIPT}: the vctrl of a {TARGET_NS} ns step and d(1/step)/d(vctrl) there in per ns per V,",
        "* for each condition of the delay table, told apart by supply, temperature and the kit parameters",
        "* " + ", ".join(KEYS.values()),
        f".csparam delay_conditions = {len(found)}",
    ]
    for number, (name, (vctrl, gain)) in enumerate(found.items(), start=1):
        corner = table[name]
        lines.append(f"* {number} {name}")
        values = {"vdd": corner["vdd"], "temp": corner["temp"], **keys[name], "vctrl": round(vctrl, 4), "gain": round(gain, 4)}
        lines.extend(f".csparam delay_{field}_{number} = {value:g}" for field, value in values.items())
    START.write_text("\n".join(lines) + "\n")


def plot(rows, names):
    try:
        import matplotlib
    except ImportError:
        print(f"matplotlib is not installed, so {PLOT.name} was not written", file=sys.stderr)
        return False
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(figsize=(6, 4), dpi=100)
    for name in names:
        mine = [(v, s) for corner, v, s in rows if corner == name]
        axes.plot([v for v, _ in mine], [s for _, s in mine], marker="o", markersize=3, label=name)
    axes.axhline(TARGET_NS, color="gray", linewidth=0.8)
    axes.set_yscale("log")
    axes.set_xlabel("vctrl (V)")
    axes.set_ylabel("stage delay (ns)")
    axes.set_title(f"delay_line stage delay, made by {SCRIPT}", fontsize=9)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(PLOT, metadata={"Software": SCRIPT})
    return True


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--jobs", type=int, default=1, help="conditions simulated at once, one thread each")
    parser.add_argument("--only", nargs="+", metavar="CONDITION",
                        help="simulate these conditions and read the others from their logs in build/tables")
    arguments = parser.parse_args()

    table = conditions()
    names = list(table)
    chosen = set(arguments.only or names)
    unknown = chosen - set(names)
    if unknown:
        parser.error(f"unknown condition {', '.join(sorted(unknown))}")

    def sweep(name):
        if name in chosen:
            return simulate(name, table[name])
        log = LOGS / f"delay_table_{name}.log"
        return parse(log.read_text(), name, len(points(table[name]["vdd"])))

    with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
        results = list(pool.map(sweep, names))
    rows = [row for result, _ in results for row in result]
    keys = {name: key for name, (_, key) in zip(names, results)}

    with open(TABLE, "w", newline="") as handle:
        handle.write(f"# generated by {SCRIPT}: mean step (s31 against s0 falling) of one wave, array gates as capacitors\n")
        writer = csv.writer(handle)
        writer.writerow(["corner", "vctrl_v", "step_ns"])
        for name, vctrl, step in rows:
            writer.writerow([name, f"{vctrl:.3f}", f"{step:.5f}"])

    found = {}
    for name in names:
        mine = [(v, s) for corner, v, s in rows if corner == name]
        vctrl, gain = crossing(mine)
        fastest = min(s for _, s in mine)
        if vctrl is None:
            print(f"{name}: fastest {fastest:.3f} ns, {TARGET_NS} ns not inside the sweep")
        else:
            found[name] = (vctrl, gain)
            print(f"{name}: fastest {fastest:.3f} ns, {TARGET_NS} ns at {vctrl:.4f} V, d(1/step)/dvctrl {gain:.3f} per ns per V")

    # A condition without a start point would leave the search without one, so nothing is written.
    if len(found) != len(names):
        print(f"{START.name} not written", file=sys.stderr)
        return 1
    write_start(table, keys, found)
    return 0 if plot(rows, names) else 1


if __name__ == "__main__":
    sys.exit(main())
