Runs outside CI
===============

These runs close cases that the corners of the sign-off do not reach. Each
was made once with ``signoff sim`` or, where the kit's corner libraries had
to be mixed, by hand on a copy of the deck that ``signoff sim`` wrote, with
its library lines changed. They are not repeated in CI. Unless a line says
otherwise, sc_array is the extracted layout and every other block is the
schematic.

Crossings
---------

The crossings are the fast transistors hot at low supply, and each process
corner against the other extreme of the passives.

.. list-table::
   :header-rows: 1

   * - Bench
     - ff, 125 C, 1.08 V
     - ss transistors, bcs passives
     - ff transistors, wcs passives
     - Worst at the sign-off corners
   * - bw
     - 713 MHz
     - 529 MHz
     - 1120 MHz
     - 440 MHz (ss)
   * - noise
     - 386 uV
     - 373 uV
     - 376 uV
     - 391 uV (ff at 125 C)
   * - readmem, read and record memory
     - 0.020%, 0.021%
     -
     -
     - 0.061% (ss_cold), 0.046% (fs_cold)
   * - dltune, step_ns and step2_ns
     - 0.99936 ns, 0.99687 ns
     - 0.99957 ns, 0.99853 ns
     - 0.99933 ns, 0.99730 ns
     - 0.99827 ns, 0.99552 ns (tt)
   * - startup, settle_ns
     - 230 ns
     - 305 ns
     - 320 ns
     - 370 ns (ss_cold)
   * - droop at 125 C
     - 4.13 mV
     -
     -
     - 4.57 mV (ff)

The ff run at 125 C and 1.08 V used ``--corner ff --at temp=125 --at
vdd=1.08``. The startup and droop runs were made with the 32 um follower
and are compared with the sign-off run of that circuit. The other rows, and
their worst figures at the sign-off corners, come from the circuit before
it, with a 16 um follower.

Step mismatch at ss_cold
------------------------

tstep with 30 samples at ss_cold (``--corner ss_cold --samples 30``) gives
a worst sample of 22.8 ps rms and a mean of 16.3 ps, against the
specification's 30 ps at tt. The same run at tt gives 17.5 ps and 13.6 ps.

Buffer decoupling
-----------------

The 47 pF on vbn was removed in a copy of the project with the 16 um
follower, and noise and bw were run again. noise runs every corner at 125 C, so its ss and ss_cold
figures are the same run.

.. list-table::
   :header-rows: 1

   * - Corner
     - noise with it
     - noise without it
     - bw with it
     - bw without it
   * - tt
     - 381 uV
     - 388 uV
     - 876 MHz
     - 567 MHz
   * - ss
     - 355 uV
     - 364 uV
     - 440 MHz
     - 310 MHz
   * - ss_cold
     - 355 uV
     - 364 uV
     - 517 MHz
     - 289 MHz

The noise row does not need the decoupling, but the bandwidth does. Without
it trunk pulls vbn through the sink's gate-drain overlap, and the gain falls
above a few MHz.

Input overloaded during hold
----------------------------

The droop deck that ``signoff sim`` writes for ff at 125 C, and for ss, was
run by hand with only its input source changed. The judged pattern is
written as in the bench. vin then moves in 0.4 ns to 0.1 V above the top of
the span or 0.1 V below its bottom and stays there to the end of the run.
In one pair of runs it moves 31 ns after the stop, once cell 31 has
sampled, so every cell holds its pattern level. In the other it moves
0.5 ns after the stop, and cells 4 to 31 record the overloaded input.

.. list-table::
   :header-rows: 1

   * - Input after the stop
     - droop, ff at 125 C
     - droop, ss
   * - in the span (the bench)
     - 4.57 mV
     - 2.07 mV
   * - 0.1 V above, after the wave
     - 3.50 mV
     - 1.81 mV
   * - 0.1 V below, after the wave
     - 9.18 mV
     - 2.25 mV
   * - 0.1 V above, from the stop
     - 1.36 mV
     - 1.31 mV
   * - 0.1 V below, from the stop
     - 4.00 mV
     - 2.07 mV

Every case meets the specification's 10 mV, but the input below the span
at ff leaves only 0.82 mV. trunk then sits at 0.090 V instead of 0.161 V,
and the off group switches let the segments follow it down (segment 1 at
0.107 V against 0.168 V), so each held cell leaks faster through its
sampling switch. The overload was not run at the crossings, at ss_cold or
at fs_cold.

Clock high for 19.2 ns
----------------------

func was run by hand at tt, ss and ff on a copy of its deck with the clock
high for 19.2 ns, the longest allowed, in place of 12.8 ns. Every cell
reads back right at the three corners.

.. list-table::
   :header-rows: 1

   * - Corner
     - Worst cell, 19.2 ns
     - Worst cell, 12.8 ns
     - held_ns
     - Power
   * - tt
     - 0.27%
     - 0.26%
     - 119.19
     - 4.42 mW
   * - ss
     - 0.85%
     - 0.85%
     - 119.36
     - 4.31 mW
   * - ff
     - 0.27%
     - 0.30%
     - 119.07
     - 4.96 mW

