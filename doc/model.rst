Waveform model
==============

The waveform model (``model/model.py``) stands in for the transistors when a
system runs long records. Given the input waveform at the 50 ohm source, vctrl,
the clock and a stop time, it returns the 32 levels that the memory reads back
at vout, frame after frame. It needs numpy alone, and its parameters are fitted
at each corner by the model bench (``model/bench.py``) from a training run of the
whole circuit and three block runs, never typed in. The model assumes that the
memory starts writing at the clock's first edge and writes until the stop.

Equations
---------

Sampling instants
   The frame that a stop freezes is launched by the last rising clock edge
   before the first falling edge after the stop, which is the rule of the write
   control. Cell i samples at

   t_i = t_launch + latency + i * T + tap_offset_i

   where t_launch is the 50% point of that clock edge. Each wave kicks the
   starver bias of the delay line, so the step of a line that has just started
   writing is shorter than that of a line that has written for a long time, and
   the difference decays with settle_tau. With a = t_launch minus the first
   clock edge of writing,

   T = T_run * (1 - step_settle * exp(-a / settle_tau))

   latency = latency_fixed + latency_steps * T_run - latency_settle * exp(-a / settle_tau)

   and the long-running step follows vctrl as
   1/T_run = 1/step_ref + step_slope * (vctrl - vctrl_ref). Cell i joins its
   segment three steps before it samples.

Buffer
   The buffer's gain above a few MHz is short of its DC gain by slow_fraction,
   because trunk pulls the sink bias through the sink's overlap capacitance, and
   the shortfall recovers with slow_tau. The input x is therefore taken as

   x_b = x - slow_fraction * (x - x_slow)

   where x_slow is x through a pole at slow_tau.

Tracking
   The tracked level y follows x_b through one pole whose time constant grows
   with the level, because the switch's overdrive falls towards the top of the
   span:

   dy/dt = (x_b - y) / (tau * (1 + tau_level * (y - centre)))

   y starts from the cell's own sample of the previous frame at its join. The
   switch opens earlier at a higher level, so the held sample is y at

   t_i + aperture + aperture_level * (x(t_i) - centre)

Cell transfer
   A tracked level y is held as

   h = write_offset + write_gain * (y - centre) + write_curvature * (y - centre)^2 + write_cell_offset_i

   h is the level that a frozen frame keeps once its last strobe and group
   edges have passed, so each cell's share of those edges is in
   write_cell_offset.

Write memory
   A cell that joins still holds its sample of the previous frame and kicks the
   segment while the cell two taps ahead of it tracks, so

   h_i += write_memory * (h_prev,i+2 - h_i+2)

   for cells whose neighbour i+2 lies in the same segment.

Droop
   Between its sample and its read, a held level loses
   (droop_rate + droop_level * (h - hold_centre)) * t_hold.

Readout
   The read level is

   v = read_offset + read_gain * (h - hold_centre) + read_curvature * (h - hold_centre)^2

   and a read keeps read_memory of the difference between the read before it
   and read_offset. The first read of a record, and a read after a pause,
   has none, because the column clamp holds vout near read_offset while no
   cell is read. The readout has no offset per cell.

Noise
   Each held level gets a Gaussian draw of write_noise and each read one of
   read_noise. Both come from .noise and are estimates, because ngspice devices
   are silent in a transient. A call with a seed reproduces its noise, and a call
   with zero noise is exactly repeatable.

Parameters
----------

Every parameter is fitted at the run's own corner from four runs, in which
sc_array is the extracted layout and the other blocks are their schematics.

Training run (``benches/model_circuit.sp``)
   The whole circuit, as in the pulse run, writes eleven frames from its own
   delay line at the delay table's vctrl for a 1.0 ns step. Frames 1 to 5 are
   held at the centre, the top and the bottom of the span (each level twice,
   the first time after a level change), frames 6 to 8 carry edges between
   random levels every 2.25 ns, so that consecutive edges fall a quarter of a
   step later against the sampling instants (1 ns ramps in two frames, 0.3 ns
   in one), and frames 9 and 10 are at the centre. A stop freezes frame 10.
   The strobes and the hold nodes are probed.
Timing run (``benches/model_timing.sp``)
   The delay line with the write control's launch gate and the array as its
   load runs its first three frames at the training run's vctrl and at 20 mV
   more, each from its own operating point.
Read run (``benches/model_read.sp``)
   sf_buffer, sc_array and ro_bias, with the 32 hold nodes set across the
   span, rising with the cell, hold for 100 ns and then read the record in
   bit-reversed order and once more in the opposite order, so that every cell
   is read after two different cells.
Noise run (``benches/model_noise.sp``)
   finds the centre input level and runs .noise in track and in hold.

