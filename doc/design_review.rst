Design review
=============

The plan was reviewed before design work by reviewers who had no part in it.
They worked concrete cases through the plan by hand and reported only faults
that they could show. A second reading of the plan and the specification
added four cases, found by reading only. Every finding below was taken into
the plan, and each names the bench or run that covers it. Where that bench is
not built yet, the finding is listed in ``signoff/pending``.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix or reason
     - Covered by
   * - 1
     - The hold-node leakage budget was 4 pA, although 200 fF and 10 mV in
       500 ns allow 4 nA. A follower kept small enough for 4 pA is below
       threshold at ss_cold with the cell at 0.36 V and cannot settle col
       to 0.5 mV in 15 ns into 1 pF.
     - serious
     - The budget is 4 nA (switch 1 nA, follower gate 1 nA, margin 2 nA).
       The follower is a long device of several square microns.
     - func at tt, with a low cell read just before every high cell; droop
       at 125 C (every corner).
   * - 2
     - A fast end of 0.6 ns a stage at tt becomes about 1.0 to 1.17 ns at
       ss, so no vctrl gives a 1.0 ns step there.
     - serious
     - Control range 0.45 to 1.9 ns at tt, at most 0.95 ns at ss and at
       least 1.1 ns at ff. The delay table covers all five corners.
     - dltune at every corner.
   * - 3
     - A joining cell still holds the previous frame and kicks the segment
       while its neighbours track (up to 4.7 mV with 190 ohm of shared
       path). A join edge that reaches its switch before the sampling edge
       of the same tap puts the whole kick into the sample.
     - serious
     - Shared path under a tenth of the cell branch. Every joining path is
       at least one gate slower than the sampling path on the same tap.
     - func with opposite patterns in its two frames; the rows join_order
       and group_order on dltune, which measures every join against the
       sampling edge of the same tap. The model's write memory coefficient,
       fitted at every corner from a two-frame array run, and the model
       bench's pulse, written after a frame at another level.
   * - 4
     - held could rise one wave early (while a second wave still tracks) or
       never (a last edge sampled on the rising clock).
     - serious
     - held rises three clock periods after the launch gate closes, longer
       than the slowest line. Stop is captured on its own edge and
       resolved on clk. rst_n clears both.
     - the row held_timing on func; the row launch_gate on wctl_phase,
       which runs the mapped logic as transistors with the stop at eight
       clock phases, a short pulse, a second stop and a re-arm after held;
       the row logic_bench on wctl_bench, the logic testbench, which adds a
       low rst_n while writing, before held and after held, with the clock
       low and high.
   * - 5
     - The switch's overdrive was argued from the buffer's threshold,
       which the bench removes by re-centring the input. A 2 um switch is
       2.05 kOhm at ss and misses the tracking time constant.
     - serious
     - The switch is sized from the MOS tables at ss and ss_cold with the
       source at 0.36 V, and its diffusion and the follower gate count in
       the hold node.
     - bw at every corner.
   * - 6
     - A droop figure from one read against the written level contains
       the pedestal and column coupling.
     - moderate
     - Each measured cell is read right after held and again 500 ns after
       the stop with the same select timing.
     - droop.
   * - 7
     - A segment that floats in hold between off switches whose far side
       moves was never exercised.
     - moderate
     - The droop bench holds the input at the bottom of the span after the
       stop and has one mixed segment. Inputs beyond the span are left for
       a run outside CI.
     - droop; droop with the input 0.1 V beyond either end after the stop,
       outside CI, gives at most 9.18 mV (ff, below the span).
   * - 8
     - The worst of 30 step-mismatch samples is about 1.26 times the rms,
       and length mismatch adds about 11 ps a step at 0.13 um.
     - moderate
     - 18 ps a step at tt, starving devices at least 0.5 um long.
     - tstep with 30 samples at tt. The same run at ss_cold, outside CI,
       gives 22.8 ps for the worst sample.
   * - 9
     - CI time did not add up with several searches of several transients
       and faults at every corner.
     - moderate
     - A secant search from the delay table, one wave a try; each bench
       simulates only the frames it needs; faults aim at short rows.
     - The CPU table in the README.
   * - 10
     - A buffer sink near inversion coefficient 2.5 loses about 5% of its
       current at 0.15 V and 125 C, about 1% INL by itself.
     - moderate
     - The sink runs at low inversion coefficient with at most 0.1 V of
       saturation voltage at 125 C.
     - inl at ss.
   * - 11
     - With col floating high while writing, every follower is inverted
       and adds its gate to the hold node.
     - moderate
     - ro_bias holds col at vss and its source off while held is low.
       The inl bench captures five records along a slow ramp instead of
       reading while writing.
     - bw (col at vss as in writing); inl.

