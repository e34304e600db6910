gavel-strobe inl: nine captures along a slow input ramp, endpoint fit
.include ../circuits/gavel_strobe.spice

.param tclk = 32n
.param thigh = 12.8n
.param tedge = 0.2n
.param tfirst = 4n
.param tcapture = {7*tclk}
.param tread = 150n
.param tslot = 15n
.csparam supply = {vdd}
.csparam tfirst = {tfirst}
.csparam tcapture = {tcapture}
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
vstop stopsrc 0 pulse(0 {vdd} {tfirst + 9.3n} {tedge} {tedge} 8n {tcapture})
rstop stopsrc stop 50
* re-armed 214 ns after each launch, after the last read
vrst rstsrc 0 pwl(0 0 2n 0 2.2n {vdd} 218n {vdd} 218.2n 0 220.2n 0 220.4n {vdd} 442n {vdd} 442.2n 0 444.2n 0 444.4n {vdd} 666n {vdd} 666.2n 0 668.2n 0 668.4n {vdd} 890n {vdd} 890.2n 0 892.2n 0 892.4n {vdd} 1114n {vdd} 1114.2n 0 1116.2n 0 1116.4n {vdd} 1338n {vdd} 1338.2n 0 1340.2n 0 1340.4n {vdd} 1562n {vdd} 1562.2n 0 1564.2n 0 1564.4n {vdd} 1786n {vdd} 1786.2n 0 1788.2n 0 1788.4n {vdd})
rrst rstsrc rst_n 50

* one cell in every segment read each capture, after a lead-in read of cell 2 that brings
* col down from its idle level, the other selects held low
vrsel0 rsel0 0 0
vrsel1 rsel1 0 0
vrsel2 rselsrc2 0 pulse(0 {vdd} {tfirst + tread - tslot} 0.3n 0.3n 14.1n {tcapture})
rrsel2 rselsrc2 rsel2 100
vrsel3 rselsrc3 0 pulse(0 {vdd} {tfirst + tread + 0*tslot} 0.3n 0.3n 14.1n {tcapture})
rrsel3 rselsrc3 rsel3 100
vrsel4 rsel4 0 0
vrsel5 rsel5 0 0
vrsel6 rsel6 0 0
vrsel7 rsel7 0 0
vrsel8 rsel8 0 0
vrsel9 rsel9 0 0
vrsel10 rsel10 0 0
vrsel11 rselsrc11 0 pulse(0 {vdd} {tfirst + tread + 1*tslot} 0.3n 0.3n 14.1n {tcapture})
rrsel11 rselsrc11 rsel11 100
vrsel12 rsel12 0 0
vrsel13 rsel13 0 0
vrsel14 rsel14 0 0
vrsel15 rsel15 0 0
vrsel16 rsel16 0 0
vrsel17 rsel17 0 0
vrsel18 rsel18 0 0
vrsel19 rselsrc19 0 pulse(0 {vdd} {tfirst + tread + 2*tslot} 0.3n 0.3n 14.1n {tcapture})
rrsel19 rselsrc19 rsel19 100
vrsel20 rsel20 0 0
vrsel21 rsel21 0 0
vrsel22 rsel22 0 0
vrsel23 rsel23 0 0
vrsel24 rsel24 0 0
vrsel25 rsel25 0 0
vrsel26 rsel26 0 0
vrsel27 rselsrc27 0 pulse(0 {vdd} {tfirst + tread + 3*tslot} 0.3n 0.3n 14.1n {tcapture})
rrsel27 rselsrc27 rsel27 100
vrsel28 rsel28 0 0
vrsel29 rsel29 0 0
vrsel30 rsel30 0 0
vrsel31 rsel31 0 0

xtop vdd 0 vin clk stop rst_n vctrl
+ rsel0 rsel1 rsel2 rsel3 rsel4 rsel5 rsel6 rsel7 rsel8 rsel9 rsel10 rsel11 rsel12 rsel13 rsel14 rsel15 rsel16 rsel17 rsel18 rsel19 rsel20 rsel21 rsel22 rsel23 rsel24 rsel25 rsel26 rsel27 rsel28 rsel29 rsel30 rsel31
+ vout held gavel_strobe
cload vout 0 1p

.control
set num_threads=1
save v(clk) v(vin) v(vout) v(held) v(xtop.trunk) v(xtop.s0) v(xtop.s3) v(xtop.s11) v(xtop.s19) v(xtop.s27) v(xtop.s31) v(xtop.last)
let half = 0.5 * supply

* input level for the centre of the cell span
dc vin 0.5 1.1 0.02
meas dc vcm when v(xtop.trunk)=0.26
let vbottom = vcm - 0.125
let vtop = vcm + 0.125
set vbottom = "$&vbottom"
set vtop = "$&vtop"
alter @vin[pwl] = [ 0 $vbottom 1e-6 $vbottom ]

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

* ramp from cell 3 of the first capture to cell 27 of the last
let ramp_start = $tedge1 + $latency + 3e-9
let ramp_end = $tedge1 + $latency + 8 * tcapture + 27e-9
alter @vin[pwl] = [ 0 $vbottom $&ramp_start $vbottom $&ramp_end $vtop 3e-6 $vtop ]

tran 0.5n 2008n
echo "vctrl_v = $vc3"
compose cells values 3 11 19 27
echo "capture cell input read" > inl_points.txt
let capture = 0
while capture < 9
  let edge = capture + 1
  meas tran sample3 when v(xtop.s3)=$&half fall=$&edge
  meas tran sample11 when v(xtop.s11)=$&half fall=$&edge
  meas tran sample19 when v(xtop.s19)=$&half fall=$&edge
  meas tran sample27 when v(xtop.s27)=$&half fall=$&edge
  let samples = vector(4)
  let samples[0] = sample3
  let samples[1] = sample11
  let samples[2] = sample19
  let samples[3] = sample27
  let k = 0
  while k < 4
    let cell = cells[k]
    let when = samples[k]
    let sample = tfirst + capture * tcapture + tread + k * tslot + 14.4e-9
    meas tran input find v(vin) at=$&when
    meas tran level find v(vout) at=$&sample
    echo "$&capture $&cell $&input $&level" >> inl_points.txt
    let k = k + 1
  end
  let capture = capture + 1
end
.endc
.end
