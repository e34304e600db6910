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
signoff/gavel_strobe.toml) runs the training, timing, read and noise runs,
fits the parameters, then runs the whole circuit on the pulse of the
specification's model row and the same input, vctrl and stop through the
model. The whole circuit starts writing at its first clock edge after a reset,
with no record before the judged one. The judged frame is the fourth after the
reset and follows a frame held near the top of the span for its first 28
cells, so the write memory of joining cells is exercised. The pulse run takes
the configuration's reltol of 1e-4 and a 0.2 ns maximum step, and vctrl is the
training run's, so the step law's slope is fitted but not judged by this run.
err_mv_rms is the rms over the 32 cells of the difference between the
transistor and model reads, referred to the input through the model's gain.
The held levels of the judged frame are also probed on the hold nodes once the
frame has passed, which splits the error into the write side and the read side.
These probes and the strobe falls of the pulse run are printed for diagnosis
and feed no parameter.

The figures below come from
``signoff sim signoff/gavel_strobe.toml model --corner C --out build/signoff/wm_C``
for each corner C (extracted sc_array, schematic sf_buffer, delay_line and
ro_bias, wctl as its standard cells), run outside CI with up to five
simulations sharing the machine, with the fit of this version applied to
their simulations. The committed parameter files in ``model/parameters/``
come from the same fits.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - ss_cold
     - fs_cold
   * - err_mv_rms (mV)
     - 0.42
     - 0.74
     - 0.52
     - 0.75
     - 0.61
   * - held levels alone (mV rms)
     - 0.43
     - 0.74
     - 0.51
     - 0.74
     - 0.60
   * - tracking fit on the frames of edges (mV rms)
     - 0.65
     - 0.76
     - 0.83
     - 0.73
     - 0.69
   * - step settling fit (ps rms)
     - 0.36
     - 0.12
     - 0.54
     - 0.20
     - 0.22
   * - strobe instants of the judged frame (ps rms)
     - 11.5
     - 5.6
     - 17.0
     - 11.6
     - 7.2
   * - input noise (uV rms)
     - 297
     - 328
     - 280
     - 251
     - 261
   * - dr_db (dB)
     - 58.5
     - 57.6
     - 59.0
     - 60.0
     - 59.6
   * - training run CPU (s)
     - 895
     - 712
     - 1010
     - 833
     - 862
   * - timing, read and noise runs CPU (s)
     - 225
     - 194
     - 258
     - 234
     - 251
   * - pulse run CPU (s)
     - 465
     - 412
     - 488
     - 456
     - 460

The row's limit of 1 mV rms is met at every corner. The held levels carry
nearly all of the error, and the worst cell at ss and ss_cold (about 1.8 mV)
is cell 9, the first cell on the top of the pulse, where the buffer's slow
settling and the tracking law meet.

Three attempts were recorded before, the last at 1.04 mV at tt and 1.94 mV at
ss, with the write side fitted from an array run whose strobes were the timing
run's edges replayed as seven points. The attempts since are listed below; all
ran the pulse at reltol 1e-4.

Fourth attempt
   The write side was fitted from a training run of the whole circuit. Its
   strobes showed the step rising frame after frame (Design failures, section
   Delay line, Step settles after writing starts), so that one step for every
   frame put the instants of late cells over 100 ps off, and the tracking fit
   left 2.7 mV rms at tt. Not taken to the pulse.
Fifth attempt
   With the settling step and a tracking time constant and aperture that
   follow the level, the fit on the frames of edges left 0.69 mV at tt and
   0.78 mV at ss. The pulse gave 1.64 mV at tt and 1.31 mV at ss, because the
   read run, with its levels set on the hold nodes, read 1.2 and 0.8 mV below
   the whole circuit.