Second reading
--------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix or reason
     - Covered by
   * - A
     - With two synchroniser stages on the rising clock, the record starts
       two to three periods after the stop, so the echo that raised the
       stop is overwritten.
     - serious
     - The captured stop is resolved by one flip-flop on the falling clock
       edge, which leaves half a period to resolve, and the gate blocks the
       next rising edge. The record is the wave launched at the last passed
       edge, which lies within 16 ns of the stop on either side.
     - func places its stop 9.3 ns after the launch of its second frame and
       checks that this frame, present at the stop, is read back;
       wctl_phase checks the last passed edge at eight stop phases.
   * - B
     - Both droop reads follow held, so loss between the sampling edge and
       held (a group switch pushing its floating segment below vss) is
       never seen.
     - serious
     - droop_mv adds the hold node's own change from just after its
       sampling edge to just before held rises, with col at vss.
     - droop, from the first schematic, at 125 C.
   * - C
     - A start-up bench that only ramps the supply in 100 ns can kick a
       dead reference into life through parasitic capacitance, and a
       current stuck low can count as settled.
     - moderate
     - The startup bench also starts from the zero-current state with the
       supply already up, and measures both runs against the working
       current found from an operating point of the working state.
     - startup at every corner.
   * - D
     - Group enables taken as tap 8g-5 high and tap 8g+8 low depend on the
       clock's high time, so a short high time opens a group before its
       last cell samples.
     - moderate
     - Each group enable is a reset-dominant latch set by tap 8g-5 and
       reset by tap 8g+8. The clock's high time is specified as 12.8 to
       19.2 ns.
     - func runs at the shortest high time. At the longest, outside CI,
       func reads every cell right at tt, ss and ff.

First circuit
-------------

