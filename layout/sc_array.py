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
TOPVIA2 = (133, 0)
TOPMETAL2 = (134, 0)
LABEL = 25

PITCH = 17.0
HEIGHT = 18.5
CELLS = 32
GROUP = 8

# horizontal tracks in the cell row (y0, y1)
# The segment lies between two vss lines. A park bus beside it coupled the group switch's
# turn-off edge into the floating segment and pulled it below vss.
VSS_RAIL = (0.0, 1.2)
SEG_TRACK = (1.6, 2.0)
SHIELD = (2.3, 2.6)
COL_TRACK = (3.0, 3.8)
PARK_TRACK = (4.2, 4.6)

# segment straps in Metal3 and Metal4 over the segment track
SEG_STRAP = (1.15, 2.55)
SEG_VIA3 = (1.45, 1.95)

# col strap in TopMetal1 and TopMetal2 above the plate, reached from each cell by a
# Metal4 riser
# The strap runs above the plate, not under it. A 9 um Metal4 strap under the plate gave
# col 1.1 pF of wiring in the extraction, against 0.65 pF here.
COL_VIAS = (3.2, 3.61)
COL_BAR = (7.0, 12.9)
COL_RISER = (10.6, 12.9)
COL_RISER_NARROW = 11.7
COL_STRAP = (15.9, 18.4)

# strip below the row: vpark track and the trunk strap, Metal3 to Metal5
VPARK_TRACK = (-1.2, -0.8)
TRUNK_STRAP = (-14.3, -9.3)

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
GROUP_OFFSET = (7.0, -8.3)
GROUP_WIDTH = 5.42
GROUP_SPLIT = 3.25
GATE_RISER = -1.05
SEGMENT_PARK_AT = (6.3, 4.3)

# via rows along the tracks, clear of the cell edges
VIA_PITCH = 0.41
VIA_FIRST = 0.6
VIA_LAST = 16.4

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


def via1_column(cell, x, ys):
    """Via1 cuts at one x on a single Metal1 and Metal2 pad, so that no notch opens between them."""
    for y in ys:
        cut(cell, VIA1, x, y, 0.19)
    for metal in (METAL1, METAL2):
        box(cell, metal, x - 0.145, min(ys) - 0.145, x + 0.145, max(ys) + 0.145)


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
        via1_column(cell, x, COL_VIAS)
    box(cell, METAL1, NTAP_AT[0] + 0.35, COL_TRACK[0] + 0.15, NTAP_AT[0] + 0.65, NTAP_AT[1] + 0.1)
    via1_column(cell, NTAP_AT[0] + 0.5, COL_VIAS)
    for x in drains:
        via1(cell, x, fy + 0.545)
    box(cell, METAL2, fx + 0.45, fy + 0.35, SELECT_AT[0] + 0.85, fy + 0.74)

    # col from the track to the strap above the plate
    # The riser is narrow under the plate, where every micron of its width adds 23 fF to col
    # over the row.
    box(cell, METAL3, COL_BAR[0], COL_TRACK[0], COL_BAR[1], COL_TRACK[1])
    box(cell, METAL4, COL_BAR[0], COL_TRACK[0], COL_BAR[1], COL_TRACK[1])
    box(cell, METAL4, COL_RISER_NARROW, COL_TRACK[0], COL_RISER[1], COL_STRAP[1])
    box(cell, METAL4, COL_RISER[0], PLATE[1] + 0.3, COL_RISER[1], COL_STRAP[1])
    box(cell, METAL5, COL_RISER[0], COL_STRAP[0], COL_RISER[1], COL_STRAP[1])
    for y in COL_VIAS:
        x = COL_BAR[0] + 0.25
        while x < COL_BAR[1] - 0.2:
            cut(cell, VIA2, x, y, 0.19)
            cut(cell, VIA3, x, y, 0.19)
            x += VIA_PITCH
    for column in range(5):
        for row in range(5):
            cut(cell, VIA4, COL_RISER[0] + 0.25 + VIA_PITCH * column, COL_STRAP[0] + 0.25 + 0.48 * row, 0.19)
    for column in range(3):
        for row in range(2):
            cut(cell, TOPVIA1, COL_RISER[0] + 0.31 + 0.84 * column, COL_STRAP[0] + 0.63 + 0.84 * row, 0.42)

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
    rows = [0.25 + VIA_PITCH * k for k in range(15)]

    # trunk on the odd diffusions, taken out in the lower half, segment on the even ones in
    # the upper half
    # One via a diffusion, as first drawn, put about 40 ohm of vias in series with the switch.
    box(cell, METAL3, 0.0, -0.6, GROUP_WIDTH, GROUP_SPLIT - 0.2)
    box(cell, METAL3, 0.0, GROUP_SPLIT + 0.2, GROUP_WIDTH, 6.5)
    for index, x in enumerate(columns):
        box(cell, METAL1, x - 0.145, 0.0, x + 0.145, 6.5)
        y0, y1 = (0.0, GROUP_SPLIT - 0.2) if index % 2 else (GROUP_SPLIT + 0.2, 6.5)
        box(cell, METAL2, x - 0.145, y0, x + 0.145, y1)
        for y in rows:
            if y0 + 0.145 < y < y1 - 0.145:
                cut(cell, VIA1, x, y, 0.19)
                cut(cell, VIA2, x, y, 0.19)

    # gates joined below the channel, taken out to the left
    poly_contact(cell, 0.29, -0.48, 5.13, -0.18, [0.47 + 0.64 * k for k in range(8)])
    box(cell, METAL1, GATE_RISER - 0.15, -0.46, 0.3, -0.2)
    for x in (GATE_RISER, GATE_RISER + VIA_PITCH):
        cut(cell, VIA1, x, -0.33, 0.19)
        cut(cell, VIA2, x, -0.33, 0.19)
    box(cell, METAL1, GATE_RISER - 0.145, -0.475, GATE_RISER + VIA_PITCH + 0.145, -0.185)
    for metal in (METAL2, METAL3):
        box(cell, metal, GATE_RISER - 0.2, -0.53, GATE_RISER + VIA_PITCH + 0.2, -0.13)

    # segment park beside the switch: drain on the segment, source on vpark
    px, py = SEGMENT_PARK_AT
    cell.add(gdstk.Reference(devices["segment_park"], (px, py)))
    via1(cell, px + 0.15, py + 0.5)
    via2(cell, px + 0.15, py + 0.5)
    box(cell, METAL3, GROUP_WIDTH - 0.1, GROUP_SPLIT + 0.2, px + 0.55, 6.5)
    poly_contact(cell, px + 0.255, py - 0.48, px + 0.555, py - 0.18, [px + 0.405])
    via1(cell, px + 0.405, py - 0.33)
    box(cell, METAL2, px + 0.26, py - 0.5, px + 3.0, py - 0.16)
    return cell


