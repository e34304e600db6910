# sc_array layout

sc_array is drawn as one row of 34 identical cells, the 32 cells of the memory with a dummy at each end, and a strip below the row that holds the four group switches, their segment parks, the vpark track and the trunk strap. The col strap runs along the top of the row, above the capacitor plate. `layout/sc_array.py` draws it with gdstk. The kit's transistors, capacitors and taps come from its own KLayout PCells (library SG13_dev), which the script makes one at a time under `$PYTHON_EXE` and places as they are. `make layout` writes `build/layout/sc_array.gds`, which is never committed.

![left end of sc_array](../doc/sc_array_layout.png)

The plot shows the left dummy, cells 0 to 5, group switch 0 with its segment park, and the left end of the trunk strap. It was made by `$PYTHON_EXE layout/plot.py build/layout/sc_array.gds doc/sc_array_layout.png`.

## Cell

Every cell is one instance of the same cell, placed at a pitch of 17.0 um in one orientation. The 200 fF cap_cmim lies over the devices. Its Metal5 plate is on vss and runs unbroken along the row, so the TopMetal1 top plate (hold) sees only vss below it. The devices and their wiring lie under the plate:

- the sampling switch, with hold on its middle diffusion and seg on the outer two,
- the follower (eight fingers of 4 um) in an n-well of its own, tied to col by an ntap, with its four drains strapped in Metal2 to the select switch,
- the select and park switches, their drains joined below them,
- two substrate ties on the vss rail.

Hold leaves the top plate through a TopMetal1 tab above the plate and a via stack down to Metal1, and reaches the switch's drain and the follower's gates in Metal1. A vss wall of TopMetal1 stands between neighbouring top plates. In an earlier drawing without it, the extraction gave 0.36 fF between neighbouring hold nodes, so a cell moved by 0.17% of the change of the cell written after it, and readmem at tt on that extraction read 0.167% where the schematic read 0.008%.

Each cell joins col in its own Metal4 riser, from a Metal3 and Metal4 bar on the col track up past the plate to the col strap. The riser is 1.2 um wide under the plate and 2.3 um above it, because every micron of its width under the plate adds about 23 fF to col over the row.

## Tracks and straps

Five Metal2 tracks run under the cells, the same past every cell:

| Track | From the bottom | Length |
|---|---|---|
| vss rail (Metal1 and Metal2, with the substrate ties) | first | whole row |
| seg0 to seg3 | second | eight cells each, seg0 and seg3 with their dummy |
| vss shield | third | whole row |
| col | fourth | whole row |
| park enable g0 to g3 | fifth | eight cells each, the dummies' pieces on vss |

The segment lies between two vss lines. In an earlier drawing the park enable ran beside it, and the extraction gave 16.6 fF between them. The group switch's falling edge then pulled the floating segment 35 mV below vss, and array_hold at ff read 8.24 mV against 7.23 mV with the shield (extracted, both at 125 C).

Each segment has a Metal3 and a Metal4 strap, 1.4 um wide, over its track, stitched to it by a row of Via2 and two rows of Via3 in every cell. The Metal3 strap is cut for 0.8 um where the gate riser of the group switch passes, and Metal4 and Metal2 carry the segment across the cut. col has a TopMetal1 and a TopMetal2 strap, 2.5 um wide, above the plate along the whole row, tied together by TopVia2 every 1.96 um and fed at the middle of the row. The col strap runs above the plate rather than under it, because a 9 um Metal4 strap under the plate gave col 1.1 pF of wiring in the extraction, against 0.65 pF here.

Group switch g sits in the strip below the fifth cell of its segment. Every diffusion of the switch is strapped in Metal1 along its finger. The segment side (outer and even diffusions) is taken up in Metal2 and Metal3 in the upper half of the switch, with 30 cuts each of Via1 and Via2, and a 7 um Metal3 riser joins it to the segment straps. The trunk side is taken down in the lower half with 28 cuts each, straight into the trunk strap. An earlier drawing with one Via1 a diffusion and single Via2 risers put about 40 Ohm of vias in series with the switch. The gate is taken out at the left end of its poly bar and climbs in a Metal3 riser to the park enable track.

