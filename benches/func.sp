gavel-strobe func: two records, stopped for the earliest and the latest window, every judged cell read back
.include ../circuits/gavel_strobe.spice

* Levels come within 0.3 mV of a run at reltol 1e-4 (func at tt) in two thirds of its time.
* At 1e-3 the worst cell of func at ss_cold moved from 0.94 to 1.65% of the swing and inl
* at ss from 0.83 to 0.89%, so the level benches stay at 3e-4. dltune, which judges the
* mean step, keeps the tighter setting.
.option reltol=3e-4

.param tclk = 32n
.param thigh = 12.8n
.param tedge = 0.2n
.param tfirst = 4n
.param tslot = 15n
* held follows its clock edge by 0.4 to 0.6 ns, so the first read starts at least 10 ns after it
.param tafter = 10.8n
.param tstop_early = {tfirst + 1*tclk + thigh - 1n}
.param reads = 18
.param tread_early = {tfirst + 5*tclk + tafter}
.param tstop_late = {tfirst + 14*tclk + thigh + 1n}
.param trearm = {tstop_late - 3n}
.param tread_late = {tfirst + 19*tclk + tafter}
.param tend = {tread_late + reads*tslot}
.csparam supply = {vdd}
.csparam tclk = {tclk}
.csparam tslot = {tslot}
.csparam reads = {reads}
.csparam tstop_early = {tstop_early}
.csparam tstop_late = {tstop_late}
.csparam tread_early = {tread_early}
.csparam tread_late = {tread_late}
.csparam tend = {tend}

* one supply source a block
vsupply_buffer vdd_buffer 0 {vdd}
vsupply_line vdd_line 0 {vdd}
vsupply_array vdd_array 0 {vdd}
vsupply_bias vdd_bias 0 {vdd}
vsupply_logic vdd_logic 0 {vdd}
vcontrol vctrlsrc 0 0.6
rcontrol vctrlsrc vctrl 1k

* input through 50 ohm
vin vinsrc 0 pwl(0 0.8 1u 0.8)
rin vinsrc vin 50

* clock, stop and reset
* The first stop rises 1 ns before the falling clock edge of the second frame, which gives
* the earliest window. After the reads of that record rst_n is pulsed low for 1 ns, after a
* rising clock edge so that no wave is launched before the second stop. That stop rises 1 ns
* after the next falling edge, which gives the latest window, on the first wave after the
* re-arm.
vclk clksrc 0 pulse(0 {vdd} {tfirst} {tedge} {tedge} {thigh - tedge} {tclk})
rclk clksrc clk 50
vstop stopsrc 0 pulse(0 {vdd} {tstop_early} {tedge} {tedge} 8n {tstop_late - tstop_early} 2)
rstop stopsrc stop 50
vrst rstsrc 0 pwl(0 0 2n 0 2.2n {vdd} {trearm} {vdd} {trearm + 0.2n} 0 {trearm + 1.2n} 0 {trearm + 1.4n} {vdd})
rrst rstsrc rst_n 50

