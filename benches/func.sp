gavel-strobe func: two frames, a stop at an awkward phase, every cell read back
.include ../circuits/gavel_strobe.spice

.param tclk = 32n
.param thigh = 12.8n
.param tedge = 0.2n
.param tfirst = 4n
.param tstop = {tfirst + tclk + 9.3n}
.param tread = 180n
.param tslot = 15n
.csparam supply = {vdd}
.csparam tstop = {tstop}
.csparam tread = {tread}
.csparam tslot = {tslot}

vdd vdd 0 {vdd}
vcontrol vctrlsrc 0 0.6
rcontrol vctrlsrc vctrl 1k

* input through 50 ohm
vin vinsrc 0 pwl(0 0.8 1u 0.8)
rin vinsrc vin 50

* clock, stop and reset
vclk clksrc 0 pulse(0 {vdd} {tfirst} {tedge} {tedge} {thigh - tedge} {tclk})
rclk clksrc clk 50
vstop stopsrc 0 pulse(0 {vdd} {tstop} {tedge} {tedge} 8n 1)
rstop stopsrc stop 50
vrst rstsrc 0 pwl(0 0 2n 0 2.2n {vdd})
rrst rstsrc rst_n 50

* read order: a low cell before every high cell, guards last
vrsel0 rselsrc0 0 pulse(0 {vdd} {tread + 1*tslot} 0.3n 0.3n 14.1n 1)
rrsel0 rselsrc0 rsel0 100
vrsel1 rselsrc1 0 pulse(0 {vdd} {tread + 3*tslot} 0.3n 0.3n 14.1n 1)
rrsel1 rselsrc1 rsel1 100
vrsel2 rselsrc2 0 pulse(0 {vdd} {tread + 5*tslot} 0.3n 0.3n 14.1n 1)
rrsel2 rselsrc2 rsel2 100
vrsel3 rselsrc3 0 pulse(0 {vdd} {tread + 24*tslot} 0.3n 0.3n 14.1n 1)
rrsel3 rselsrc3 rsel3 100
vrsel4 rselsrc4 0 pulse(0 {vdd} {tread + 0*tslot} 0.3n 0.3n 14.1n 1)
rrsel4 rselsrc4 rsel4 100
vrsel5 rselsrc5 0 pulse(0 {vdd} {tread + 2*tslot} 0.3n 0.3n 14.1n 1)
rrsel5 rselsrc5 rsel5 100
vrsel6 rselsrc6 0 pulse(0 {vdd} {tread + 4*tslot} 0.3n 0.3n 14.1n 1)
rrsel6 rselsrc6 rsel6 100
vrsel7 rselsrc7 0 pulse(0 {vdd} {tread + 25*tslot} 0.3n 0.3n 14.1n 1)
rrsel7 rselsrc7 rsel7 100
vrsel8 rselsrc8 0 pulse(0 {vdd} {tread + 7*tslot} 0.3n 0.3n 14.1n 1)
rrsel8 rselsrc8 rsel8 100
vrsel9 rselsrc9 0 pulse(0 {vdd} {tread + 9*tslot} 0.3n 0.3n 14.1n 1)
rrsel9 rselsrc9 rsel9 100
vrsel10 rselsrc10 0 pulse(0 {vdd} {tread + 11*tslot} 0.3n 0.3n 14.1n 1)
rrsel10 rselsrc10 rsel10 100
vrsel11 rselsrc11 0 pulse(0 {vdd} {tread + 26*tslot} 0.3n 0.3n 14.1n 1)
rrsel11 rselsrc11 rsel11 100
vrsel12 rselsrc12 0 pulse(0 {vdd} {tread + 6*tslot} 0.3n 0.3n 14.1n 1)
rrsel12 rselsrc12 rsel12 100
vrsel13 rselsrc13 0 pulse(0 {vdd} {tread + 8*tslot} 0.3n 0.3n 14.1n 1)
rrsel13 rselsrc13 rsel13 100
vrsel14 rselsrc14 0 pulse(0 {vdd} {tread + 10*tslot} 0.3n 0.3n 14.1n 1)
rrsel14 rselsrc14 rsel14 100
vrsel15 rselsrc15 0 pulse(0 {vdd} {tread + 27*tslot} 0.3n 0.3n 14.1n 1)
rrsel15 rselsrc15 rsel15 100
vrsel16 rselsrc16 0 pulse(0 {vdd} {tread + 13*tslot} 0.3n 0.3n 14.1n 1)
rrsel16 rselsrc16 rsel16 100
vrsel17 rselsrc17 0 pulse(0 {vdd} {tread + 15*tslot} 0.3n 0.3n 14.1n 1)
rrsel17 rselsrc17 rsel17 100
vrsel18 rselsrc18 0 pulse(0 {vdd} {tread + 17*tslot} 0.3n 0.3n 14.1n 1)
rrsel18 rselsrc18 rsel18 100
vrsel19 rselsrc19 0 pulse(0 {vdd} {tread + 28*tslot} 0.3n 0.3n 14.1n 1)
rrsel19 rselsrc19 rsel19 100
vrsel20 rselsrc20 0 pulse(0 {vdd} {tread + 12*tslot} 0.3n 0.3n 14.1n 1)
rrsel20 rselsrc20 rsel20 100
vrsel21 rselsrc21 0 pulse(0 {vdd} {tread + 14*tslot} 0.3n 0.3n 14.1n 1)
rrsel21 rselsrc21 rsel21 100
vrsel22 rselsrc22 0 pulse(0 {vdd} {tread + 16*tslot} 0.3n 0.3n 14.1n 1)
rrsel22 rselsrc22 rsel22 100
vrsel23 rselsrc23 0 pulse(0 {vdd} {tread + 29*tslot} 0.3n 0.3n 14.1n 1)
rrsel23 rselsrc23 rsel23 100
vrsel24 rselsrc24 0 pulse(0 {vdd} {tread + 19*tslot} 0.3n 0.3n 14.1n 1)
rrsel24 rselsrc24 rsel24 100
vrsel25 rselsrc25 0 pulse(0 {vdd} {tread + 21*tslot} 0.3n 0.3n 14.1n 1)
rrsel25 rselsrc25 rsel25 100
vrsel26 rselsrc26 0 pulse(0 {vdd} {tread + 23*tslot} 0.3n 0.3n 14.1n 1)
rrsel26 rselsrc26 rsel26 100
vrsel27 rselsrc27 0 pulse(0 {vdd} {tread + 30*tslot} 0.3n 0.3n 14.1n 1)
rrsel27 rselsrc27 rsel27 100
vrsel28 rselsrc28 0 pulse(0 {vdd} {tread + 18*tslot} 0.3n 0.3n 14.1n 1)
rrsel28 rselsrc28 rsel28 100
vrsel29 rselsrc29 0 pulse(0 {vdd} {tread + 20*tslot} 0.3n 0.3n 14.1n 1)
rrsel29 rselsrc29 rsel29 100
vrsel30 rselsrc30 0 pulse(0 {vdd} {tread + 22*tslot} 0.3n 0.3n 14.1n 1)
rrsel30 rselsrc30 rsel30 100
vrsel31 rselsrc31 0 pulse(0 {vdd} {tread + 31*tslot} 0.3n 0.3n 14.1n 1)
rrsel31 rselsrc31 rsel31 100