The first whole circuit was read, netlists, decks and records, at all five
corners on the schematic, and a new user started the project from a clean
clone. Scratch decks at tt measured the read memory and the first frame of
the inl bench.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix or reason
     - Covered by
   * - 12
     - A read carried 2.4 to 2.5% of the previous read's level at the end
       of its slot, and the follower drains carried the last read's col
       level into the next record, so the first frame after start-up read
       7 mV higher than later ones.
     - serious
     - The readout source and its diode are 1:1 (320 um by 0.5 um each),
       so the mirror gate settles in about a nanosecond. Each cell grounds
       its follower drain while its segment's group enable is high, so every
       sample is taken with the drain at vss. Grounding the unselected
       drains during a read was not taken, because the followers then act
       as a minimum selector.
     - readmem at every corner, with the rows read_memory and
       record_memory (at most 0.2% each); the model's read memory
       coefficient, fitted at every corner.
   * - 13
     - The inl bench judged the first frame after the operating point,
       which read 17 mV above the next capture against about 24 mV for
       every later step.
     - serious
     - Every level-measuring bench first wrote, stopped, read every cell
       and re-armed before the frame that it judged. Since finding 22 the
       circuit starts every frame and every read from one state, and the
       benches judge the first frame after the operating point. inl prints
       the step of each capture.
     - inl at every corner.
   * - 14
     - The vctrl search started every corner from the tt row of the delay
       table, so three tries ended at 1.0087 ns at ss.
     - serious
     - One search starts from the delay table's row for the run's own
       condition, told by its supply, temperature and kit parameters, and
       takes its slope from its own tries after the first.
     - dltune at every corner (step_tuning).
   * - 15
     - func wrote only 0.1 V about the centre and counted a cell wrong
       only beyond 10% of the swing.
     - moderate
     - func writes the span ends and counts a cell wrong beyond 2% of the
       written swing from the level that the chain's gain and offset
       predict.
     - func at every corner.
   * - 16
     - startup ran ro_bias with loads that were not the top level's, so
       vbn's 47 pF decoupling was never charged.
     - moderate
     - startup runs the top level and waits for both the readout current
       and the buffer output.
     - startup at every corner.
   * - 17
     - The README and comments gave figures that no run made (follower
       length, readout current, inversion coefficient).
     - moderate
     - Figures in comments and the README come from named runs.
     - The README's results table, and the datasheet's tables, made from
       a named run.
   * - 18
     - The buffer's sink and its 47 pF decoupling take most of the power
       and area.
     - moderate
     - The decoupling is kept for the bandwidth, not for the noise. Without
       it the noise changes by under 3% (388 against 381 uV at tt), but bw
       falls to 310 MHz at ss and 289 MHz at ss_cold, below the
       specification's 350 MHz, because trunk pulls vbn through the sink's
       overlap.
     - The noise and bw runs without the decoupling in the runs outside CI.
       The datasheet gives power and area per block (func at tt).
   * - 19
     - The main job's plot had two autoscaled axes and hid the chain's gain
       and offset.
     - moderate
     - One input-referred axis, the input as a line and the samples as
       points.
     - ``make pulse`` (doc/model_pulse_tt.png, transistors and model on
       one input-referred axis).
   * - 20
     - The whole CI run took 55 minutes on 8 cores.
     - moderate
     - Benches simulate only what their figure needs. inl takes five
       captures that read eight cells each. tstep measures a sample as it
       is when its mean step lies within 2% of 1.0 ns, so most samples need
       one wave. The level benches and tstep run at reltol 3e-4, and the
       level benches let the step grow to 5 ns while nothing moves. The
       planted delay-line fault is caught by segment_join in dltune in
       place of function_tt. CI still takes longer than 30 minutes, which is
       listed with its figure.
     - The CPU table in the README and CI's own time.
   * - 21
     - The same search stood pasted in six decks.
     - moderate
     - One definition, benches/vctrl_search.sp, is included by every deck
       that needs a 1.0 ns step.
     - dltune, tstep, func, inl and droop.

Drawn circuit
-------------

