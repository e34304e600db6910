#!/usr/bin/env python3
"""Stage delay of the delay line against vctrl at every corner of the limits file."""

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
PLOT = ROOT / "tables" / "delay_table.png"
LOGS = ROOT / "build" / "tables"
SCRIPT = "tables/delay_table.py"

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
MODELS = KIT / "libs.tech" / "ngspice" / "models"
OSDI = KIT / "libs.tech" / "ngspice" / "osdi"
CELLS = KIT / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"

TARGET_NS = 1.0
SWEEP = [0.4, 0.45, 0.5, 0.55, 0.6, 0.65, 0.7, 0.8, 1.0]

# gate loads of the array (sampling switch and group switch, with their wiring)
STROBE_LOAD = "14f"
GROUP_LOAD = "150f"


def corners():
    with open(LIMITS, "rb") as handle:
        limits = tomllib.load(handle)
    return {corner["name"]: corner for corner in limits["corner"]}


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
    return f"""delay table at {corner['name']}
.lib {MODELS}/cornerMOSlv.lib mos_{corner['process']}
.lib {MODELS}/cornerRES.lib res_{res}
.lib {MODELS}/cornerCAP.lib cap_{cap}
.include {CELLS}
.include {CIRCUIT}
.temp {corner['temp']}
.param vdd={vdd}
.csparam half={vdd / 2}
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
    found = re.findall(r"^point (\S+) (\S+)\s*$", run.stdout, re.MULTILINE)
    if run.returncode != 0 or len(found) != len(points(corner["vdd"])):
        raise RuntimeError(f"{name}: ngspice did not finish the sweep, see {log}")
    rows = []
    for vctrl, step in found:
        if step == "failed":
            raise RuntimeError(f"{name}: no wave at vctrl {vctrl} V, see {log}")
        if step != "slow":
            rows.append((name, float(vctrl), float(step)))
    return rows


def crossing(rows):
    """vctrl for the target step and d(1/step)/d(vctrl) there, interpolated in 1/step."""
    for (v1, s1), (v2, s2) in zip(rows, rows[1:]):
        if s1 >= TARGET_NS >= s2:
            f1, f2 = 1 / s1, 1 / s2
            gain = (f2 - f1) / (v2 - v1)
            return v1 + (1 / TARGET_NS - f1) / gain, gain
    return None, None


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
    parser.add_argument("--jobs", type=int, default=1, help="corners simulated at once, one thread each")
    arguments = parser.parse_args()

    table = corners()
    names = list(table)
    with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
        results = list(pool.map(lambda name: simulate(name, table[name]), names))
    rows = [row for result in results for row in result]

    with open(TABLE, "w", newline="") as handle:
        handle.write(f"# generated by {SCRIPT}: mean step (s31 against s0 falling) of one wave, array gates as capacitors\n")
        writer = csv.writer(handle)
        writer.writerow(["corner", "vctrl_v", "step_ns"])
        for name, vctrl, step in rows:
            writer.writerow([name, f"{vctrl:.3f}", f"{step:.5f}"])

    for name in names:
        mine = [(v, s) for corner, v, s in rows if corner == name]
        vctrl, gain = crossing(mine)
        fastest = min(s for _, s in mine)
        if vctrl is None:
            print(f"{name}: fastest {fastest:.3f} ns, {TARGET_NS} ns not inside the sweep")
        else:
            print(f"{name}: fastest {fastest:.3f} ns, {TARGET_NS} ns at {vctrl:.4f} V, d(1/step)/dvctrl {gain:.3f} per ns per V")

    return 0 if plot(rows, names) else 1


if __name__ == "__main__":
    sys.exit(main())
