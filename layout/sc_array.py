import os
import subprocess
import sys
from pathlib import Path

import gdstk

ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
VIA1 = (19, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
NWELL = (31, 0)
VIA3 = (49, 0)
METAL4 = (50, 0)
VIA4 = (66, 0)
METAL5 = (67, 0)
TOPVIA1 = (125, 0)
TOPMETAL1 = (126, 0)
LABEL = 25

PITCH = 17.0
HEIGHT = 14.6
CELLS = 32
GROUP = 8

# horizontal tracks in the cell row (y0, y1)
# The segment lies between two vss lines. A park bus beside it coupled the group switch's
# turn-off edge into the floating segment and pulled it below vss.
VSS_RAIL = (0.0, 1.2)
SEG_TRACK = (1.6, 2.0)
SHIELD = (2.4, 2.8)
COL_TRACK = (3.2, 3.8)
PARK_TRACK = (4.2, 4.6)
TRUNK_TRACK = (-10.0, -9.5)

# sampling switch, follower, select and park origins in the cell
SAMPLE_AT = (2.8, 5.4)
FOLLOW_AT = (6.0, 5.4)
FOLLOW_FINGERS = 8
NTAP_AT = (11.0, 6.0)
SELECT_AT = (12.65, 5.4)
PARK_AT = (14.05, 5.4)
CAP_AT = (2.5, 0.9)
HOLD_AT = (3.59, 13.61)
HOLD_BUS = 10.8
PLATE = (0.3, 13.0)

# group switch origin, from the left edge of the fifth cell of its segment
GROUP_OFFSET = (6.0, -8.3)

KLAYOUT_PATH = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout")

# Runs under KLayout's Python, one PCell a call, since the kit's PCell library needs it.
PCELL_SCRIPT = """
import os, sys
root = os.environ["KLAYOUT_PATH"]
sys.path.append(os.path.join(root, "python"))
sys.path.append(os.path.join(root, "python", "pycell4klayout-api", "source", "python"))
import klayout.db as db
import sg13g2_pycell_lib
library = db.Library.library_by_name("SG13_dev")
name, path = sys.argv[1], sys.argv[2]
parameters = dict(item.split("=", 1) for item in sys.argv[3:])
layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell(os.path.splitext(os.path.basename(path))[0])
variant = layout.add_pcell_variant(library, library.layout().pcell_id(name), parameters)
top.insert(db.CellInstArray(variant, db.Trans()))
top.flatten(True)
layout.write(path)
"""


def pcell(name, key, folder, **parameters):
    """One kit PCell as a gdstk cell, with its texts removed so that they name no net."""
    path = folder / f"sc_{key}.gds"
    environment = dict(os.environ, KLAYOUT_PATH=KLAYOUT_PATH)
    python = os.environ.get("PYTHON_EXE", "python3")
    arguments = [f"{k}={v}" for k, v in parameters.items()]
    subprocess.run([python, "-c", PCELL_SCRIPT, name, str(path), *arguments], check=True, env=environment)
    cell = gdstk.read_gds(str(path)).top_level()[0]
    cell.remove(*cell.labels)
    return cell


def box(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))


def label(cell, metal, text, x, y):
    cell.add(gdstk.Label(text, (x, y), layer=metal[0], texttype=LABEL))


