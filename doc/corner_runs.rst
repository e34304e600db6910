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

The ff run at 125 C and 1.08 V used ``--corner ff --at temp=125 --at
vdd=1.08``. The startup runs were made with the 32 um follower, the
others before it.

Step mismatch at ss_cold
------------------------

tstep with 30 samples at ss_cold (``--corner ss_cold --samples 30``) gives
a worst sample of 22.8 ps rms and a mean of 16.3 ps, against the
specification's 30 ps at tt. The same run at tt gives 17.5 ps and 13.6 ps.

Buffer decoupling
-----------------

The 47 pF on vbn was removed in a copy of the project, and noise and bw
were run again. noise runs every corner at 125 C, so its ss and ss_cold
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

Not run yet
-----------

droop with the input 0.1 V beyond each end of the span after the stop, and
func with the clock high for 19.2 ns, have not been run. Both stand in
``signoff/pending``.
