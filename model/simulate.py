import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"


class SimulationError(Exception):
    pass


def render(template, folder, values, name=None):
    text = (BENCHES / template).read_text()
    for key, value in values.items():
        text = text.replace(f"@{key}@", str(value))
    left = sorted(set(re.findall(r"@([a-z_]+)@", text)))
    if left:
        raise SimulationError(f"{template}: no value for {', '.join(left)}")
    deck = Path(folder) / (name or template)
    deck.write_text(text)
    return deck


# The child's own rusage gives one run's CPU time even while another runs beside it.
TIMED = ("import resource, subprocess, sys\n"
         "with open(sys.argv[1], 'w') as log:\n"
         "    code = subprocess.run(sys.argv[2:], stdout=log, stderr=subprocess.STDOUT).returncode\n"
         "usage = resource.getrusage(resource.RUSAGE_CHILDREN)\n"
         "with open(sys.argv[1], 'a') as log:\n"
         "    print(f'cpu_seconds = {usage.ru_utime + usage.ru_stime:.1f}', file=log)\n"
         "sys.exit(code)\n")


def start(deck):
    deck = Path(deck)
    log = deck.with_suffix(".log")
    process = subprocess.Popen([sys.executable, "-c", TIMED, str(log), "ngspice", "-b", str(deck)],
                               cwd=deck.parent)
    return process, log


def finish(process, log):
    code = process.wait()
    text = log.read_text(errors="replace") if log.is_file() else ""
    if code != 0:
        raise SimulationError(f"{log.name}: ngspice exited with {code}")
    for line in text.splitlines():
        lowered = line.lower()
        if lowered.startswith("error") or "simulation(s) aborted" in lowered or "timestep too small" in lowered:
            raise SimulationError(f"{log.name}: {line.strip()}")
    return text


def run(deck):
    return finish(*start(deck))


def figure(text, name):
    found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)", text, re.MULTILINE)
    if not found:
        raise SimulationError(f"no {name} in the log")
    try:
        return float(found[-1])
    except ValueError:
        raise SimulationError(f"{name} = {found[-1]} is not a number") from None


def cpu_seconds(text):
    return figure(text, "cpu_seconds")


def hold_node(netlist, cell):
    text = Path(netlist).read_text()
    if f"xcell{cell}_hold" in text:
        return f"xarray.xcell{cell}_hold"
    return f"xarray.xcell{cell}.hold"


def environment():
    names = ["DIR", "HEADER", "NETLIST", "CORNER", "VDD", "TEMP"]
    values = {}
    for name in names:
        value = os.environ.get(f"SIGNOFF_{name}")
        if not value:
            raise SimulationError(f"SIGNOFF_{name} is unset; the bench runs under signoff")
        values[name.lower()] = value
    return values