xtop vdd 0 vin clk stop rst_n vctrl
+ rsel0 rsel1 rsel2 rsel3 rsel4 rsel5 rsel6 rsel7 rsel8 rsel9 rsel10 rsel11 rsel12 rsel13 rsel14 rsel15 rsel16 rsel17 rsel18 rsel19 rsel20 rsel21 rsel22 rsel23 rsel24 rsel25 rsel26 rsel27 rsel28 rsel29 rsel30 rsel31
+ vout held gavel_strobe
cload vout 0 1p

.control
set num_threads=1
save v(clk) v(vin) v(vout) v(held) v(xtop.trunk) v(xtop.s0) v(xtop.s31) v(xtop.last) i(vdd)
let half = 0.5 * supply

* input level for the centre of the cell span
dc vin 0.5 1.1 0.02
meas dc vcm when v(xtop.trunk)=0.26
let vlow = vcm - 0.1
let vhigh = vcm + 0.1
meas dc trunk_low find v(xtop.trunk) at=$&vlow
meas dc trunk_high find v(xtop.trunk) at=$&vhigh
let min_swing = 0.5 * (trunk_high - trunk_low)
echo "min_swing" > func_swing.txt
echo "$&min_swing" >> func_swing.txt
set vlow = "$&vlow"
alter @vin[pwl] = [ 0 $vlow 1e-6 $vlow ]

