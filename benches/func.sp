gavel-strobe func: two records, stopped for the earliest and the latest window, every cell read back
.include ../circuits/gavel_strobe.spice

* Levels come within 0.3 mV of a run at reltol 1e-4 (func at tt) in two thirds of its time.
* dltune, which judges the mean step, keeps the tighter setting.
.option reltol=3e-4

.param tclk = 32n
.param thigh = 12.8n
.param tedge = 0.2n
.param tfirst = 4n
.param tslot = 15n
* held follows its clock edge by 0.4 to 0.6 ns, so the first read starts at least 10 ns after it
.param tafter = 10.8n
.param tstop_early = {tfirst + 1*tclk + thigh - 1n}
.param tread_early = {tfirst + 5*tclk + tafter}
.param trearm = {tread_early + 32*tslot}
.param tstop_late = {tfirst + 20*tclk + thigh + 1n}
.param tread_late = {tfirst + 25*tclk + tafter}
.param tend = {tread_late + 32*tslot}
.csparam supply = {vdd}
.csparam tclk = {tclk}
.csparam tslot = {tslot}
.csparam tstop_early = {tstop_early}
.csparam tstop_late = {tstop_late}
.csparam tread_early = {tread_early}
.csparam tread_late = {tread_late}
.csparam tend = {tend}

vdd vdd 0 {vdd}
vcontrol vctrlsrc 0 0.6
rcontrol vctrlsrc vctrl 1k

* input through 50 ohm
vin vinsrc 0 pwl(0 0.8 1u 0.8)
rin vinsrc vin 50

* clock, stop and reset
* The first stop rises 1 ns before the falling clock edge of the second frame, which gives
* the earliest window. rst_n is pulsed low for 1 ns right after the last read of that
* record, and the second stop rises 1 ns after the next falling edge, which gives the
* latest window, on the first wave after the re-arm.
vclk clksrc 0 pulse(0 {vdd} {tfirst} {tedge} {tedge} {thigh - tedge} {tclk})
rclk clksrc clk 50
vstop stopsrc 0 pulse(0 {vdd} {tstop_early} {tedge} {tedge} 8n {tstop_late - tstop_early} 2)
rstop stopsrc stop 50
vrst rstsrc 0 pwl(0 0 2n 0 2.2n {vdd} {trearm} {vdd} {trearm + 0.2n} 0 {trearm + 1.2n} 0 {trearm + 1.4n} {vdd})
rrst rstsrc rst_n 50

