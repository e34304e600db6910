gavel-strobe inl: captures along a slow input ramp, endpoint fit of each cell
.include ../circuits/gavel_strobe.spice

* Levels come within 0.3 mV of a run at reltol 1e-4 (func at tt) in two thirds of its time.
* dltune, which judges the mean step, keeps the tighter setting.
.option reltol=3e-4

.param tclk = 32n
.param thigh = 12.8n
.param tedge = 0.2n
.param tfirst = 4n
.param tcapture0 = {tfirst + tclk}
.param tcapture = {9*tclk}
* held follows its clock edge by 0.4 to 0.6 ns, so the first read starts at least 10 ns after it
.param tread = {4*tclk + 10.8n}
.param tslot = 15n
.param reads = 8
.param trearm = {tread + reads*tslot}
.param captures = 5
.csparam supply = {vdd}
.csparam tcapture0 = {tcapture0}
.csparam tcapture = {tcapture}
.csparam tread = {tread}
.csparam tslot = {tslot}
.csparam reads = {reads}
.csparam captures = {captures}

vdd vdd 0 {vdd}
vcontrol vctrlsrc 0 0.6
rcontrol vctrlsrc vctrl 1k

* input through 50 ohm
vin vinsrc 0 pwl(0 0.8 1u 0.8)
rin vinsrc vin 50

* clock, stop and reset
* Capture 0 is the second wave after the operating point, and every later capture the
* first wave after a re-arm. Each is stopped 9.3 ns after its launch, read from 10 ns after
* held, and re-armed after its last read, 9 clock periods after its launch.
vclk clksrc 0 pulse(0 {vdd} {tfirst} {tedge} {tedge} {thigh - tedge} {tclk})
rclk clksrc clk 50
vstop stopsrc 0 pulse(0 {vdd} {tcapture0 + 9.3n} {tedge} {tedge} 8n {tcapture})
rstop stopsrc stop 50
vrst rstlead 0 pwl(0 0 2n 0 2.2n {vdd})
vrearm rstsrc rstlead pulse(0 {-vdd} {tcapture0 + trearm} {tedge} {tedge} 2n {tcapture})
rrst rstsrc rst_n 50