The segment park (1 um by 0.13 um) sits beside its group switch. Its drain is on the segment riser, its gate on a short Metal2 stub labelled gb, and its source on vpark, a Metal2 track between the switches and the row. The trunk strap is Metal3, Metal4 and Metal5, 5 um wide, from group switch 0 to group switch 3, stitched by ten rows of Via3 and Via4 along its length and fed between groups 1 and 2.

The dummies are the same cell on seg0 and seg3. Their strobe, select and park gates are on vss.

## Track resistance

The extraction is capacitance only, so the resistance of every long track is computed here from the typical values of the kit's Magic extraction rules (ihp-sg13g2-extract.tech): Metal1 110 mOhm a square, Metal2 to Metal5 88, TopMetal1 18 and TopMetal2 11, a cut of Via1 to Via4 9 Ohm, TopVia1 2.2 Ohm and TopVia2 1.1 Ohm. Layers that run together count in parallel, and contacts to diffusion and poly belong to the devices and are not counted. Each figure runs from the track's feed (its port label, or the group switch for a segment and a park enable) to its farthest tap.

| Track | Layers | Width (um) | Length (um) | Feed | Farthest tap | Squares | Resistance (Ohm) |
|---|---|---|---|---|---|---|---|
| trunk | Metal3, Metal4, Metal5 | 5.0 | 414.4 | between group switches 1 and 2 | group switch 0 or 3, 204 um | 40.8 on each layer | 1.20 |
| seg0 to seg3 | Metal3, Metal4 and Metal2 | 1.4, 1.4 and 0.4 | 135.6, seg0 and seg3 152.8 | group switch riser | first or last cell of the segment, 74.8 um | 53.4 on Metal3 and Metal4, 187 on Metal2 | 2.06 |
| col | TopMetal1, TopMetal2 | 2.5 | 578 | middle of the row | riser of cell 31, 266.8 um | 106.7 on each layer | 0.73 |
| vss | Metal5 plate, Metal1 and Metal2 rail | 12.7, 1.2 | 580.4, 578 | middle of the row | either end, 289 um | 22.8 on the plate, 241 on the rail | 1.71 |
| g0 to g3 | Metal2 | 0.4 | 135.6 | gate riser of the group switch | park gate of the first or last cell, 59.5 um | 149 | 13.1 |
| gb0 to gb3 | Metal2 | 0.34 | 2.7 | stub end | gate contact, 2.4 um | 7.1 | 0.62 |
| vpark | Metal2 | 0.4 | 409 | between group switches 1 and 2 | segment park 0, 199.8 um | 499 | 43.9 |

The connections in series with these tracks:

| Connection | Cuts and metal | Resistance (Ohm) |
|---|---|---|
| trunk strap to the switch's trunk diffusions | 28 Via2, 28 Via1, Metal3 riser, Metal1 fingers | 0.7 |
| switch's segment diffusions to the segment straps | 30 Via1, 30 Via2, Metal3 riser, Metal1 fingers | 0.7 |
| col strap to each cell's follower sources | 6 TopVia1, 25 Via4, Metal4 riser, 28 Via3, 28 Via2, 10 Via1 | 3.13 |
| a cell's sampling switch to its segment track | 2 Via1, two Metal1 legs | 5.8 |
| g riser, from its label to the park enable track | Metal3 0.3 um, 11.7 um, and one Via2 | 12.4 |
| g riser to the group switch's gate | two Via1 and two Via2 | 9.4 |
| segment park's source to vpark | one Via1, Metal1 leg | 10.7 |

From its feed, trunk reaches the diffusions of the farthest group switch through 1.9 Ohm, and a segment reaches its farthest cell's track through 2.8 Ohm from the switch's diffusions. col reaches the farthest follower through 3.9 Ohm, but 3.1 Ohm of that lies in each cell's own riser and is the same for every cell, so the read current of about 180 uA moves one cell's read against another's by at most 0.13 mV. The vss figure holds for the plate and rail alone. vpark carries only the leakage of the parked segments and the charge of a segment that parks, and the gates on g and gb are small, so their tracks stay thin. The 30 Ohm output resistance of the buffer and the 80 Ohm of a group switch at ss are not counted here.

## Ports

Every port is labelled in the top cell, on the metal that carries it.