The worst cell is given in % of the written swing, against the bench's 2%.
The mean step of the recorded wave is 1.4 to 4.3 ps shorter than at
12.8 ns (0.9963 ns at tt against 1.0006 ns), which func does not judge.
ss_cold and fs_cold were not run at 19.2 ns.

The overload and clock runs were made with the 32 um follower.

Track resistance
----------------

The extraction of sc_array is capacitance only, so the resistance of its
long tracks was inserted by hand into copies of the extracted netlist. The
bw deck that ``signoff sim signoff/gavel_strobe.toml bw`` writes in each
drawing's own tree for ss and for ss_cold, and the readmem deck for
ss_cold, were copied with their ``cells.spice``, and the sc_array
subcircuit in the copy was rewritten. Every device terminal on trunk, a
segment or col was moved to its own tap on a resistor ladder, every wiring
capacitance of those nets was shared equally among the taps, and a
capacitance to one cell's net was placed at that cell's tap. sc_array is the extracted layout and every other block is
the schematic.

The drawing before the straps (commit 0ab4f5f, with its own circuits and
benches, before the segment parks) got the resistance of its Metal2
tracks:

- trunk (0.5 um, fed at the left end of the row) with 16.0 Ohm to group
  switch 0 and 23.9 Ohm between group switches,
- each segment (0.4 um) with 3.74 Ohm a cell pitch from its group
  switch's riser, 30 Ohm end to end,
- col (0.6 um, fed at the left end) with 2.49 Ohm a cell pitch, 84.8 Ohm
  end to end,
- in one more run, the vias of each group switch as well, 21.7 Ohm on its
  trunk side and 21.0 Ohm on its segment side (one Via1 a diffusion and
  two single Via2).

The drawing with the straps got the figures given in the notes of the
layout folder:

- trunk with 0.40 Ohm from the feed to group switches 1 and 2, 0.80 Ohm on
  to group switches 0 and 3, and 0.70 Ohm into the diffusions of each
  switch,
- each segment with 0.70 Ohm from the switch's diffusions to the straps,
  then 0.47 Ohm a cell pitch along Metal2, Metal3 and Metal4 together,
- col with 0.046 Ohm a cell pitch along the TopMetal1 and TopMetal2 strap
  from the middle of the row, 2.23 Ohm down each cell's riser, and the
  Metal2 col track as a second ladder of 1.87 Ohm a cell pitch.

bw joins group 3 and judges cell 29, so its path crosses the trunk to the
farthest group switch in both drawings.

.. list-table::
   :header-rows: 1

   * - Drawing, resistance inserted
     - bw, ss
     - bw, ss_cold
   * - before the straps, none
     - 419.0 MHz
     - 493.0 MHz
   * - before the straps, trunk only
     - 343.6 MHz
     - 390.6 MHz
   * - before the straps, trunk, segments and col
     - 342.1 MHz
     - 388.6 MHz
   * - before the straps, tracks and switch vias
     - 315.8 MHz
     - 354.8 MHz
   * - with the straps, none
     - 415.4 MHz
     - 487.2 MHz
   * - with the straps, tracks and switch vias
     - 412.6 MHz
     - 483.4 MHz

The trunk-only runs reproduce the review's 344 and 392 MHz. With the
straps, the bandwidth row keeps 62 MHz above the specification's 350 MHz
at ss once the resistance is counted, and the resistance costs 0.7% of
the bandwidth at ss against 18% before. Without resistance, the drawing
with the straps and the segment parks reads 0.9% lower at ss than the one
before, from the capacitance that they add.

readmem at ss_cold on the drawing before the straps, with its own readmem
bench (three cells written, a mid-span read judged), gives a read memory of
0.0526% and a record memory of 0.0325% without resistance, and 0.0557% and
0.0344% with its trunk, segments and col inserted. On the drawing with the
straps, with the column clamp, the stronger readout source and the readmem
bench that writes the whole record and takes a 0.2 ns step, readmem at
ss_cold gives a read memory of 0.117%, a record memory of 0.0084% and a
read_pause of 0.070 mV without resistance, and 0.118%, 0.012% and 0.071 mV
with the tracks inserted as above. The runs took 6 to 33 s of CPU for bw
and 80 to 108 s for the old readmem, about 240 s for the new one.

inl with every cell
-------------------

inl reads eight cells a capture. To see whether they stand for all 32, the
inl deck was run once at ss on the schematic array with every cell read in
each capture (20 clock periods a capture), while the readout source was being
sized (xmn4 150 um). The cells' figures spread from 0.437 to 0.545%, and the
worst, cell 22, is one of the eight that the bench reads.

inl deck returned
-----------------

After the clean-clone run of commit 822c840, where inl missed its row at
ss_cold, the inl deck was returned to its earlier form with a check on every
measure, and run with ``signoff sim signoff/gavel_strobe.toml inl --corner C``
at ss and ss_cold (extracted array): 0.766% at ss and 0.439% at ss_cold, the
figures of the clean-clone run of commit a8ce82d. tt, ff and fs_cold were not
run again.

Model fault by hand
-------------------

tests/faults/buffer_sink_width.patch was applied to a copy of the project
and the model bench run at tt with ``signoff sim``: err_mv_rms 8.46 mV,
against 0.42 mV without the fault, with held levels 8.46 mV rms off and the
tracking time constant fitted at 448 ps.

