# sc_array layout

sc_array is drawn as one row of 34 identical cells, the 32 cells of the memory with a dummy at each end, and a strip below the row that holds the four group switches and the trunk. `layout/sc_array.py` draws it with gdstk. The kit's transistors, capacitor and taps come from its own KLayout PCells (library SG13_dev), which the script makes one at a time under `$PYTHON_EXE` and places as they are. `make layout` writes `build/layout/sc_array.gds`, which is never committed.

![left end of sc_array](../doc/sc_array_layout.png)

The plot shows the left dummy, cells 0 to 5 and group switch 0. It was made by `$PYTHON_EXE layout/plot.py build/layout/sc_array.gds doc/sc_array_layout.png`.

## Cell

Every cell is one instance of the same cell, placed at a pitch of 17.0 um in one orientation. The 200 fF cap_cmim lies over the devices. Its Metal5 plate is on vss and runs unbroken along the row, so the TopMetal1 top plate (hold) sees only vss below it. The devices and their wiring lie under the plate:

- the sampling switch, with hold on its middle diffusion and seg on the outer two,
- the follower (eight fingers of 4 um) in an n-well of its own, tied to col by an ntap, with its four drains strapped in Metal2 to the select switch,
- the select and park switches, their drains joined below them,
- two substrate ties on the vss rail.

Hold leaves the top plate through a TopMetal1 tab above the plate and a via stack down to Metal1, and reaches the switch's drain and the follower's gates in Metal1. A vss wall of TopMetal1 stands between neighbouring top plates. In an earlier drawing without it, the extraction gave 0.36 fF between neighbouring hold nodes, so a cell moved by 0.17% of the change of the cell written after it, and readmem at tt on that extraction read 0.167% where the schematic read 0.008%.

## Tracks

Five Metal2 tracks run under the cells, the same past every cell:

| Track | From the bottom | Length |
|---|---|---|
| vss rail (Metal1 and Metal2, with the substrate ties) | first | whole row |
| seg0 to seg3 | second | eight cells each, seg0 and seg3 with their dummy |
| vss shield | third | whole row |
| col | fourth | whole row |
| park enable g0 to g3 | fifth | eight cells each, the dummies' pieces on vss |

The segment lies between two vss lines. In an earlier drawing the park enable ran beside it, and the extraction gave 16.6 fF between them. The group switch's falling edge then pulled the floating segment 35 mV below vss, and array_hold at ff read 8.24 mV against 7.23 mV with the shield (extracted, both at 125 C).

Group switch g sits below the fifth cell of its segment. Metal3 risers join its seg side to the segment, its gate to the park enable, and its trunk side to the trunk, a Metal2 track along the bottom of the strip.

The dummies are the same cell on seg0 and seg3. Their strobe, select and park gates are on vss.

## Ports

Every port is labelled in the top cell, on the metal that carries it.

| Port | Layer | Place |
|---|---|---|
| s0 to s31 | Metal3 | top edge of each cell, left |
| rsel0 to rsel31 | Metal3 | top edge of each cell, right |
| g0 to g3 | Metal3 | riser above each group switch |
| trunk, col, vss | Metal2 | left end of their tracks |
| vdd | Metal2 | a pad at the left end of the strip, joined to nothing, as in the schematic |

## Sizes

| Item | Size |
|---|---|
| cell | 17.0 um by 14.6 um |
| array, Metal5 included | 580.4 um by 24.6 um |

Wiring capacitance of the extracted array (`signoff extract signoff/sc_array.toml sc_array`, capacitance only, to vss and to other nets together):

| Net | Wiring |
|---|---|
| hold, each cell | 7.7 fF |
| seg1, seg2 | 51.5 fF |
| seg0, seg3 (with a dummy) | 57.2 fF |
| trunk | 67.7 fF |
| col | 349.3 fF |
| g0 to g3 | 38.6 fF |

## Sign-off

`signoff run signoff/sc_array.toml -j 1` passed every check of the drawn block on the drawing above: DRC with no marker (22 s), LVS matched with 174 devices and 72 ports (3 s), extraction (3 s), and array_droop at every corner (array_hold, 997 s for the five corners on one core). The planted fault `tests/faults/cap_width_typo.patch` is caught by LVS, which finds every capacitor at 126.5 um² against 132.25 um² in the schematic.

array_hold writes every cell with the strobes and group enables of the delay line (70 ps and 150 ps edges, through 500 and 300 Ohm) and the input through 30 Ohm, and holds col at vss as while writing. Cells are written in blocks of four at the bottom (0.15 V) and the top (0.36 V) of the span. droop_mv is the largest change of a hold node from 0.5 ns to 500 ns after its strobe falls. Every corner runs at 125 C.

| Corner | droop_mv (extracted) | Worst cell |
|---|---|---|
| tt | 4.81 | 26 |
| ss | 3.57 | 26 |
| ff | 6.60 | 26 |
| ss_cold | 3.57 | 26 |
| fs_cold | 5.07 | 26 |

The limit is the specification's 10 mV. ss and ss_cold give the same figure, since both run at 1.08 V and 125 C. The worst cell is held at the top of the span in a segment left at the bottom. About a quarter of its droop comes within a nanosecond of the group switch's turn-off, which pulls the floating segment below vss, and the rest is leakage of its sampling switch toward the segment over the 500 ns (a scratch run at ff on the drawing with the 16 um follower, with the hold and segment traced). The schematic, without wiring, reads 3.73 mV at tt and 5.25 mV at ff (`signoff sim signoff/sc_array.toml array_hold --schematic`).