* the judged cells of each record in one order, the first read 10 ns after held, a low cell
* next to a high one
* The guard cells hold no level that a figure judges, so they are not read.
vrsel0 rselsrc0 0 pulse(0 {vdd} {tread_early + 1*tslot} 0.3n 0.3n 14.1n {tread_late - tread_early} 2)
rrsel0 rselsrc0 rsel0 100
vrsel1 rselsrc1 0 pulse(0 {vdd} {tread_early + 3*tslot} 0.3n 0.3n 14.1n {tread_late - tread_early} 2)
rrsel1 rselsrc1 rsel1 100
vrsel2 rselsrc2 0 pulse(0 {vdd} {tread_early + 5*tslot} 0.3n 0.3n 14.1n {tread_late - tread_early} 2)
rrsel2 rselsrc2 rsel2 100
rrsel3 rsel3 0 100
rrsel4 rsel4 0 100
vrsel5 rselsrc5 0 pulse(0 {vdd} {tread_early + 0*tslot} 0.3n 0.3n 14.1n {tread_late - tread_early} 2)
rrsel5 rselsrc5 rsel5 100
vrsel6 rselsrc6 0 pulse(0 {vdd} {tread_early + 2*tslot} 0.3n 0.3n 14.1n {tread_late - tread_early} 2)
rrsel6 rselsrc6 rsel6 100
rrsel7 rsel7 0 100
rrsel8 rsel8 0 100
vrsel9 rselsrc9 0 pulse(0 {vdd} {tread_early + 7*tslot} 0.3n 0.3n 14.1n {tread_late - tread_early} 2)
rrsel9 rselsrc9 rsel9 100
vrsel10 rselsrc10 0 pulse(0 {vdd} {tread_early + 9*tslot} 0.3n 0.3n 14.1n {tread_late - tread_early} 2)
rrsel10 rselsrc10 rsel10 100
rrsel11 rsel11 0 100
rrsel12 rsel12 0 100
vrsel13 rselsrc13 0 pulse(0 {vdd} {tread_early + 4*tslot} 0.3n 0.3n 14.1n {tread_late - tread_early} 2)
rrsel13 rselsrc13 rsel13 100
vrsel14 rselsrc14 0 pulse(0 {vdd} {tread_early + 6*tslot} 0.3n 0.3n 14.1n {tread_late - tread_early} 2)
rrsel14 rselsrc14 rsel14 100
rrsel15 rsel15 0 100
rrsel16 rsel16 0 100
vrsel17 rselsrc17 0 pulse(0 {vdd} {tread_early + 11*tslot} 0.3n 0.3n 14.1n {tread_late - tread_early} 2)
rrsel17 rselsrc17 rsel17 100
vrsel18 rselsrc18 0 pulse(0 {vdd} {tread_early + 13*tslot} 0.3n 0.3n 14.1n {tread_late - tread_early} 2)
rrsel18 rselsrc18 rsel18 100
rrsel19 rsel19 0 100
rrsel20 rsel20 0 100
vrsel21 rselsrc21 0 pulse(0 {vdd} {tread_early + 8*tslot} 0.3n 0.3n 14.1n {tread_late - tread_early} 2)
rrsel21 rselsrc21 rsel21 100
vrsel22 rselsrc22 0 pulse(0 {vdd} {tread_early + 10*tslot} 0.3n 0.3n 14.1n {tread_late - tread_early} 2)
rrsel22 rselsrc22 rsel22 100
rrsel23 rsel23 0 100
rrsel24 rsel24 0 100
vrsel25 rselsrc25 0 pulse(0 {vdd} {tread_early + 15*tslot} 0.3n 0.3n 14.1n {tread_late - tread_early} 2)
rrsel25 rselsrc25 rsel25 100
vrsel26 rselsrc26 0 pulse(0 {vdd} {tread_early + 17*tslot} 0.3n 0.3n 14.1n {tread_late - tread_early} 2)
rrsel26 rselsrc26 rsel26 100
rrsel27 rsel27 0 100
rrsel28 rsel28 0 100
vrsel29 rselsrc29 0 pulse(0 {vdd} {tread_early + 12*tslot} 0.3n 0.3n 14.1n {tread_late - tread_early} 2)
rrsel29 rselsrc29 rsel29 100
vrsel30 rselsrc30 0 pulse(0 {vdd} {tread_early + 14*tslot} 0.3n 0.3n 14.1n {tread_late - tread_early} 2)
rrsel30 rselsrc30 rsel30 100
vrsel31 rselsrc31 0 pulse(0 {vdd} {tread_early + 16*tslot} 0.3n 0.3n 14.1n {tread_late - tread_early} 2)
rrsel31 rselsrc31 rsel31 100

* the blocks as gavel_strobe places them, each on its own supply for the power table
xbuf vdd_buffer 0 vin vbn trunk sf_buffer
xctl vdd_logic 0 clk rst_n stop start held wctl
xline vdd_line 0 start vctrl
+ s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 s15 s16 s17 s18 s19 s20 s21 s22 s23 s24 s25 s26 s27 s28 s29 s30 s31
+ g0 g1 g2 g3 gb0 gb1 gb2 gb3 last delay_line
xarray vdd_array 0 trunk
+ s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 s15 s16 s17 s18 s19 s20 s21 s22 s23 s24 s25 s26 s27 s28 s29 s30 s31
+ g0 g1 g2 g3 gb0 gb1 gb2 gb3
+ rsel0 rsel1 rsel2 rsel3 rsel4 rsel5 rsel6 rsel7 rsel8 rsel9 rsel10 rsel11 rsel12 rsel13 rsel14 rsel15 rsel16 rsel17 rsel18 rsel19 rsel20 rsel21 rsel22 rsel23 rsel24 rsel25 rsel26 rsel27 rsel28 rsel29 rsel30 rsel31
+ vout vpark sc_array
xbias vdd_bias 0 held vout vbn vpark
+ rsel0 rsel1 rsel2 rsel3 rsel4 rsel5 rsel6 rsel7 rsel8 rsel9 rsel10 rsel11 rsel12 rsel13 rsel14 rsel15 rsel16 rsel17 rsel18 rsel19 rsel20 rsel21 rsel22 rsel23 rsel24 rsel25 rsel26 rsel27 rsel28 rsel29 rsel30 rsel31
+ ro_bias
cload vout 0 1p

.control
set num_threads=1
save v(trunk)
let half = 0.5 * supply

* input level for the centre of the cell span
* The fallback pseudo-transient steps 10 ns, because at ss_cold the default 100 ns step
* ends with a timestep too small.
optran 1 1 1 10n 10u 0
* The sweep runs downward and takes the falling crossing. Upward from 0.5 V it lost
* convergence near 0.6 V at fs_cold, and the first point can come from a transient
* operating point that is off the curve.
dc vin 1.1 0.5 -0.02
meas dc vcm when v(trunk)=0.26 fall=1
let vlow = vcm - 0.125
let vhigh = vcm + 0.125
meas dc trunk_low find v(trunk) at=$&vlow
meas dc trunk_high find v(trunk) at=$&vhigh
let min_swing = 0.5 * (trunk_high - trunk_low)
echo "written_swing min_swing" > func_swing.txt
echo "0.25 $&min_swing" >> func_swing.txt
set vlow = "$&vlow"
alter @vin[pwl] = [ 0 $vlow 1e-6 $vlow ]