* 8 cells of every capture in order, 2 a segment
* The 8 cells hold every place in a segment once and both ends of the array, and stand for
* all 32. With every cell read, 20 periods a capture, this deck gave 0.437 to 0.545% at ss
* (schematic, outside CI), 0.028% rms about the mean, and its worst cell, 22, is one of the 8.
* 16 cells would need 12 periods a capture, 1950 ns in all against 1446 ns. At this deck's
* CPU time per ns (583 s at tt, schematic) that comes to about 770 s, against 639 s for the
* deck with its warm-up record, run beside it.
vrsel0 rselsrc0 0 pulse(0 {vdd} {tcapture0 + tread + 0*tslot} 0.3n 0.3n 14.1n {tcapture})
rrsel0 rselsrc0 rsel0 100
rrsel1 rsel1 0 100
rrsel2 rsel2 0 100
rrsel3 rsel3 0 100
vrsel4 rselsrc4 0 pulse(0 {vdd} {tcapture0 + tread + 1*tslot} 0.3n 0.3n 14.1n {tcapture})
rrsel4 rselsrc4 rsel4 100
rrsel5 rsel5 0 100
rrsel6 rsel6 0 100
rrsel7 rsel7 0 100
rrsel8 rsel8 0 100
vrsel9 rselsrc9 0 pulse(0 {vdd} {tcapture0 + tread + 2*tslot} 0.3n 0.3n 14.1n {tcapture})
rrsel9 rselsrc9 rsel9 100
rrsel10 rsel10 0 100
rrsel11 rsel11 0 100
rrsel12 rsel12 0 100
vrsel13 rselsrc13 0 pulse(0 {vdd} {tcapture0 + tread + 3*tslot} 0.3n 0.3n 14.1n {tcapture})
rrsel13 rselsrc13 rsel13 100
rrsel14 rsel14 0 100
rrsel15 rsel15 0 100
rrsel16 rsel16 0 100
rrsel17 rsel17 0 100
vrsel18 rselsrc18 0 pulse(0 {vdd} {tcapture0 + tread + 4*tslot} 0.3n 0.3n 14.1n {tcapture})
rrsel18 rselsrc18 rsel18 100
rrsel19 rsel19 0 100
rrsel20 rsel20 0 100
rrsel21 rsel21 0 100
vrsel22 rselsrc22 0 pulse(0 {vdd} {tcapture0 + tread + 5*tslot} 0.3n 0.3n 14.1n {tcapture})
rrsel22 rselsrc22 rsel22 100
rrsel23 rsel23 0 100
rrsel24 rsel24 0 100
rrsel25 rsel25 0 100
rrsel26 rsel26 0 100
vrsel27 rselsrc27 0 pulse(0 {vdd} {tcapture0 + tread + 6*tslot} 0.3n 0.3n 14.1n {tcapture})
rrsel27 rselsrc27 rsel27 100
rrsel28 rsel28 0 100
rrsel29 rsel29 0 100
rrsel30 rsel30 0 100
vrsel31 rselsrc31 0 pulse(0 {vdd} {tcapture0 + tread + 7*tslot} 0.3n 0.3n 14.1n {tcapture})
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
let vbottom = vcm - 0.125
let vtop = vcm + 0.125
set vbottom = "$&vbottom"
set vtop = "$&vtop"
alter @vin[pwl] = [ 0 $vbottom 1e-6 $vbottom ]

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
* launch and latency of the second wave of the chosen try, which is capture 0
meas tran tedge2 when v(clk)=$&half rise=2
meas tran tsample2 when v(xtop.s0)=$&half fall=2
let latency = tsample2 - tedge2
set launch = "$&tedge2"
set latency = "$&latency"

* ramp from cell 0 of the first capture to cell 31 of the last
let ramp_start = $launch + $latency
let ramp_end = $launch + $latency + (captures - 1) * tcapture + 31e-9
alter @vin[pwl] = [ 0 $vbottom $&ramp_start $vbottom $&ramp_end $vtop 4e-6 $vtop ]

save v(vin) v(vout) v(held) v(xtop.s0) v(xtop.s4) v(xtop.s9) v(xtop.s13) v(xtop.s18) v(xtop.s22) v(xtop.s27) v(xtop.s31) v(xtop.xbias.src)
let tstop = tcapture0 + (captures - 1) * tcapture + tread + reads * tslot
tran 0.5n $&tstop 0 5n
echo "vctrl_v = $vctrl_v"
compose cells values 0 4 9 13 18 22 27 31
echo "capture cell input read source_vsd" > inl_points.txt
let capture = 0
while capture < captures
  let wave = capture + 2
  let k = 0
  while k < reads
    let cell = cells[k]
    set cell = "$&cell"
    let sampled = -1
    let input = -1
    let level = -1
    let source = -1
    meas tran sampled when v(xtop.s$cell)=$&half fall=$&wave
    if sampled lt 0
      echo "inl: cell $cell did not sample in capture $&capture"
      quit 1
    end
    let read_at = tcapture0 + capture * tcapture + tread + k * tslot + 14.4e-9
    meas tran input find v(vin) at=$&sampled
    meas tran level find v(vout) at=$&read_at
    meas tran source find v(xtop.xbias.src) at=$&read_at
    if input lt 0 or level lt 0 or source lt 0
      echo "inl: no read of cell $cell in capture $&capture"
      quit 1
    end
    let source_vsd = supply - source
    echo "$&capture $&cell $&input $&level $&source_vsd" >> inl_points.txt
    let k = k + 1
  end
  let capture = capture + 1
end
.endc
.end