The landed design was read as at a design review (every circuit, the benches
of every binding row, the model bench, the layout script and the extracted
array), by reading and hand calculation. Scratch copies of readmem and
array_hold, and bw on the extracted array with the trunk's computed
resistance inserted, measured the cases below. Findings 27, 28 and 32 concern
the waveform model and the tracking across the span, and are listed in
``signoff/pending`` until the model's rework covers them.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix or reason
     - Covered by
   * - 22
     - The first read after held and a read after a pause were never
       judged, because every level bench read a warm-up cell first. col
       starts at vss when held rises and drifts toward vdd while no cell is
       selected, so a top cell read 10 ns after held came out 51.6 mV low at
       ss_cold, and a read after a 100 ns or 1 us pause 0.66 to 0.72 mV high
       at tt.
     - serious
     - While no select line is high, a clamp follower with its gate on the
       park level carries the readout current, so col waits at the centre
       read level with the source saturated. A precharge of about 3 ns
       brings col up from vss when held rises. The any-read signal is a
       wired NOR of the select lines in ro_bias, pulled up by a PMOS whose
       gate is on vss. The warm-up reads are gone from func, inl and droop.
     - readmem at every corner: the first read 10 ns after held and reads
       after 100 ns and 1 us pauses, at both ends of the span, against the
       same cell read back to back (own row read_pause, at most 0.5 mV).
       func, inl and droop read with no warm-up.
   * - 23
     - trunk, col and each segment were single thin Metal2 tracks (about 88,
       85 and 30 Ohm), which the capacitance-only extraction hides. With the
       trunk's resistance inserted, bw fell to 344 MHz at ss.
     - serious
     - trunk, col and the segments are drawn as wide stacked straps fed near
       their middle: 1.9 Ohm from the trunk's feed to the farthest group
       switch, 2.8 Ohm along a segment, 0.73 Ohm along col plus 3.1 Ohm in
       each cell's own riser. The notes of the layout folder list every long
       track with its squares and resistance. The extraction stays
       capacitance only.
     - bw at ss and ss_cold and readmem at ss_cold on the extracted array
       with each track's computed resistance inserted, outside CI, for the
       old and the new drawing (Runs outside CI, section Track resistance).
       func prints the spread of the cells' read offsets at every corner.
   * - 24
     - Held cells leaked through their switches once the input left the
       span after the stop, because the floating segments followed trunk
       through the off group switches: 82 mV of droop at ff and 125 C with
       trunk at 0 V, on the array alone.
     - serious
     - A segment that is not joined is parked at vpark by a 1 um NMOS driven
       by the inverse of its group enable, drawn beside its group switch.
     - droop with the input after the stop in the span, at its bottom,
       0.25 V below it and at 0 V, and array_hold with trunk at the top, at
       the bottom and at 0 V, every corner at 125 C.
   * - 25
     - The record's window against the stop moves by a whole clock period
       with the stop's phase, and the documents did not say so.
     - serious
     - The README and the datasheet give the window as a function of the
       stop's phase and the clock's high time, and name a stop synchronous
       with the clock as the supported use.
     - func stops 1 ns before and 1 ns after a falling clock edge (the
       earliest and the latest window) and reads both records back.
   * - 26
     - readmem judged a mid-span cell of a three-cell record, while the
       model's fit from full records gave a read memory of -0.30% at
       ss_cold.
     - serious
     - readmem writes every cell, its levels spread over the span, and
       reads each end of the span right after the other end, both ways.
       Design failures, section Bias and readout, gives the cause of the
       disagreement.
     - readmem at every corner (read_memory, record_memory).
   * - 27
     - model_agreement was judged on a whole-circuit run at reltol 3e-4,
       whose own spread (0.28 mV in func's levels) exceeded the miss at tt
       (0.04 mV).
     - moderate
     - The pulse run, and the training run that the write side is fitted
       from, take the configuration's reltol of 1e-4 and a 0.2 ns maximum
       step.
     - The model bench at every corner.
   * - 28
     - The model had one aperture for every level, and col is kicked at every
       group edge. The NMOS switch with 70 ps strobe edges moves its sampling
       instant by about 15 ps over the span, about 2 mV on a 200 mV, 1 ns
       edge.
     - moderate
     - The tracking time constant and the aperture follow the level
       (tau_level, aperture_level), fitted from frames of edges that the
       whole circuit writes with its own strobes and group edges, so the
       kicks on col and trunk are in the training frames. The read offset
       is set by reads of the training run's frozen frame, so the column's
       state after writing is in it too.
     - The model bench at every corner, which prints the fit's residual on
       the frames of edges (tracking_fit_mv_rms) and the error of the held
       levels of the judged frame (held_err_mv_rms).
   * - 29
     - A noise figure that rests on an rppd resistor needs the resistor to
       make noise in .noise.
     - moderate
     - An rppd of 1 um by 13.2 um gives 7.68 nV per root Hz at 10 kHz with
       the kit's models, against 7.57 for an ideal resistor. No action.
     - noise at every corner, which includes the reference's rppd.
   * - 30
     - The vctrl search tuned the first wave from idle, while the record is
       a steady-state wave, and the second wave came out 0.9955 ns at tt.
     - moderate
     - The search tunes the second of two waves launched 32 ns apart with the
       clock's high time, as the memory writes.
     - dltune at every corner (step_tuning and second_wave_step).
   * - 31
     - inl judged 8 of 32 cells.
     - moderate
     - The eight cells (0, 4, 9, 13, 18, 22, 27 and 31) take every place in
       a segment once and both ends of the array, and every segment twice.
       A run outside CI at ss on the schematic that read all 32 cells gave
       0.437 to 0.545%, with its worst cell, 22, among the eight. Reading 16
       cells a capture would need longer captures and more CPU time than the
       warm-up that was removed.
     - inl at every corner.
