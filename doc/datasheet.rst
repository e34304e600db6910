gavel-strobe datasheet
======================

gavel-strobe is a 32-cell switched-capacitor waveform memory for IHP SG13G2
that samples its input every 1.0 ns onto 200 fF cells and reads the frozen
record out slowly, one cell at a time. It records 32 ns of a signal in a
window set by a stop trigger, as the receiver of a lidar or time-of-flight
chip needs. An NMOS source follower drives a trunk that is joined to one
segment of eight cells at a time, so that the input sees only the cells being
written.

.. figure:: datasheet_blocks.png

   Blocks of gavel_strobe. Group switch G\ *g* joins segment *g* to the trunk
   while its cells are written. The delay line drives the strobes s0 to s31
   and the group enables g0 to g3 from its taps.

Every simulated figure in this document comes from ngspice with the kit's
models. In every run, sc_array is simulated from its extracted layout and
every other block from its schematic. The caption of each figure and table
names its run. Figures quoted from the clean-clone run of ``.ci/run`` at
commit 01eaa8f are marked as such.

Pins
----

The top cell is gavel_strobe (``circuits/gavel_strobe.spice``).

.. list-table::
   :header-rows: 1
   :widths: 14 10 28 48

   * - Pin
     - Direction
     - Level
     - Function
   * - vdd
     - supply
     - 1.08 to 1.32 V
     - supply of every block
   * - vss
     - supply
     - 0 V
     - ground
   * - vin
     - input, analog
     - 250 mV span about the centre level (0.78 to 0.87 V over the corners)
     - signal to be recorded, from a 50 ohm source
   * - clk
     - input
     - CMOS, 0 to vdd
     - 31.25 MHz clock, high for 12.8 to 19.2 ns, every rising edge launches a write wave
   * - stop
     - input
     - CMOS, 0 to vdd
     - a rising edge freezes the record
   * - rst_n
     - input
     - CMOS, active low
     - clears the captured stop and held, and re-arms writing
   * - vctrl
     - input, analog
     - 0 to vdd
     - delay-line control, sets the sampling step (0.51 to 0.63 V for 1.0 ns over the corners)
   * - rsel0 to rsel31
     - input
     - CMOS, active high
     - read select of each cell, one at a time, in any order and with any pause between reads
   * - vout
     - output, analog
     - 0.70 to 0.98 V over the span and the corners (inl in the run at 01eaa8f), the centre read level while no cell is selected, at vss while writing
     - column line, the level of the selected cell
   * - held
     - output
     - CMOS, 0 to vdd
     - high once the record is frozen and can be read

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 30 30 40

   * - Condition
     - Value
     - Note
   * - Supply vdd
     - 1.08 to 1.32 V, 1.2 V typical
     - one supply for the analog blocks and the logic
   * - Junction temperature
     - -40 to 125 C
     -
   * - Input span
     - 250 mV
     - the cell span is 0.15 to 0.36 V on the trunk
   * - Input centre level
     - 0.778 V (ff) to 0.874 V (ss_cold), 0.798 V at tt
     - puts the trunk at 0.26 V, as found by func in the run at 01eaa8f
   * - Input source impedance
     - 50 ohm
     -
   * - Clock
     - 31.25 MHz, high for 12.8 to 19.2 ns
     - the benches drive 0.2 ns edges through 50 ohm
   * - vctrl
     - 0.5098 V (ff) to 0.6321 V (ss_cold), 0.5223 V at tt
     - found for a 1.0 ns step of the steady-state wave by func in the run at 01eaa8f
   * - Select lines
     - 15 ns each, one at a time, any order, any pause
     - the benches drive 0.3 ns edges through 100 ohm
   * - Output load
     - 1 pF
     - the next stage on vout

Every row of the specification is simulated at the five corners below. Noise
and droop are simulated at each corner moved to 125 C, and the step mismatch
with 30 seeded mismatch samples at tt.

.. list-table::
   :header-rows: 1

   * - Corner
     - MOS
     - vdd
     - Temperature
     - Resistors, capacitors
   * - tt
     - tt
     - 1.20 V
     - 27 C
     - typical
   * - ss
     - ss
     - 1.08 V
     - 125 C
     - wcs
   * - ff
     - ff
     - 1.32 V
     - -40 C
     - bcs
   * - ss_cold
     - ss
     - 1.08 V
     - -40 C
     - wcs
   * - fs_cold
     - fs
     - 1.08 V
     - -40 C
     - typical