* every cell of each record in one order, the first read 10 ns after held: a low cell
* next to a high one, guards last
vrsel0 rselsrc0 0 pulse(0 {vdd} {tread_early + 1*tslot} 0.3n 0.3n 14.1n {tread_late - tread_early} 2)
rrsel0 rselsrc0 rsel0 100
vrsel1 rselsrc1 0 pulse(0 {vdd} {tread_early + 3*tslot} 0.3n 0.3n 14.1n {tread_late - tread_early} 2)
rrsel1 rselsrc1 rsel1 100
vrsel2 rselsrc2 0 pulse(0 {vdd} {tread_early + 5*tslot} 0.3n 0.3n 14.1n {tread_late - tread_early} 2)
rrsel2 rselsrc2 rsel2 100
vrsel3 rselsrc3 0 pulse(0 {vdd} {tread_early + 18*tslot} 0.3n 0.3n 14.1n {tread_late - tread_early} 2)
rrsel3 rselsrc3 rsel3 100
vrsel4 rselsrc4 0 pulse(0 {vdd} {tread_early + 19*tslot} 0.3n 0.3n 14.1n {tread_late - tread_early} 2)
rrsel4 rselsrc4 rsel4 100
vrsel5 rselsrc5 0 pulse(0 {vdd} {tread_early + 0*tslot} 0.3n 0.3n 14.1n {tread_late - tread_early} 2)
rrsel5 rselsrc5 rsel5 100
vrsel6 rselsrc6 0 pulse(0 {vdd} {tread_early + 2*tslot} 0.3n 0.3n 14.1n {tread_late - tread_early} 2)
rrsel6 rselsrc6 rsel6 100
vrsel7 rselsrc7 0 pulse(0 {vdd} {tread_early + 20*tslot} 0.3n 0.3n 14.1n {tread_late - tread_early} 2)
rrsel7 rselsrc7 rsel7 100
vrsel8 rselsrc8 0 pulse(0 {vdd} {tread_early + 21*tslot} 0.3n 0.3n 14.1n {tread_late - tread_early} 2)
rrsel8 rselsrc8 rsel8 100
vrsel9 rselsrc9 0 pulse(0 {vdd} {tread_early + 7*tslot} 0.3n 0.3n 14.1n {tread_late - tread_early} 2)
rrsel9 rselsrc9 rsel9 100
vrsel10 rselsrc10 0 pulse(0 {vdd} {tread_early + 9*tslot} 0.3n 0.3n 14.1n {tread_late - tread_early} 2)
rrsel10 rselsrc10 rsel10 100
vrsel11 rselsrc11 0 pulse(0 {vdd} {tread_early + 22*tslot} 0.3n 0.3n 14.1n {tread_late - tread_early} 2)
rrsel11 rselsrc11 rsel11 100
vrsel12 rselsrc12 0 pulse(0 {vdd} {tread_early + 23*tslot} 0.3n 0.3n 14.1n {tread_late - tread_early} 2)
rrsel12 rselsrc12 rsel12 100
vrsel13 rselsrc13 0 pulse(0 {vdd} {tread_early + 4*tslot} 0.3n 0.3n 14.1n {tread_late - tread_early} 2)
rrsel13 rselsrc13 rsel13 100
vrsel14 rselsrc14 0 pulse(0 {vdd} {tread_early + 6*tslot} 0.3n 0.3n 14.1n {tread_late - tread_early} 2)
rrsel14 rselsrc14 rsel14 100
vrsel15 rselsrc15 0 pulse(0 {vdd} {tread_early + 24*tslot} 0.3n 0.3n 14.1n {tread_late - tread_early} 2)
rrsel15 rselsrc15 rsel15 100
vrsel16 rselsrc16 0 pulse(0 {vdd} {tread_early + 25*tslot} 0.3n 0.3n 14.1n {tread_late - tread_early} 2)
rrsel16 rselsrc16 rsel16 100
vrsel17 rselsrc17 0 pulse(0 {vdd} {tread_early + 11*tslot} 0.3n 0.3n 14.1n {tread_late - tread_early} 2)
rrsel17 rselsrc17 rsel17 100
vrsel18 rselsrc18 0 pulse(0 {vdd} {tread_early + 13*tslot} 0.3n 0.3n 14.1n {tread_late - tread_early} 2)
rrsel18 rselsrc18 rsel18 100
vrsel19 rselsrc19 0 pulse(0 {vdd} {tread_early + 26*tslot} 0.3n 0.3n 14.1n {tread_late - tread_early} 2)
rrsel19 rselsrc19 rsel19 100
vrsel20 rselsrc20 0 pulse(0 {vdd} {tread_early + 27*tslot} 0.3n 0.3n 14.1n {tread_late - tread_early} 2)
rrsel20 rselsrc20 rsel20 100
vrsel21 rselsrc21 0 pulse(0 {vdd} {tread_early + 8*tslot} 0.3n 0.3n 14.1n {tread_late - tread_early} 2)
rrsel21 rselsrc21 rsel21 100
vrsel22 rselsrc22 0 pulse(0 {vdd} {tread_early + 10*tslot} 0.3n 0.3n 14.1n {tread_late - tread_early} 2)
rrsel22 rselsrc22 rsel22 100
vrsel23 rselsrc23 0 pulse(0 {vdd} {tread_early + 28*tslot} 0.3n 0.3n 14.1n {tread_late - tread_early} 2)
rrsel23 rselsrc23 rsel23 100
vrsel24 rselsrc24 0 pulse(0 {vdd} {tread_early + 29*tslot} 0.3n 0.3n 14.1n {tread_late - tread_early} 2)
rrsel24 rselsrc24 rsel24 100
vrsel25 rselsrc25 0 pulse(0 {vdd} {tread_early + 15*tslot} 0.3n 0.3n 14.1n {tread_late - tread_early} 2)
rrsel25 rselsrc25 rsel25 100
vrsel26 rselsrc26 0 pulse(0 {vdd} {tread_early + 17*tslot} 0.3n 0.3n 14.1n {tread_late - tread_early} 2)
rrsel26 rselsrc26 rsel26 100
vrsel27 rselsrc27 0 pulse(0 {vdd} {tread_early + 30*tslot} 0.3n 0.3n 14.1n {tread_late - tread_early} 2)
rrsel27 rselsrc27 rsel27 100
vrsel28 rselsrc28 0 pulse(0 {vdd} {tread_early + 31*tslot} 0.3n 0.3n 14.1n {tread_late - tread_early} 2)
rrsel28 rselsrc28 rsel28 100
vrsel29 rselsrc29 0 pulse(0 {vdd} {tread_early + 12*tslot} 0.3n 0.3n 14.1n {tread_late - tread_early} 2)
rrsel29 rselsrc29 rsel29 100
vrsel30 rselsrc30 0 pulse(0 {vdd} {tread_early + 14*tslot} 0.3n 0.3n 14.1n {tread_late - tread_early} 2)
rrsel30 rselsrc30 rsel30 100
vrsel31 rselsrc31 0 pulse(0 {vdd} {tread_early + 16*tslot} 0.3n 0.3n 14.1n {tread_late - tread_early} 2)
rrsel31 rselsrc31 rsel31 100