def via_row(cell, layer, x0, x1, y, skip):
    """Cuts at the via pitch from x0 to x1 along y, leaving out the windows in skip."""
    count = int((x1 - x0) / VIA_PITCH + 1e-6) + 1
    for k in range(count):
        x = x0 + k * VIA_PITCH
        if not any(a < x < b for a, b in skip):
            cut(cell, layer, x, y, 0.19)


def draw_array(folder):
    devices = {
        "sample": pcell("nmos", "sample", folder, w="3.5u", l="0.26u", ng="2"),
        "follow": pcell("pmos", "follow", folder, w="32u", l="0.13u", ng=str(FOLLOW_FINGERS)),
        "select": pcell("nmos", "select", folder, w="2u", l="0.13u", ng="1"),
        "park": pcell("nmos", "park", folder, w="0.5u", l="0.13u", ng="1"),
        "group": pcell("nmos", "group", folder, w="52u", l="0.26u", ng="8"),
        "segment_park": pcell("nmos", "segment_park", folder, w="1u", l="0.13u", ng="1"),
        "cap": pcell("cmim", "cap", folder, w="11.5u", l="11.5u"),
        "ntap": pcell("ntap1", "ntap", folder, w="1u", l="1u"),
        "ptap": pcell("ptap1", "ptap", folder, w="1u", l="1u"),
    }
    sc_cell = draw_cell(devices)
    top = gdstk.Cell("sc_array")
    slots = CELLS + 2
    width = slots * PITCH
    gap = 0.2
    middle = width / 2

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

    # group switch places, and the windows that their gate risers cut in the Metal3 straps
    switches = [(1 + GROUP * group + GROUP // 2) * PITCH + GROUP_OFFSET[0] for group in range(4)]
    risers = [(x + GATE_RISER - 0.15, x + GATE_RISER + 0.15) for x in switches]
    windows = [(a - 0.25, b + 0.25) for a, b in risers]
    cuts = [(a - 0.15, b + 0.15) for a, b in windows]

    def metal3_pieces(x0, x1):
        edges = [x0] + [edge for window in windows if x0 < window[0] < x1 for edge in window] + [x1]
        return list(zip(edges[0::2], edges[1::2]))

    # tracks the same past every cell
    box(top, METAL1, 0, VSS_RAIL[0], width, VSS_RAIL[1])
    box(top, METAL2, 0, VSS_RAIL[0], width, VSS_RAIL[1])
    box(top, METAL2, 0, SHIELD[0], width, SHIELD[1])
    label(top, METAL2, "vss", middle, sum(VSS_RAIL) / 2)

    # col: the Metal2 track in the row, and the strap above the plate fed at the middle
    box(top, METAL2, 0, COL_TRACK[0], width, COL_TRACK[1])
    box(top, TOPMETAL1, 0, COL_STRAP[0], width, COL_STRAP[1])
    box(top, TOPMETAL2, 0, COL_STRAP[0], width, COL_STRAP[1])
    x = 1.0
    while x < width - 0.9:
        cut(top, TOPVIA2, x, sum(COL_STRAP) / 2, 0.9)
        x += 1.96
    label(top, TOPMETAL2, "col", middle, sum(COL_STRAP) / 2)

    # segments (Metal2 track, Metal3 and Metal4 straps) and park enables, cut between groups
    edges = [0, 1 + GROUP, 1 + 2 * GROUP, 1 + 3 * GROUP, slots]
    for group in range(4):
        x0 = edges[group] * PITCH + (gap if group else 0)
        x1 = edges[group + 1] * PITCH - (gap if group < 3 else 0)
        box(top, METAL2, x0, SEG_TRACK[0], x1, SEG_TRACK[1])
        for a, b in metal3_pieces(x0, x1):
            box(top, METAL3, a, SEG_STRAP[0], b, SEG_STRAP[1])
        box(top, METAL4, x0, SEG_STRAP[0], x1, SEG_STRAP[1])
        park0 = max(x0, PITCH + gap)
        park1 = min(x1, (slots - 1) * PITCH - gap)
        box(top, METAL2, park0, PARK_TRACK[0], park1, PARK_TRACK[1])
    for slot in range(slots):
        x0, x1 = slot * PITCH + VIA_FIRST, slot * PITCH + VIA_LAST
        via_row(top, VIA2, x0, x1, sum(SEG_TRACK) / 2, cuts)
        for y in SEG_VIA3:
            via_row(top, VIA3, x0, x1, y, cuts)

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

    # group switches and segment parks under the middle of each segment
    switch = draw_group_switch(devices, "group_switch")
    gy = GROUP_OFFSET[1]
    px, py = SEGMENT_PARK_AT
    for group, gx in enumerate(switches):
        top.add(gdstk.Reference(switch, (gx, gy)))
        box(top, METAL3, gx, TRUNK_STRAP[1] - 0.5, gx + GROUP_WIDTH, gy)
        box(top, METAL3, gx - 0.1, gy + 6.0, gx + px + 0.55, SEG_STRAP[0] + 0.5)
        a, b = risers[group]
        box(top, METAL3, a, gy - 0.53, b, sum(PARK_TRACK) / 2 + 0.2)
        via2(top, gx + GATE_RISER, sum(PARK_TRACK) / 2)
        label(top, METAL3, f"g{group}", gx + GATE_RISER, gy + 1.0)
        box(top, METAL1, gx + px + 0.58, gy + py + 0.5, gx + px + 0.74, sum(VPARK_TRACK) / 2)
        via1(top, gx + px + 0.66, sum(VPARK_TRACK) / 2)
        label(top, METAL2, f"gb{group}", gx + px + 2.8, gy + py - 0.33)

    # vpark, one shared track past the four segment parks
    box(top, METAL2, switches[0] + px, VPARK_TRACK[0], switches[-1] + px + 1.0, VPARK_TRACK[1])
    feed = (switches[1] + switches[2] + GROUP_WIDTH) / 2
    label(top, METAL2, "vpark", feed, sum(VPARK_TRACK) / 2)

    # trunk strap, Metal3 to Metal5 stitched along its length, fed between groups 1 and 2
    x0, x1 = switches[0] - 0.5, switches[-1] + GROUP_WIDTH + 0.5
    for metal in (METAL3, METAL4, METAL5):
        box(top, metal, x0, TRUNK_STRAP[0], x1, TRUNK_STRAP[1])
    rows = [TRUNK_STRAP[1] - 0.25 - 0.48 * k for k in range(10)]
    for y in rows:
        for layer in (VIA3, VIA4):
            via_row(top, layer, x0 + 0.25, x1 - 0.25, y, [])
    label(top, METAL3, "trunk", feed, sum(TRUNK_STRAP) / 2)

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