Timing
------

While the memory is writing, every rising clock edge is passed by wctl as
start, and a wave runs down the 38 stages of the delay line. The taps are
numbered from -5 to 32. Cell *i* tracks from the rising edge of tap *i* - 3
and samples on the rising edge of tap *i*, so three cells of a segment track
at once. Segment *g* is joined from tap 8\ *g* - 5 to tap 8\ *g* + 8, which
gives it 2 ns to settle before its first cell tracks.

A rising stop is captured on its own edge and resolved on the next falling
clock edge. The launch gate then blocks the next rising edge, and the record
is the wave launched at the last passed edge. held rises three clock periods
after the first blocked edge, when no wave is still writing even at the
slowest step. The cells are then read one at a time by raising their rsel.

Record window
~~~~~~~~~~~~~

The record's window against the stop depends on the stop's phase. Let the
stop arrive a time φ after a rising clock edge (0 ≤ φ < 32 ns), let *H* be
the clock's high time and *L* the delay from a rising clock edge to the
sampling edge of cell 0. Cell 0 then samples at

.. math::

   t_0 = \begin{cases} L - \varphi & \varphi < H \text{ (stop while the clock is high)}\\
   32\,\text{ns} + L - \varphi & \varphi \ge H \text{ (stop while the clock is low)}\end{cases}

after the stop, and cell *i* samples *i* steps later. The window jumps by one
clock period as the stop crosses the falling clock edge, and a stop within the
resolving flip-flop's setup and hold time of that edge gets either window. The
instant of the stop lies in the record for stop phases from *L* to *H*, a
fraction (*H* − *L*)/32 ns of all phases. The table gives the two extremes at
tt, where *L* is 6.3 ns (latency_ns of the model bench's timing fit at tt, from
the delay line loaded by the extracted array).

.. list-table::
   :header-rows: 1

   * - High time *H*
     - Earliest *t*\ :sub:`0`, stop just before the falling edge
     - Latest *t*\ :sub:`0`, stop just after the falling edge
     - Phases that hold the stop's instant
   * - 12.8 ns
     - −6.5 ns
     - 25.5 ns
     - 6.3 to 12.8 ns, 20%
   * - 16.0 ns
     - −9.7 ns
     - 22.3 ns
     - 6.3 to 16.0 ns, 30%
   * - 19.2 ns
     - −12.9 ns
     - 19.1 ns
     - 6.3 to 19.2 ns, 40%

The supported use is a stop that is synchronous with the clock, as a range
gate is, raised at a fixed phase between *L* and *H* less the flip-flop's
setup time. Every record then has the same window and holds the instant of
the stop. A stop raised by the echo itself at a random phase loses the echo in
most records. func stops 1 ns before and 1 ns after a falling clock edge, the
earliest and the latest window, and reads both records back.

Reads
~~~~~

A read depends on its own cell alone. While no select line is high, a clamp
follower like a cell's, with its gate on the park level, carries the readout
current, so vout waits at the centre read level. When held rises, a
precharge of about 3 ns lifts vout from vss, where it sits while writing, and
the clamp then holds it. The cells may therefore be read in any order, with
any pause between reads, and the first read may start 10 ns after held rises.

.. figure:: datasheet_timing.png

   Write and read timing, drawn from the design's numbers by
   ``doc/plots/plot_timing.py`` (not a simulation). The tap high time follows the
   clock high time.

.. list-table::
   :header-rows: 1
   :widths: 40 25 35

   * - Parameter
     - Value
     - Source
   * - Frame (clock period)
     - 32 ns
     - design
   * - Sampling step
     - 1.0 ns, set by vctrl
     - step_tuning row
   * - Tap *k*, for *k* from -5 to 32
     - *k* + 5 steps after tap -5
     - design
   * - clock edge to the sampling edge of cell 0 at the delay table's 1.0 ns point
     - 6.3 ns at tt in the first frames after writing starts, 6.44 ns once the line has written for a few microseconds
     - fit of the model bench's training run at tt (document Waveform model)
   * - Cell *i* tracks
     - from tap *i* - 3 to tap *i*, 3 ns
     - design
   * - Segment *g* joined
     - from tap 8\ *g* - 5 to tap 8\ *g* + 8
     - segment_join row
   * - Wave length
     - 38 steps
     - design
   * - held after the first blocked clock edge
     - three clock periods
     - design
   * - held after the stop
     - 116.5 to 116.8 ns for a stop 1 ns before a falling clock edge, 146.5 to 146.8 ns for one 1 ns after it
     - held_timing row and held_late_ns (func, in the run at 01eaa8f)
   * - First read after held
     - at least 10 ns
     - read_pause row
   * - Pause between reads
     - none, or any length
     - read_pause row (100 ns and 1 us)
   * - Read order
     - any
     - read_memory row
   * - Read slot
     - 15 ns a cell, vout sampled at its end
     - read_memory row
   * - Whole record read
     - 480 ns
     - design