xtop vdd 0 vin clk stop rst_n vctrl
+ rsel0 rsel1 rsel2 rsel3 rsel4 rsel5 rsel6 rsel7 rsel8 rsel9 rsel10 rsel11 rsel12 rsel13 rsel14 rsel15 rsel16 rsel17 rsel18 rsel19 rsel20 rsel21 rsel22 rsel23 rsel24 rsel25 rsel26 rsel27 rsel28 rsel29 rsel30 rsel31
+ vout held gavel_strobe
cload vout 0 1p

.control
set num_threads=1
save v(xtop.trunk)
let half = 0.5 * supply

* input level for the centre of the cell span
* The fallback pseudo-transient steps 10 ns, because at ss_cold the default 100 ns step
* ends with a timestep too small.
optran 1 1 1 10n 10u 0
* The sweep runs downward and takes the falling crossing. Upward from 0.5 V it lost
* convergence near 0.6 V at fs_cold, and the first point can come from a transient
* operating point that is off the curve.
dc vin 1.1 0.5 -0.02
meas dc vcm when v(xtop.trunk)=0.26 fall=1
let vlow = vcm - 0.125
let vhigh = vcm + 0.125
meas dc trunk_low find v(xtop.trunk) at=$&vlow
meas dc trunk_high find v(xtop.trunk) at=$&vhigh
let min_swing = 0.5 * (trunk_high - trunk_low)
echo "written_swing min_swing" > func_swing.txt
echo "0.25 $&min_swing" >> func_swing.txt
set vlow = "$&vlow"
alter @vin[pwl] = [ 0 $vlow 1e-6 $vlow ]

* Operating points from here on come from a pseudo-transient alone. Newton, gmin and
* source stepping fail at the cold corners and cost minutes before it runs anyway.
optran 0 0 0 10n 10u 0

set vctrl_save = ( v(clk) v(xtop.s0) v(xtop.s31) v(xtop.last) )
set vctrl_source = vcontrol
set vctrl_first = xtop.s0
set vctrl_final = xtop.s31
set vctrl_end = xtop.last
* A try whose step is within 5 ps of 1.0 ns, the half-width of the step_tuning row, is
* taken as it is. The levels do not depend on the step to that degree, and at most corners
* this saves one whole-circuit try.
set vctrl_tolerance = 5e-12
.endc

.include vctrl_search.sp

.control
* timing of both waves of the chosen try
* A wave launched from idle, after the operating point or a re-arm, has a latency and step
* of its own, so each frame is placed with the timing of its kind.
meas tran tedge1 when v(clk)=$&half rise=1
meas tran tedge2 when v(clk)=$&half rise=2
meas tran tsample1 when v(xtop.s0)=$&half fall=1
meas tran tsample2 when v(xtop.s0)=$&half fall=2
meas tran tfinal1 when v(xtop.s31)=$&half fall=1
let latency_idle = tsample1 - tedge1
let latency_steady = tsample2 - tedge2
let step_idle = (tfinal1 - tsample1) / 31
set tedge1 = "$&tedge1"
set latency_idle = "$&latency_idle"
set latency_steady = "$&latency_steady"
set step_idle = "$&step_idle"