.. list-table::
   :header-rows: 1

   * - Name
     - Unit
     - Meaning
     - Fitted from
   * - vctrl_ref
     - V
     - vctrl of the training run, the delay table's point for a 1.0 ns step
     - training run
   * - step_ref, step_settle, settle_tau
     - s, 1, s
     - long-running step at vctrl_ref, its shortfall when writing starts, and
       the time constant of its settling
     - training run, frames 1 to 10
   * - step_slope
     - 1/(s V)
     - change of 1/step per volt of vctrl
     - timing run, frame 2 at both control points
   * - latency_fixed, latency_steps, latency_settle
     - s, 1, s
     - clock edge to the fall of s0: a fixed part, a number of long-running
       steps, and its shortfall when writing starts
     - training run, and the timing run for latency_steps
   * - tap_offset
     - s
     - fall of each strobe against the straight line from s0 to s31
     - training run, frames 1 to 10
   * - tau, tau_level
     - s, 1/V
     - time constant of the cell branch from the 50 ohm source to the hold
       capacitor at the centre, and its change per volt of level
     - training run, frames of edges
   * - aperture, aperture_level
     - s, s/V
     - lag of the effective sampling instant behind the 50% fall of the strobe
       at the centre, and its change per volt of input
     - training run, frames of edges
   * - centre
     - V
     - input level that puts the buffer output at 0.26 V
     - noise run
   * - write_offset, write_gain, write_curvature
     - V, 1, 1/V
     - held level against input at DC, about centre
     - training run, frames at three levels
   * - write_cell_offset
     - V
     - offset of each cell's held level, with its share of the frame's later
       edges
     - training run, frames at three levels and the frozen frame
   * - slow_fraction, slow_tau
     - 1, s
     - shortfall of the buffer's gain above a few MHz and its recovery
     - training run, frames after a level change
   * - write_memory
     - 1
     - held error per volt between the old and new level of the cell that joins two taps later
     - training run, frames after a level change
   * - hold_centre
     - V
     - mean held level at the centre input
     - training run
   * - droop_rate, droop_level
     - V/s, 1/s
     - loss of a held level at hold_centre, and its change per volt of level
     - read run, hold before held rises
   * - read_offset, read_gain, read_curvature
     - V, 1, 1/V
     - read level against held level, about hold_centre
     - read run
   * - read_memory
     - 1
     - change of a read per volt of the read before it, against read_offset
     - read run, from the difference of each cell's two reads
   * - write_noise, read_noise
     - V
     - rms noise of a held level and of a read, estimated from .noise
     - noise run

The fitted parameters of each corner are committed in
``model/parameters/CORNER.json``, generated by ``make pulse CORNER=C`` from the
model bench and never edited by hand. ``make model`` (or
``make model CORNER=ss``) runs the model on a long record with those files
alone, with no simulation.

Calibration from the parameters
-------------------------------

A system can remove most of the memory's static error with the fitted
parameters of its own corner.

Gain and offset
   The input-referred level of a read v is found by inverting the readout and
   the cell transfer in turn: h from v through read_offset, read_gain and
   read_curvature, then y from h through write_offset, write_gain,
   write_curvature and the cell's own write_cell_offset. Near the centre the
   chain's gain is write_gain times read_gain, and a first-order correction
   with that gain and the offsets leaves the curvature terms, which reach a few
   tenths of a percent of the span at the ends.

Timing
   The sampling instant of cell i follows from the clock edge that launched the
   frame, the step that vctrl sets and tap_offset. A time axis built from
   t_i + aperture, rather than from i times the nominal 1.0 ns, removes the bow
   of the line (tens of ps at tt) and the lag of the branch. A waveform that is
   slow against tau needs no further correction. For edges near 1 ns, the
   tracking pole can be removed by deconvolution with tau.

Droop and memory
   Droop is removed by adding the droop law times each cell's hold time, which
   is known from the read schedule. The write memory and the slow settling of
   the buffer act on the previous frame and on the last tens of ns of input, so
   they can only be removed by running the model itself over the record.

Agreement with the transistors
------------------------------

The model bench (``python3 model/bench.py``, bench model in
signoff/gavel_strobe.toml) runs the block runs, fits the parameters, then runs
the whole circuit on the pulse of the specification's model row and the same
input, vctrl and stop through the model. In the whole-circuit run sc_array is the
extracted layout, every other block its schematic, and wctl its standard cells.
The judged frame follows a frame held near the top of the span for its first 28
cells, so the write memory of joining cells is exercised. vctrl is the model's
own 1.0 ns point, so the run also tests the step law. err_mv_rms is the rms over
the 32 cells of the difference between the transistor and model reads, referred
to the input through the model's gain. The held levels of the judged frame are
also probed on the hold nodes, which splits the error into the write side and
the read side. These probes and the strobe falls of the pulse run are printed
for diagnosis and feed no parameter.