Sixth attempt
   Each cell got its own gain, the training run's last frame was frozen by a
   stop and set each cell's share of the later edges, and four reads of that
   frame set the read offset: 0.59 mV at tt, 0.77 mV at ss and 0.79 mV at
   fs_cold, but 2.42 mV at ss_cold, where the read run's operating point gave
   2% less read gain than the whole circuit, and 2.82 mV at ff, where cell 27
   alone was 7.1 mV off.
Seventh attempt
   The read run writes its levels through the cell switches after a
   pseudo-transient operating point and takes the droop after the hold nodes
   have settled. Cell 27 samples as the next frame's group 0 joins, a kick that
   frames written back to back carry and a frozen record never does, so it takes
   the shared gain and its offset from the frozen frame. These are the figures
   above.

Fitted values
-------------

The values below come from the same five runs.

.. list-table::
   :header-rows: 1

   * - Parameter
     - tt
     - ss
     - ff
     - ss_cold
     - fs_cold
   * - step_ref (ns)
     - 1.0234
     - 1.0074
     - 1.0252
     - 1.0115
     - 1.0177
   * - step_settle (%)
     - 2.64
     - 0.91
     - 3.29
     - 1.54
     - 2.38
   * - settle_tau (ns)
     - 358
     - 331
     - 187
     - 217
     - 280
   * - step_slope (1/(ns V))
     - 2.657
     - 1.159
     - 3.735
     - 2.238
     - 2.796
   * - latency_fixed (ns)
     - -0.033
     - 1.075
     - 0.396
     - 1.095
     - 0.299
   * - latency_steps
     - 6.325
     - 5.470
     - 5.767
     - 5.453
     - 6.158
   * - latency_settle (ps)
     - 127.7
     - 54.3
     - 199.4
     - 95.4
     - 128.8
   * - tau (ps)
     - 170.7
     - 286.4
     - 122.5
     - 234.7
     - 181.3
   * - tau_level (1/V)
     - 0.74
     - 1.77
     - -0.01
     - 1.74
     - 1.02
   * - aperture (ps)
     - -54.9
     - -80.5
     - -39.3
     - -78.3
     - -61.5
   * - aperture_level (ps/V)
     - -10.9
     - -77.7
     - -23.6
     - 19.3
     - -16.2
   * - centre (V)
     - 0.7984
     - 0.8150
     - 0.7776
     - 0.8541
     - 0.7920
   * - write_offset (V)
     - 0.2425
     - 0.2467
     - 0.2371
     - 0.2472
     - 0.2447
   * - write_gain
     - 0.8124
     - 0.7988
     - 0.8214
     - 0.8231
     - 0.8159
   * - write_curvature (1/V)
     - 0.036
     - 0.039
     - 0.051
     - 0.029
     - 0.033
   * - slow_fraction (%)
     - 2.54
     - 2.51
     - 2.92
     - 2.81
     - 2.83
   * - slow_tau (ns)
     - 23.2
     - 25.8
     - 23.2
     - 25.8
     - 23.2
   * - write_memory (%)
     - 0.307
     - 0.904
     - 0.288
     - 0.602
     - 0.372
   * - droop_rate (mV/us)
     - -0.141
     - -0.479
     - -0.129
     - -0.052
     - -0.062
   * - droop_level (1/us)
     - 0.00
     - 0.00
     - 0.00
     - 0.00
     - 0.00
   * - read_offset (V)
     - 0.8234
     - 0.8374
     - 0.8002
     - 0.8753
     - 0.8596
   * - read_gain
     - 0.9914
     - 0.9649
     - 1.0008
     - 0.9796
     - 0.9821
   * - read_curvature (1/V)
     - -0.014
     - -0.160
     - -0.001
     - -0.073
     - -0.068
   * - read_memory (%)
     - 0.005
     - 0.046
     - -0.009
     - 0.082
     - 0.021
   * - write_noise (uV)
     - 149
     - 162
     - 138
     - 128
     - 133
   * - read_noise (uV)
     - 189
     - 199
     - 183
     - 159
     - 163