* three frames on the grid of their waves, the span ends in every segment
* The first two waves hold the opposite and the judged frame of the first record. The
* second record is the first wave after the re-arm, 21 periods after the first wave, and
* its cells then still hold the first record, which is its opposite.
* Each level change starts just after the cell before it has sampled. That cell and the
* next are guards, so every judged cell settles for about 2.5 ns, 5.5 time constants
* at 350 MHz. With one guard the next cell read 2.1% of the swing off at ss.
compose change values 3 7 11 15 19 23 27 3 7 11 15 19 23 27 3 7 11 15 19 23 27
compose frame values 0 0 0 0 0 0 0 1 1 1 1 1 1 1 21 21 21 21 21 21 21
compose after values 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1
let pattern = vector(88)
let pattern[0] = 0
let pattern[1] = $vlow
let n = 0
while n < 21
  let launch = $tedge1 + frame[n] * tclk
  if frame[n] eq 1
    let start = launch + $latency_steady + (change[n] - 1) * $vctrl_step + 0.15e-9
  else
    let start = launch + $latency_idle + (change[n] - 1) * $step_idle + 0.15e-9
  end
  let pattern[4*n + 2] = start
  let pattern[4*n + 3] = $vlow + 0.25 * (1 - after[n])
  let pattern[4*n + 4] = start + 0.4e-9
  let pattern[4*n + 5] = $vlow + 0.25 * after[n]
  let n = n + 1
end
let pattern[86] = 2e-6
let pattern[87] = $vlow + 0.25
alter @vin[pwl] = pattern

* write, stop, hold and read, twice
save v(clk) v(vout) v(held) v(xtop.s0) v(xtop.s31) i(vdd)
tran 0.5n $&tend 0 5n

* power over one frame of writing, which holds the tail of the first wave and the head of
* the second
let write_from = $tedge1 + tclk
let write_to = write_from + tclk
meas tran supply_current avg i(vdd) from=$&write_from to=$&write_to
let power_mw = -1000 * supply_current * supply
echo "power_mw = $&power_mw"
echo "vctrl_v = $vctrl_v"

* held, the first read and the window of each record
* Records are numbered 1 (earliest window) and 2 (latest window).
echo "record stop held first_read first_sample" > func_held.txt
meas tran theld1 when v(held)=$&half rise=1
meas tran theld2 when v(held)=$&half rise=2
meas tran tcell1 when v(xtop.s0)=$&half fall=2
meas tran tcell2 when v(xtop.s0)=$&half fall=3
let stop1 = tstop_early + 0.1e-9
let stop2 = tstop_late + 0.1e-9
let read1 = tread_early + 0.15e-9
let read2 = tread_late + 0.15e-9
echo "1 $&stop1 $&theld1 $&read1 $&tcell1" >> func_held.txt
echo "2 $&stop2 $&theld2 $&read2 $&tcell2" >> func_held.txt
meas tran tframe1 when v(xtop.s31)=$&half fall=2
meas tran tframe2 when v(xtop.s31)=$&half fall=3
let frame_step_early_ns = (tframe1 - tcell1) / 31 * 1e9
let frame_step_late_ns = (tframe2 - tcell2) / 31 * 1e9
echo "frame_step_early_ns = $&frame_step_early_ns"
echo "frame_step_late_ns = $&frame_step_late_ns"

* read-back, the second record with the pattern inverted
compose order values 5 0 6 1 13 2 14 9 21 10 22 17 29 18 30 25 31 26 3 4 7 8 11 12 15 16 19 20 23 24 27 28
compose kind values 1 1 1 2 2 0 0 2 2 1 1 2 2 0 0 2 2 1 1 2 2 0 0 2 2 1 1 2 2 0 0 0
echo "record cell kind read" > func_reads.txt
foreach record 1 2
  if $record eq 1
    let reads_from = tread_early
  else
    let reads_from = tread_late
  end
  let k = 0
  while k < 32
    let cell = order[k]
    let sample = reads_from + k * tslot + 14.4e-9
    meas tran level find v(vout) at=$&sample
    let what = kind[cell]
    if $record eq 2 and what lt 2
      let what = 1 - what
    end
    echo "$record $&cell $&what $&level" >> func_reads.txt
    let k = k + 1
  end
end
.endc
.end