The figures below come from
``signoff sim signoff/gavel_strobe.toml model --corner C --out build/signoff/wm_model_C``
for each corner C, run outside CI with up to three simulations sharing the
machine, so the CPU times are somewhat longer than in CI alone.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - ss_cold
     - fs_cold
   * - err_mv_rms (mV)
     - 1.04
     - 1.94
     - 1.31
     - 1.91
     - 1.26
   * - held levels alone (mV rms)
     - 0.999
     - 1.81
     - 1.29
     - 1.78
     - 1.23
   * - strobe instants (ps rms)
     - 9.16
     - 9.93
     - 22.2
     - 11.3
     - 8.02
   * - triangle fit residual (mV rms)
     - 1.4
     - 2.34
     - 0.729
     - 2.36
     - 1.77
   * - dr_db (dB)
     - 58.6
     - 57.8
     - 59.2
     - 60.3
     - 59.9
   * - input noise (uV rms)
     - 293
     - 321
     - 274
     - 242
     - 253
   * - timing run CPU (s)
     - 236
     - 205
     - 280
     - 245
     - 233
   * - noise run CPU (s)
     - 5.9
     - 7.2
     - 6.2
     - 19.3
     - 58.8
   * - array run CPU (s)
     - 310
     - 304
     - 308
     - 307
     - 308
   * - pulse run CPU (s)
     - 712
     - 599
     - 770
     - 601
     - 609

The row's limit of 1 mV rms is missed at every corner, by 4% at tt and by about
a factor of two at ss and ss_cold. The held levels carry most of the error. At tt
the cells on the base of the pulse are held 0.5 to 1.7 mV below the model and
the cells on its top 0.3 to 1.0 mV below, cell 8 (on the rising edge) 2.4 mV
above. The first cell after the falling edge (cell 20) is 6.3 mV low at ss and
3.6 mV low at ss_cold, and cell 8 is 5.2 mV high at ss_cold, because the single
pole of the tracking model does not follow the edges there. The strobe instants
come within 6 to 15 ps of the whole circuit's at tt, and within 22 ps rms at ff.

Three attempts at tt are recorded. The first end-to-end run (scratch folder, not
kept) gave 4.97 mV, because the timing came from a first wave, whose latency and
tap offsets differ from a second wave's by up to 87 ps, and because the buffer's
slow settling was taken for write memory. With the timing from the second of two
waves after a quiet stretch, the slow settling in the model and the droop taken
before held rises, the second gave 1.08 mV (scratch folder, not kept), of which
0.90 mV rms came from the held levels and about 0.35 mV from a read gain that the
fit traded against the read memory. The third, with a frame ahead of the array
run's judged frames and its reads in bit-reversed order, is the tt run above,
1.04 mV, where the read side is within 0.2 mV. The rest is an offset of the held
levels between the array run, whose strobes are the timing run's edges replayed
as seven points through 50 ohm, and the whole circuit, together with the
single-pole tracking, whose fit leaves 1.4 mV rms on the triangle frame at tt.

Fitted values
-------------

The values below come from the same five runs. The block runs simulate the
extracted sc_array and the schematics of sf_buffer, delay_line (with the write
control's launch gate as standard cells) and ro_bias.

.. list-table::
   :header-rows: 1

   * - Parameter
     - tt
     - ss
     - ff
     - ss_cold
     - fs_cold
   * - step_ref (ns)
     - 1.0011
     - 1.0004
     - 0.9992
     - 0.9997
     - 0.9967
   * - step_slope (1/(ns V))
     - 2.835
     - 1.106
     - 3.956
     - 2.256
     - 2.929
   * - latency_fixed (ns)
     - 0.172
     - 0.578
     - 0.312
     - 0.341
     - 0.255
   * - latency_steps
     - 6.139
     - 5.947
     - 5.829
     - 6.178
     - 6.195
   * - tau (ps)
     - 158.9
     - 289.6
     - 109.8
     - 231.0
     - 168.4
   * - aperture (ps)
     - -67.4
     - -92.4
     - -49.8
     - -94.6
     - -78.1
   * - centre (V)
     - 0.7984
     - 0.8150
     - 0.7776
     - 0.8541
     - 0.7920
   * - write_offset (V)
     - 0.2431
     - 0.2473
     - 0.2377
     - 0.2479
     - 0.2455
   * - write_gain
     - 0.8129
     - 0.7995
     - 0.8228
     - 0.8230
     - 0.8162
   * - write_curvature (1/V)
     - 0.032
     - 0.034
     - 0.035
     - 0.028
     - 0.033
   * - slow_fraction (%)
     - 2.63
     - 2.55
     - 3.13
     - 2.93
     - 2.94
   * - slow_tau (ns)
     - 20.8
     - 25.8
     - 20.8
     - 23.2
     - 20.8
   * - write_memory (%)
     - 0.174
     - 0.875
     - 0.136
     - 0.561
     - 0.227
   * - droop_rate (mV/us)
     - 0.037
     - 0.666
     - -0.016
     - -0.014
     - -0.001
   * - droop_level (1/us)
     - 1.17
     - 3.38
     - 1.24
     - 0.75
     - 0.58
   * - read_offset (V)
     - 0.8085
     - 0.8206
     - 0.7860
     - 0.8652
     - 0.8483
   * - read_gain
     - 0.9919
     - 0.9750
     - 1.0002
     - 0.9853
     - 0.9863
   * - read_curvature (1/V)
     - -0.019
     - -0.094
     - -0.008
     - -0.054
     - -0.054
   * - read_memory (%)
     - -0.031
     - -0.104
     - -0.016
     - -0.302
     - -0.182
   * - write_noise (uV)
     - 149
     - 163
     - 139
     - 128
     - 133
   * - read_noise (uV)
     - 184
     - 194
     - 178
     - 150
     - 156