* Operating points from here on come from a pseudo-transient alone. Newton, gmin and
* source stepping fail at the cold corners and cost minutes before it runs anyway.
* It ends at 3 us, where every bias node at tt is that of a 10 us run to seven digits,
* in half the time.
optran 0 0 0 10n 3u 0

set vctrl_save = ( v(clk) v(s0) v(s31) v(last) )
set vctrl_source = vcontrol
set vctrl_first = s0
set vctrl_final = s31
set vctrl_end = last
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
meas tran tsample1 when v(s0)=$&half fall=1
meas tran tsample2 when v(s0)=$&half fall=2
meas tran tfinal1 when v(s31)=$&half fall=1
let latency_idle = tsample1 - tedge1
let latency_steady = tsample2 - tedge2
let step_idle = (tfinal1 - tsample1) / 31
set tedge1 = "$&tedge1"
set latency_idle = "$&latency_idle"
set latency_steady = "$&latency_steady"
set step_idle = "$&step_idle"

* three frames on the grid of their waves, the span ends in every segment
* The first two waves hold the opposite and the judged frame of the first record. The
* second record is the first wave after the re-arm, 15 periods after the first wave, and
* its cells then still hold the first record, which is its opposite.
* Each level change starts just after the cell before it has sampled. That cell and the
* next are guards, so every judged cell settles for about 2.5 ns, 5.5 time constants
* at 350 MHz. With one guard the next cell read 2.1% of the swing off at ss.
compose change values 3 7 11 15 19 23 27 3 7 11 15 19 23 27 3 7 11 15 19 23 27
compose frame values 0 0 0 0 0 0 0 1 1 1 1 1 1 1 15 15 15 15 15 15 15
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
save v(clk) v(vout) v(held) v(s0) v(s31) i(vsupply_buffer) i(vsupply_line) i(vsupply_array) i(vsupply_bias) i(vsupply_logic)
tran 0.5n $&tend 0 5n

* power of each block and in all, over one frame of writing and over the reads of the first record
* The frame holds the tail of the first wave and the head of the second.
let write_from = $tedge1 + tclk
let write_to = write_from + tclk
let read_from = tread_early
let read_to = tread_early + reads * tslot
echo "block mode power_mw" > sheet_power.txt
let power_mw = 0
foreach block buffer line array bias logic
  let write_current = 1
  let read_current = 1
  meas tran write_current avg i(vsupply_$block) from=$&write_from to=$&write_to
  meas tran read_current avg i(vsupply_$block) from=$&read_from to=$&read_to
  if write_current gt 0.1 or read_current gt 0.1
    echo "func: no supply current of $block"
    quit 1
  end
  let write_mw = -1000 * write_current * supply
  let read_mw = -1000 * read_current * supply
  let power_mw = power_mw + write_mw
  echo "$block write $&write_mw" >> sheet_power.txt
  echo "$block read $&read_mw" >> sheet_power.txt
end
echo "power_mw = $&power_mw"
echo "vctrl_v = $vctrl_v"

* held, the first read and the window of each record
* Records are numbered 1 (earliest window) and 2 (latest window).
echo "record stop held first_read first_sample" > func_held.txt
meas tran theld1 when v(held)=$&half rise=1
meas tran theld2 when v(held)=$&half rise=2
meas tran tcell1 when v(s0)=$&half fall=2
meas tran tcell2 when v(s0)=$&half fall=3
let stop1 = tstop_early + 0.1e-9
let stop2 = tstop_late + 0.1e-9
let read1 = tread_early + 0.15e-9
let read2 = tread_late + 0.15e-9
echo "1 $&stop1 $&theld1 $&read1 $&tcell1" >> func_held.txt
echo "2 $&stop2 $&theld2 $&read2 $&tcell2" >> func_held.txt
meas tran tframe1 when v(s31)=$&half fall=2
meas tran tframe2 when v(s31)=$&half fall=3
let frame_step_early_ns = (tframe1 - tcell1) / 31 * 1e9
let frame_step_late_ns = (tframe2 - tcell2) / 31 * 1e9
echo "frame_step_early_ns = $&frame_step_early_ns"
echo "frame_step_late_ns = $&frame_step_late_ns"

* read-back of the judged cells, the second record with the pattern inverted
compose order values 5 0 6 1 13 2 14 9 21 10 22 17 29 18 30 25 31 26
compose kind values 1 1 1 2 2 0 0 2 2 1 1 2 2 0 0 2 2 1 1 2 2 0 0 2 2 1 1 2 2 0 0 0
echo "record cell kind read" > func_reads.txt
foreach record 1 2
  if $record eq 1
    let reads_from = tread_early
  else
    let reads_from = tread_late
  end
  let k = 0
  while k < reads
    let cell = order[k]
    let sample = reads_from + k * tslot + 14.4e-9
    let level = -1
    meas tran level find v(vout) at=$&sample
    if level lt 0
      echo "func: no read of cell $&cell in record $record"
      quit 1
    end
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
