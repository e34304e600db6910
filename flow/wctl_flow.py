#!/usr/bin/env python3
"""Place and route wctl with the stock OpenROAD flow, then print its violations and slack."""

import os
import re
import shutil
import subprocess
import sys
import xml.etree.ElementTree as ElementTree

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CONFIG = os.path.join(ROOT, "flow", "config.mk")
SDC = os.path.join(ROOT, "flow", "wctl.sdc")
NETLIST = os.path.join(ROOT, "build", "rtl", "wctl_mapped.v")
WORK = os.path.join(ROOT, "build", "wctl_flow")
PLATFORM = "ihp-sg13g2"

CORNER_LIBS = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}

STA_SCRIPT = """\
read_db {odb}
read_liberty {liberty}
read_sdc {sdc}
read_spef {spef}
set_propagated_clock [all_clocks]
report_units
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
report_checks -path_delay max -group_path_count 5 -format end
report_checks -path_delay min -group_path_count 5 -format end
report_checks -path_delay max
report_checks -path_delay min
"""


class ReportError(Exception):
    pass


def last_count(text, pattern, what):
    found = re.findall(pattern, text, flags=re.M)
    if not found:
        raise ReportError(f"no {what} in the report")
    return int(found[-1])


def route_violations(text):
    return last_count(text, r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.\s*$", "detailed-routing count")


def antenna_violations(text):
    return last_count(text, r"^\[INFO ANT-0002\] Found (\d+) net violations\.\s*$", "antenna check")


def drc_errors(text):
    try:
        database = ElementTree.fromstring(text)
    except ElementTree.ParseError as error:
        raise ReportError(f"DRC database does not parse: {error}") from error
    if database.tag != "report-database" or database.find("items") is None:
        raise ReportError("DRC database has no item list")
    count = 0
    for item in database.find("items").findall("item"):
        multiplicity = item.findtext("multiplicity", "1")
        if not multiplicity.strip().isdigit():
            raise ReportError(f"DRC item with multiplicity {multiplicity!r}")
        count += int(multiplicity)
    return count


def corner_slack(text):
    units = re.findall(r"^\s*time\s+(\S+)\s*$", text, flags=re.M)
    if units != ["1ns"]:
        raise ReportError(f"time unit {units} in the timing report, 1ns expected")
    slack = {}
    for kind in ("max", "min"):
        found = re.findall(rf"^worst slack {kind} (\S+)\s*$", text, flags=re.M)
        if len(found) != 1:
            raise ReportError(f"{len(found)} lines of worst {kind} slack in the timing report")
        try:
            slack[kind] = float(found[0])
        except ValueError as error:
            raise ReportError(f"worst {kind} slack {found[0]!r} is not a number") from error
        if slack[kind] != slack[kind] or abs(slack[kind]) > 1e6:
            raise ReportError(f"worst {kind} slack {found[0]!r} is out of range")
    return slack


def worst_slack(reports):
    if set(reports) != set(CORNER_LIBS):
        raise ReportError(f"timing reports for {sorted(reports)}, expected {sorted(CORNER_LIBS)}")
    slacks = {corner: corner_slack(text) for corner, text in reports.items()}
    return {kind: min(slack[kind] for slack in slacks.values()) for kind in ("max", "min")}, slacks


def run(command, log, env=None, cwd=None):
    with open(log, "w") as handle:
        status = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT, env=env, cwd=cwd).returncode
    if status != 0:
        with open(log) as handle:
            tail = handle.read().splitlines()[-20:]
        print("\n".join(tail))
        raise ReportError(f"{os.path.basename(command[0])} failed, see {os.path.relpath(log, ROOT)}")


def read(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise ReportError(f"cannot read {os.path.relpath(path, ROOT)}: {error.strerror}") from error


def flow():
    for name in ("FLOW_HOME", "PDK_ROOT"):
        if not os.environ.get(name):
            raise ReportError(f"{name} is not set")
    for tool in ("make", "openroad", "yosys", "klayout"):
        if shutil.which(tool) is None:
            raise ReportError(f"{tool} is not on the path")
    if not os.path.exists(NETLIST):
        raise ReportError(f"{os.path.relpath(NETLIST, ROOT)} is missing (make rtl)")

    flow_home = os.environ["FLOW_HOME"]
    platform_dir = os.path.join(flow_home, "platforms", PLATFORM)
    shutil.rmtree(WORK, ignore_errors=True)
    os.makedirs(WORK)

    # stock flow
    env = {key: value for key, value in os.environ.items() if key not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}
    run(["make", "-C", flow_home, f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={WORK}", "finish"],
        os.path.join(WORK, "flow.log"), env=env)
    results = os.path.join(WORK, "results", PLATFORM, "wctl", "base")
    logs = os.path.join(WORK, "logs", PLATFORM, "wctl", "base")
    route_log = read(os.path.join(logs, "5_2_route.log"))

    # The kit's deck is run with its density rules off: global density and the 800 um
    # windows are judged on the chip once the block is placed in it and filled.
    drc_report = os.path.join(WORK, "drc.lyrdb")
    run(["klayout", "-b", "-rd", f"in_gds={os.path.join(results, '6_final.gds')}",
         "-rd", f"report_file={drc_report}", "-rd", "densityRules=false", "-rd", "threads=1",
         "-r", os.path.join(platform_dir, "drc", "sg13g2_minimal.lydrc")],
        os.path.join(WORK, "drc.log"))

    # one corner loaded at a time
    reports = {}
    for corner, liberty in CORNER_LIBS.items():
        script = os.path.join(WORK, f"sta_{corner}.tcl")
        with open(script, "w") as handle:
            handle.write(STA_SCRIPT.format(
                odb=os.path.join(results, "6_final.odb"),
                liberty=os.path.join(platform_dir, "lib", liberty),
                sdc=SDC,
                spef=os.path.join(results, "6_final.spef")))
        log = os.path.join(WORK, f"sta_{corner}.log")
        run(["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit", script], log)
        reports[corner] = read(log)

    return route_log, read(drc_report), reports


def main():
    try:
        route_log, drc_report, reports = flow()
        route = route_violations(route_log)
        antenna = antenna_violations(route_log)
        drc = drc_errors(drc_report)
        worst, slacks = worst_slack(reports)
    except ReportError as error:
        print(f"error: {error}")
        return 1

    print(f"route_violations = {route}")
    print(f"antenna_violations = {antenna}")
    print(f"drc_errors = {drc}")
    print(f"violations = {route + antenna + drc}")
    for corner, slack in slacks.items():
        print(f"{corner}_setup_slack_ns = {slack['max']:.4f}")
        print(f"{corner}_hold_slack_ns = {slack['min']:.4f}")
    # The launch latch opens on the falling edge that launches resolved, so it always
    # borrows a little, and OpenSTA gives a borrowing latch a setup slack of exactly 0.
    print(f"setup_slack_ns = {worst['max']:.4f}")
    print(f"hold_slack_ns = {worst['min']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