The aperture delay is the lag of a cell's effective sampling instant behind
the fall of its strobe through half the supply, so a negative value means that
the cell samples before that point. It is a parameter of the waveform model,
fitted at each corner by the model bench from a training run of the whole
circuit on transistors (sc_array extracted, the other blocks schematic), and
each row names the file of its fit in the clean-clone run of ``.ci/run`` at
commit 822c840. The document
Waveform model describes the fit.

.. include:: plots/aperture.rst

Electrical characteristics
--------------------------

The table holds every row of the specification and every row that the project
adds, with the bench that measures it and what that bench simulated, from the
clean-clone run of ``.ci/run`` at commit 01eaa8f. The limits are the
specification's.

.. include:: characteristics.rst

Power and area
--------------

The power of each block was simulated with the whole circuit at tt (1.2 V,
27 C) in the testbench func, which feeds each block from its own supply
source. Writing is averaged over two whole frames with the input at its
centre level, and reading over eight read slots after held. The inputs' own
drive (clock, stop and select lines) is not counted. sc_array draws nothing
from its vdd pin, because the readout current of the selected cell is
supplied by the source in ro_bias. The buffer and the bias stay on while the
record is held, and ro_bias steers the readout current to vss while writing
rather than stopping it, so the two modes differ mainly by the switching of
the delay line. func measured 4.65 mW at tt while writing, the sum of the blocks'
supplies, in the run at 822c840, from which the table below is drawn.

.. include:: plots/power.rst

The area of sc_array is the outline of its drawn layout. The other analog
blocks are estimated from the devices of their schematics. Each transistor
finger is counted as its gate plus a poly end cap of 0.18 um at each side and
one contacted diffusion strip of 0.38 um between and beside the gates, each
MIM capacitor with an enclosure of 0.6 um, each rppd with 0.2 um at its sides
and a 0.5 um head at each end, and the sum is doubled for wells, guard rings,
spacing and wiring. wctl is the standard-cell area that Yosys reports after
mapping onto the kit's cells with the typical Liberty, before placement.

.. include:: plots/area.rst

Characteristic curves
---------------------

The bandwidth, noise, droop and step curves below are drawn from the run
folders of the sign-off benches named in their captions, which write their
curve data there. The bandwidth, noise and step curves, the power table and
the aperture table were drawn from the clean-clone run of ``.ci/run`` at
commit 822c840. The droop curve was made by the former sheet deck on the
circuit of commit 5672f21, before the straps of the drawn array, the segment
parks, the column clamp and the stronger readout source, and is listed in
``signoff/pending`` until it is drawn again from a clean-clone run.

.. figure:: datasheet_transfer.png

   Read-back level against input for one cell of every half segment, and the
   distance of each read from the line through its end points. From the inl
   bench at tt in the clean-clone run of ``.ci/run`` at commit 01eaa8f (the
   run folder ``build/signoff/gavel_strobe/spec/inl/tt`` of that run). sc_array
   extracted, the other blocks schematic.

.. figure:: datasheet_bandwidth.png

   Response from the 50 ohm source to the hold node of cell 29, against its
   level at 10 kHz, with cells 29 to 31 tracking and group 3 joined and the
   input at the top of the span. From the bw bench at tt and ss in the
   clean-clone run of ``.ci/run`` (the run folders
   ``build/signoff/gavel_strobe/spec/bw/tt`` and ``bw/ss`` of that run). The
   bench writes every point of its AC sweep, so the -3 dB points are those of
   the bandwidth row. sc_array extracted, sf_buffer and ro_bias schematic.

.. figure:: datasheet_noise.png

   Input-referred noise density of the tracking path (at the hold node of cell
   29) and of the readout path (the cell read onto col into 1 pF), estimated
   from .noise because ngspice has no periodic noise analysis. From the noise
   bench at tt, which runs at 125 C, in the clean-clone run of ``.ci/run``
   (the run folder ``build/signoff/gavel_strobe/spec/noise/tt_temp_125`` of
   that run). The spectra are those of the bench's own two .noise sweeps.
   sc_array extracted, sf_buffer and ro_bias schematic.