def cut(cell, layer, x, y, size):
    box(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def via1(cell, x, y):
    cut(cell, VIA1, x, y, 0.19)
    box(cell, METAL1, x - 0.145, y - 0.145, x + 0.145, y + 0.145)
    box(cell, METAL2, x - 0.145, y - 0.145, x + 0.145, y + 0.145)


def via2(cell, x, y):
    cut(cell, VIA2, x, y, 0.19)
    box(cell, METAL2, x - 0.2, y - 0.2, x + 0.2, y + 0.2)
    box(cell, METAL3, x - 0.2, y - 0.2, x + 0.2, y + 0.2)


def stack(cell, x, y, low, high):
    """Stacked vias between metal index low and high (1 is Metal1, 5 is Metal5), with 0.52 um islands."""
    metals = [METAL1, METAL2, METAL3, METAL4, METAL5]
    vias = [VIA1, VIA2, VIA3, VIA4]
    for level in range(low, high):
        cut(cell, vias[level - 1], x, y, 0.19)
    for level in range(low, high + 1):
        cut(cell, metals[level - 1], x, y, 0.52)


def poly_contact(cell, x0, y0, x1, y1, contacts):
    """A poly bar with contacts at the given x, and Metal1 over them."""
    box(cell, GATPOLY, x0, y0, x1, y1)
    middle = (y0 + y1) / 2
    for x in contacts:
        cut(cell, CONT, x, middle, 0.16)
    box(cell, METAL1, min(contacts) - 0.17, middle - 0.13, max(contacts) + 0.17, middle + 0.13)


def draw_cell(devices):
    cell = gdstk.Cell("sc_cell")

    def place(device, origin):
        cell.add(gdstk.Reference(devices[device], origin))

    # sampling switch, hold on the middle diffusion
    sx, sy = SAMPLE_AT
    place("sample", SAMPLE_AT)
    poly_contact(cell, sx + 0.34, sy - 0.48, sx + 1.24, sy - 0.18, [sx + 0.79])
    via1(cell, sx + 0.79, sy - 0.33)
    box(cell, METAL2, 0.35, sy - 0.5, sx + 0.94, sy - 0.16)
    via2(cell, 0.55, sy - 0.33)
    box(cell, METAL3, 0.4, sy - 0.5, 0.7, HEIGHT)
    for x in (sx + 0.15, sx + 1.43):
        box(cell, METAL1, x - 0.08, SEG_TRACK[0] - 0.05, x + 0.08, sy)
        via1(cell, x, sum(SEG_TRACK) / 2)
    box(cell, METAL1, sx + 0.71, sy + 1.75, sx + 0.87, HOLD_AT[1] + 0.15)

    # follower in its own n-well on col
    fx, fy = FOLLOW_AT
    place("follow", FOLLOW_AT)
    place("ntap", NTAP_AT)
    box(cell, NWELL, fx - 0.31, fy - 0.31, NTAP_AT[0] + 1.24, fy + 4.31)
    sources = [fx + 0.15 + 1.02 * k for k in range(FOLLOW_FINGERS // 2 + 1)]
    drains = [x + 0.51 for x in sources[:-1]]
    poly_contact(cell, fx + 0.34, fy + 4.18, fx + 0.51 * FOLLOW_FINGERS - 0.04, fy + 4.48, sources[1:-1:2])
    box(cell, METAL1, fx + 1.09, fy + 4.2, fx + 1.25, HOLD_BUS + 0.15)
    for x in sources:
        box(cell, METAL1, x - 0.08, COL_TRACK[0] + 0.15, x + 0.08, fy)
        via1(cell, x, sum(COL_TRACK) / 2)
    box(cell, METAL1, NTAP_AT[0] + 0.35, COL_TRACK[0] + 0.15, NTAP_AT[0] + 0.65, NTAP_AT[1] + 0.1)
    via1(cell, NTAP_AT[0] + 0.5, sum(COL_TRACK) / 2)
    for x in drains:
        via1(cell, x, fy + 0.545)
    box(cell, METAL2, fx + 0.45, fy + 0.35, SELECT_AT[0] + 0.85, fy + 0.74)

    # select and park, drains joined below them
    ex, ey = SELECT_AT
    place("select", SELECT_AT)
    box(cell, METAL1, ex + 0.07, VSS_RAIL[1] - 0.1, ex + 0.23, ey)
    via1(cell, ex + 0.66, ey + 0.545)
    poly_contact(cell, ex + 0.255, ey + 2.18, ex + 0.555, ey + 2.48, [ex + 0.405])
    via1(cell, ex + 0.405, ey + 2.33)
    box(cell, METAL2, ex + 0.2, ey + 2.16, 16.65, ey + 2.5)
    via2(cell, 16.45, ey + 2.33)
    box(cell, METAL3, 16.3, ey + 2.13, 16.6, HEIGHT)

    px, py = PARK_AT
    place("park", PARK_AT)
    box(cell, METAL1, px + 0.58, VSS_RAIL[1] - 0.1, px + 0.74, py)
    box(cell, METAL1, ex + 0.58, ey - 0.4, px + 0.23, ey - 0.15)
    box(cell, METAL1, ex + 0.58, ey - 0.4, ex + 0.74, ey)
    box(cell, METAL1, px + 0.07, ey - 0.4, px + 0.23, py)
    for x in (ex + 0.15, px + 0.66):
        via1(cell, x, sum(SHIELD) / 2)
    poly_contact(cell, px + 0.255, py + 0.68, px + 0.555, py + 0.98, [px + 0.405])
    via1(cell, px + 0.405, py + 0.83)
    via2(cell, px + 0.405, py + 0.83)
    box(cell, METAL3, px + 0.255, sum(PARK_TRACK) / 2 - 0.2, px + 0.555, py + 1.03)
    via2(cell, px + 0.405, sum(PARK_TRACK) / 2)

    # substrate ties on the vss rail
    for x in (7.0, 13.4):
        place("ptap", (x, 0.1))
    for x in (2.0, 6.0, 9.5, 12.0, 16.0):
        via1(cell, x, sum(VSS_RAIL) / 2)

    # hold capacitor, top plate on hold, plate on vss
    place("cap", CAP_AT)
    hx, hy = HOLD_AT
    box(cell, METAL1, sx + 0.71, HOLD_BUS - 0.15, fx + 1.32, HOLD_BUS + 0.15)
    stack(cell, hx, hy, 1, 4)
    cut(cell, VIA4, hx, hy, 0.19)
    cut(cell, METAL5, hx, hy, 0.62)
    cut(cell, TOPVIA1, hx, hy, 0.42)
    box(cell, TOPMETAL1, hx - 0.82, CAP_AT[1] + 11.3, hx + 0.82, hy + 0.63)
    for x in (4.8, 15.0):
        stack(cell, x, 0.65, 2, 5)
    return cell


def draw_group_switch(devices, name):
    cell = gdstk.Cell(name)
    cell.add(gdstk.Reference(devices["group"], (0, 0)))
    columns = [0.15 + 0.64 * k for k in range(9)]

    # gates joined below the channel
    poly_contact(cell, 0.29, -0.48, 5.13, -0.18, [0.47 + 0.64 * k for k in range(8)])
    via1(cell, 2.6, -0.33)
    via2(cell, 2.6, -0.33)

    # segment side on the outer and even diffusions, trunk on the others
    for x in columns[0::2]:
        via1(cell, x, 6.3)
    box(cell, METAL2, 0.0, 6.1, 5.42, 6.5)
    for x in columns[1::2]:
        via1(cell, x, 3.3)
    box(cell, METAL2, 0.5, 3.1, 5.0, 3.5)
    via2(cell, 1.0, 3.3)
    via2(cell, 4.2, 6.3)
    return cell


def draw_array(folder):
    devices = {
        "sample": pcell("nmos", "sample", folder, w="3.5u", l="0.26u", ng="2"),
        "follow": pcell("pmos", "follow", folder, w="32u", l="0.13u", ng=str(FOLLOW_FINGERS)),
        "select": pcell("nmos", "select", folder, w="2u", l="0.13u", ng="1"),
        "park": pcell("nmos", "park", folder, w="0.5u", l="0.13u", ng="1"),
        "group": pcell("nmos", "group", folder, w="52u", l="0.26u", ng="8"),
        "cap": pcell("cmim", "cap", folder, w="11.5u", l="11.5u"),
        "ntap": pcell("ntap1", "ntap", folder, w="1u", l="1u"),
        "ptap": pcell("ptap1", "ptap", folder, w="1u", l="1u"),
    }
    sc_cell = draw_cell(devices)
    top = gdstk.Cell("sc_array")
    slots = CELLS + 2
    width = slots * PITCH
    gap = 0.2

    # one row: dummy, cells 0 to 31, dummy
    for slot in range(slots):
        top.add(gdstk.Reference(sc_cell, (slot * PITCH, 0)))

    # vss plate under every capacitor, vss walls between top plates
    # Without the walls neighbouring top plates coupled 0.36 fF, so a cell moved by 0.17%
    # of the change of the cell written after it.
    box(top, METAL5, -1.2, PLATE[0], width + 1.2, PLATE[1])
    for boundary in range(slots + 1):
        x = boundary * PITCH - 0.25
        box(top, TOPMETAL1, x - 0.82, CAP_AT[1] + 0.08, x + 0.82, CAP_AT[1] + 11.42)
        for y in (1.8, 4.0, 6.2, 8.4, 10.6):
            cut(top, TOPVIA1, x, y, 0.42)

    # tracks the same past every cell
    box(top, METAL1, 0, VSS_RAIL[0], width, VSS_RAIL[1])
    box(top, METAL2, 0, VSS_RAIL[0], width, VSS_RAIL[1])
    box(top, METAL2, 0, SHIELD[0], width, SHIELD[1])
    box(top, METAL2, 0, COL_TRACK[0], width, COL_TRACK[1])
    box(top, METAL2, 0, TRUNK_TRACK[0], width, TRUNK_TRACK[1])
    label(top, METAL2, "vss", 1.0, sum(VSS_RAIL) / 2)
    label(top, METAL2, "col", 1.0, sum(COL_TRACK) / 2)
    label(top, METAL2, "trunk", 1.0, sum(TRUNK_TRACK) / 2)

    # segments and park enables, cut between groups
    edges = [0, 1 + GROUP, 1 + 2 * GROUP, 1 + 3 * GROUP, slots]
    for group in range(4):
        x0 = edges[group] * PITCH + (gap if group else 0)
        x1 = edges[group + 1] * PITCH - (gap if group < 3 else 0)
        box(top, METAL2, x0, SEG_TRACK[0], x1, SEG_TRACK[1])
        park0 = max(x0, PITCH + gap)
        park1 = min(x1, (slots - 1) * PITCH - gap)
        box(top, METAL2, park0, PARK_TRACK[0], park1, PARK_TRACK[1])

    # dummies: park, strobe and select on vss
    for slot in (0, slots - 1):
        x = slot * PITCH
        x0, x1 = (x, x + PITCH - gap) if slot == 0 else (x + gap, x + PITCH)
        box(top, METAL2, x0, PARK_TRACK[0], x1, PARK_TRACK[1])
        via1(top, x + SELECT_AT[0] + 0.15, sum(PARK_TRACK) / 2)
        box(top, METAL3, x + 0.4, HEIGHT - 0.4, x + 16.6, HEIGHT)
        box(top, METAL3, x + 7.75, 12.4, x + 8.25, HEIGHT)
        stack(top, x + 8.0, 12.66, 3, 5)

    # strobe and select ports
    for index in range(CELLS):
        x = (index + 1) * PITCH
        label(top, METAL3, f"s{index}", x + 0.55, HEIGHT - 0.2)
        label(top, METAL3, f"rsel{index}", x + 16.45, HEIGHT - 0.2)

    # group switches under the middle of each segment
    switch = draw_group_switch(devices, "group_switch")
    for group in range(4):
        gx = (1 + GROUP * group + GROUP // 2) * PITCH + GROUP_OFFSET[0]
        gy = GROUP_OFFSET[1]
        top.add(gdstk.Reference(switch, (gx, gy)))
        box(top, METAL3, gx + 0.85, sum(TRUNK_TRACK) / 2 - 0.2, gx + 1.15, gy + 3.5)
        via2(top, gx + 1.0, sum(TRUNK_TRACK) / 2)
        box(top, METAL3, gx + 2.45, gy - 0.53, gx + 2.75, sum(PARK_TRACK) / 2 + 0.2)
        via2(top, gx + 2.6, sum(PARK_TRACK) / 2)
        box(top, METAL3, gx + 4.05, gy + 6.1, gx + 4.35, sum(SEG_TRACK) / 2 + 0.2)
        via2(top, gx + 4.2, sum(SEG_TRACK) / 2)
        label(top, METAL3, f"g{group}", gx + 2.6, gy + 1.0)

    # vdd reaches no device of the array
    box(top, METAL2, 0.5, -7.0, 2.5, -6.0)
    label(top, METAL2, "vdd", 1.5, -6.5)
    return top


def main():
    output = Path(sys.argv[1] if len(sys.argv) > 1 else "build/layout/sc_array.gds")
    folder = output.parent / "pcells"
    folder.mkdir(parents=True, exist_ok=True)
    library = gdstk.Library("sc_array", unit=1e-6, precision=1e-9)
    top = draw_array(folder)
    library.add(top, *top.dependencies(True))
    library.write_gds(str(output))


if __name__ == "__main__":
    main()
