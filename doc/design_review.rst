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
       sampling edge of the same tap. The model's memory coefficient is not
       built yet.
   * - 4
     - held could rise one wave early (while a second wave still tracks) or
       never (a last edge sampled on the rising clock).
     - serious
     - held rises three clock periods after the launch gate closes, longer
       than the slowest line. Stop is captured on its own edge and
       resolved on clk. rst_n clears both.
     - the row held_timing on func; the row launch_gate on wctl_phase,
       which runs the mapped logic as transistors with the stop at eight
       clock phases, a short pulse, a second stop and a re-arm after held.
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
     - droop; the overload run is not made yet and is listed.
   * - 8
     - The worst of 30 step-mismatch samples is about 1.26 times the rms,
       and length mismatch adds about 11 ps a step at 0.13 um.
     - moderate
     - 18 ps a step at tt, starving devices at least 0.5 um long.
     - tstep with 30 samples at tt. The ss_cold mismatch run is not made
       yet and is listed.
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
       The inl bench captures nine records along a slow ramp instead of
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
     - func runs at the shortest high time. A run at the longest high
       time is not made yet and is listed.
