Design failures
===============

Each failure met while the blocks were designed is kept here with its cause
and the fix that was taken. Figures are from schematic runs.

Sampling path
-------------

Bandwidth short at ss
   bw gave 310 MHz at ss. About 1 pF of gate-drain overlap on the buffer's
   sink let trunk pull vbn, which took 15% off the gain above a few MHz.
   A 47 pF NMOS decoupling capacitor on vbn inside sf_buffer brought bw to
   450 MHz at ss.

Buffer current 1.5 times too high
   With the real ro_bias the sink drew 4.7 mA at tt instead of about 3 mA.
   The sink had 10 um fingers against 5 um in the reference diode, and the
   narrow-width effect moves the current density by about 1.5 times
   between those finger widths. The sink is now drawn in 5 um fingers.

Upward read too slow with 40 uA
   An upward read was still 12 mV off after 15 ns at ss and 56 mV off at
   ss_cold. col carries about 2 pF, because the channels of the followers
   that are not selected are inverted and load it. A readout source near
   100 uA settles within 0.4 mV at ss.

Hold node floating in the noise bench
   In the hold operating point of the noise bench the floating hold node
   settled by leakage anywhere from 0.26 to 0.46 V. A 100 MOhm resistor
   from the hold node to the tracked level fixes the operating point. Its
   noise lies below 7 kHz, outside the integrated band.

gm/ID peak read high in the tables
   One-sided slopes at the ends of the sweep put the gm/ID peak 3% high,
   which the unit test showed. Second-order end slopes are used, and the
   peak is searched inside the sweep.