.. figure:: datasheet_droop.png

   Change of every held cell of the array against the time since its strobe
   fell, at 125 C, for each level that trunk moves to once the wave has
   passed: the bottom of the span, its top and 0 V. The cells are written in
   blocks of four at both ends of the span, and each band covers all 32. The
   legend gives the largest change at 500 ns, which is the array_hold figure
   for that level. From the array_hold bench of the drawn array at tt and ff,
   which run at 125 C, in the clean-clone run of ``.ci/run`` (the run folders
   ``build/signoff/sc_array/spec/array_hold/tt_temp_125`` and
   ``ff_temp_125`` of that run), measured on nine hold times. sc_array alone,
   extracted, with its strobes and trunk driven by the testbench. The droop
   row itself is measured on the whole circuit.

.. figure:: datasheet_step.png

   Mean sampling step of the recorded wave against vctrl, from the fall of s0
   to the fall of s31. The points are the tries of the vctrl search of the
   dltune bench at all five corners, in the clean-clone run of ``.ci/run``
   (the run folders ``build/signoff/gavel_strobe/spec/dltune/CORNER`` of that
   run), with the delay line loaded by the extracted array and started every
   32 ns by a standard-cell buffer (delay_line schematic). The legend gives
   each corner's vctrl and slope at a 1.0 ns step, and the delay from start
   to the fall of s0 of the recorded wave there. The search stops within 2 ps
   of 1.0 ns after one to three tries, all within a few mV of each other, so
   a corner with one try has no slope. The lines over the control range are
   the delay table of ``tables/delay_table.py`` (one wave from idle, delay_line
   schematic with the array's gates as capacitors). A sweep of the extracted
   circuit at 16 points from 0.38 to 1.2 V, made once outside CI at tt with
   the former sheet_step deck, took 13 CPU minutes and lay within 0.4 ps a
   step of the table at the ten points that both hold, so it is not run for
   every corner.

.. figure:: sc_array_layout.png

   Drawn layout of sc_array, from ``layout/sc_array.py``.

Application notes
-----------------

Input common mode
~~~~~~~~~~~~~~~~~

The buffer is a source follower, so its output sits one gate-source voltage
below vin, and that voltage moves with process and temperature. The system
must set the DC level of vin so that the trunk sits at 0.26 V, the centre of
the cell span, and the 250 mV span is then taken about that level. In the
testbenches the level is found by a DC sweep in the same deck. The block
benches (bw, noise and their sheet versions) use ``benches/centre_level.sp``,
which sweeps the source upward and then corrects the level by operating
points until the trunk is within 1 mV of 0.26 V. func and inl sweep the whole
circuit downward from 1.1 V and take the falling crossing, because an upward
sweep lost convergence at fs_cold. A system has no trunk to probe, so it can
set the level with its own offset control from the read-back of a record
taken with the input at rest, using the gain and offset of the chain below.

Read sequence
~~~~~~~~~~~~~

Reads must wait for held, and the first read must start at least 10 ns after
it. Exactly one rsel is raised at a time, for 15 ns, and vout is sampled at
the end of the slot. The order of the reads is free, because a read depends
little on the previous one (read_memory row), and a record's first read does
not depend on the previous record (record_memory row). Reads may follow each
other directly or after any pause: while no rsel is high, vout waits at the
centre read level, so a read after a pause gives the level of a read after a
read (read_pause row). All 32 cells are read in 480 ns back to back. rst_n is
then pulsed low to clear held and return the memory to writing. While
writing, vout is held at vss.

Calibration
~~~~~~~~~~~

A read-back level is the input through the buffer, the cell and its follower,
so it carries the chain's gain (0.786 at tt in func, in the run at 01eaa8f)
and an offset, both of which move with the corner. Gain and offset can be calibrated by recording
two known DC input levels and fitting a line for each cell. The sampling
instants follow the clock edge, the step set by vctrl and each cell's own
delay, and can be calibrated from a recorded edge of known time. The waveform
model carries these terms (gain, offset and curvature of the write and the
read, the offset of each cell, the step and latency against vctrl, the
aperture, the tracking time constant and the memory of the previous frame),
fitted at each corner from a training run of the whole circuit and three block
runs. The document Waveform model describes
them and how they are fitted, and its parameters are the starting point for a
system's own calibration.