| Port | Layer | Place |
|---|---|---|
| s0 to s31 | Metal3 | top edge of each cell, left |
| rsel0 to rsel31 | Metal3 | top edge of each cell, right |
| g0 to g3 | Metal3 | gate riser left of each group switch |
| gb0 to gb3 | Metal2 | stub right of each segment park |
| trunk | Metal3 | trunk strap, between group switches 1 and 2 |
| vpark | Metal2 | vpark track, between group switches 1 and 2 |
| col | TopMetal2 | col strap, middle of the row |
| vss | Metal2 | vss rail, middle of the row |
| vdd | Metal2 | a pad at the left end of the strip, joined to nothing, as in the schematic |

## Sizes

| Item | Size |
|---|---|
| cell | 17.0 um by 18.5 um |
| array, Metal5 and the strip included | 580.4 um by 32.8 um |

Wiring capacitance of the extracted array (`signoff extract signoff/sc_array.toml sc_array`, capacitance only, to vss and to other nets together):

| Net | Wiring | Largest part |
|---|---|---|
| hold, each cell | 8.1 fF | 5.5 fF to vss, 1.9 fF to col |
| seg1, seg2 | 123.7 fF | 92 fF to vss, 13 fF to col, 6.6 fF to trunk |
| seg0, seg3 (with a dummy) | 137.1 fF, 137.5 fF | |
| trunk | 131.5 fF | |
| col | 646.6 fF | 319 fF to vss, 18.1 fF to each of g0 to g3 |
| g0 to g3 | 41.4 fF | |
| gb0 to gb3 | 0.5 fF | |
| vpark | 49.8 fF | |

The straps cost capacitance. Against the drawing with single Metal2 tracks, seg grew from 51.5 fF, trunk from 67.7 fF and col from 349.3 fF.

## Sign-off

`signoff run signoff/sc_array.toml -j 2` passed every check of the drawn block on the drawing above: DRC with no marker (21 s), LVS matched with 178 devices and 77 ports (4 s), extraction (4 s), and array_droop at every corner (array_hold, 1778 s for the five corners on two cores, about 600 s of CPU a corner). The planted fault `tests/faults/cap_width_typo.patch` is caught by LVS, which finds every capacitor at 126.5 um² against 132.25 um² in the schematic.

array_hold writes every cell with the strobes and group enables of the delay line (70 ps and 150 ps edges, through 500 and 300 Ohm) and the input through 30 Ohm, drives each gb as the inverse of its g 0.1 ns later, holds vpark at 0.2167 of vdd (0.26 V at 1.2 V), and holds col at vss as while writing. Cells are written in blocks of four at the bottom (0.15 V) and the top (0.36 V) of the span. 40 ns after the first strobe, when every strobe has fallen, trunk moves to the level of each case and stays there: the bottom of the span (droop_bottom_mv), its top (droop_top_mv) and 0 V (droop_zero_mv), where the buffer sits once the input is about 0.2 V below the span. Each case is one transient run of the same deck. droop_mv is the largest change of any hold node in any case from 0.5 ns to 500 ns after its strobe falls. Every corner runs at 125 C.

| Corner | droop_bottom_mv | droop_top_mv | droop_zero_mv | droop_mv (extracted) | Worst cell |
|---|---|---|---|---|---|
| tt | 0.872 | 0.855 | 0.885 | 0.885 | 12 |
| ss | 1.191 | 1.175 | 1.202 | 1.202 | 12 |
| ff | 4.009 | 4.009 | 3.999 | 4.009 | 8 |
| ss_cold | 1.191 | 1.175 | 1.202 | 1.202 | 12 |
| fs_cold | 1.221 | 1.221 | 1.216 | 1.221 | 8 |

The limit is the specification's 10 mV. ss and ss_cold give the same figures, since both run at 1.08 V and 125 C. The three cases differ by at most 0.03 mV, because every segment that is not joined sits at vpark and no longer follows trunk. The drawing before the segment parks gave 82.0 mV at ff with trunk at 0 V (Design review, finding 24) and 6.60 mV with trunk at the bottom of the span. The worst cell is cell 8, written at the bottom of the span, at ff and fs_cold, and cell 12, written at the top, at the other corners. At ff the schematic, without wiring, reads 4.18 to 4.19 mV in the three cases (`signoff sim signoff/sc_array.toml array_hold --corner ff --schematic`).