* vctrl search, one wave a try, secant on the step frequency
* delay table at tt: 1.0 ns at 0.5227 V, d(1/step)/d(vctrl) 2.894 per ns per V
* a try within 1 ps of the step ends the search
alter vcontrol dc = 0.5227
stop when v(xtop.last) > $&half
tran 0.1n 150n
meas tran tedge1 when v(clk)=$&half rise=1
meas tran tfirst1 when v(xtop.s0)=$&half fall=1
meas tran tlast1 when v(xtop.s31)=$&half fall=1
let frequency1 = 31 / (tlast1 - tfirst1)
let vc3 = 0.5227
let latency = tfirst1 - tedge1 + 5 * (1e-9 - 1 / frequency1)
set tedge1 = "$&tedge1"
set vc3 = "$&vc3"
set latency = "$&latency"
if abs(frequency1 - 1e9) > 1e6
  let vc2 = 0.5227 + (1e9 - frequency1) / 2.894e9
  if vc2 < 0
    let vc2 = 0
  end
  if vc2 > supply
    let vc2 = supply
  end
  set frequency1 = "$&frequency1"
  set vc2 = "$&vc2"
  alter vcontrol dc = $vc2
  delete all
  stop when v(xtop.last) > $&half
  tran 0.1n 150n
  meas tran tfirst2 when v(xtop.s0)=$&half fall=1
  meas tran tlast2 when v(xtop.s31)=$&half fall=1
  let frequency2 = 31 / (tlast2 - tfirst2)
  let slope = 2.894e9
  if abs(frequency2 - $frequency1) > 1e6
    let slope = (frequency2 - $frequency1) / ($vc2 - 0.5227)
  end
  let vc3 = $vc2 + (1e9 - frequency2) / slope
  if vc3 < 0
    let vc3 = 0
  end
  if vc3 > supply
    let vc3 = supply
  end
  let latency = tfirst2 - $tedge1 + 5 * (1e-9 - 1 / frequency2)
  set vc3 = "$&vc3"
  set latency = "$&latency"
end
alter vcontrol dc = $vc3
delete all

* two frames of opposite pattern on a 1 ns grid from cell 0 of the first wave
* each guard cell carries a level change, which starts just after the cell
* before it has sampled, so every judged cell settles for about 1.5 ns
compose change values 3 7 11 15 19 23 27 35 39 43 47 51 55 59
compose after values 1 0 1 0 1 0 1 0 1 0 1 0 1 0
let pattern = vector(60)
let pattern[0] = 0
let pattern[1] = $vlow
let base = $tedge1 + $latency
let n = 0
while n < 14
  let start = base + (change[n] - 1) * 1e-9 + 0.15e-9
  let pattern[4*n + 2] = start
  let pattern[4*n + 3] = $vlow + 0.2 * (1 - after[n])
  let pattern[4*n + 4] = start + 0.4e-9
  let pattern[4*n + 5] = $vlow + 0.2 * after[n]
  let n = n + 1
end
let pattern[58] = 1e-6
let pattern[59] = $vlow
alter @vin[pwl] = pattern

* write, stop, hold and read
tran 0.5n 662n
meas tran theld when v(held)=$&half rise=1
meas tran tfirst3 when v(xtop.s0)=$&half fall=2
meas tran tlast3 when v(xtop.s31)=$&half fall=2
meas tran supply_current avg i(vdd) from=$tedge1 to=68e-9
let power_mw = -1000 * supply_current * supply
let held_ns = (theld - tstop) * 1e9
let frame_step_ns = (tlast3 - tfirst3) / 31 * 1e9
echo "power_mw = $&power_mw"
echo "held_ns = $&held_ns"
echo "frame_step_ns = $&frame_step_ns"
echo "vctrl_v = $vc3"

compose order values 4 0 5 1 6 2 12 8 13 9 14 10 20 16 21 17 22 18 28 24 29 25 30 26 3 7 11 15 19 23 27 31
compose kind values 1 1 1 2 0 0 0 2 1 1 1 2 0 0 0 2 1 1 1 2 0 0 0 2 1 1 1 2 0 0 0 2
echo "cell kind read" > func_reads.txt
let k = 0
while k < 32
  let cell = order[k]
  let sample = tread + k * tslot + 14.4e-9
  meas tran level find v(vout) at=$&sample
  let what = kind[cell]
  echo "$&cell $&what $&level" >> func_reads.txt
  let k = k + 1
end
.endc
.end
