gavel-strobe droop: held cells at both ends of the span, 500 ns after the stop
.include ../circuits/gavel_strobe.spice

.param tclk = 32n
.param thigh = 12.8n
.param tedge = 0.2n
.param tfirst = 4n
.param tstop = {tfirst + 9.3n}
.param tread = 160n
.param tslot = 15n
.param tsecond = {tstop + 500n}
.csparam supply = {vdd}
.csparam tstop = {tstop}
.csparam tread = {tread}
.csparam tslot = {tslot}
.csparam tsecond = {tsecond}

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

* measured cells read right after held and again 500 ns after the stop, others in between
* a bottom cell is read just before each block of measured reads, so that col comes
* from the same level both times, never from its idle level near vdd
vrsel0 rselsrc0 0 pulse(0 {vdd} {tsecond - 16*tslot} 0.3n 0.3n 14.1n 1)
rrsel0 rselsrc0 rsel0 100
vrsel1 rselsrc1 0 pulse(0 {vdd} {tsecond - 15*tslot} 0.3n 0.3n 14.1n 1)
rrsel1 rselsrc1 rsel1 100
vrsel2 rselsrc2 0 pulse(0 {vdd} {tsecond - 14*tslot} 0.3n 0.3n 14.1n 1)
rrsel2 rselsrc2 rsel2 100
vrsel3 rselsrc3 0 pulse(0 {vdd} {tsecond - 13*tslot} 0.3n 0.3n 14.1n 1)
rrsel3 rselsrc3 rsel3 100
vrsel4 rselsrc4 0 pwl(0 0 {tread + 1*tslot} 0 {tread + 1*tslot + 0.3n} {vdd} {tread + 1*tslot + 14.4n} {vdd} {tread + 1*tslot + 14.7n} 0 {tsecond + 0*tslot} 0 {tsecond + 0*tslot + 0.3n} {vdd} {tsecond + 0*tslot + 14.4n} {vdd} {tsecond + 0*tslot + 14.7n} 0)
rrsel4 rselsrc4 rsel4 100
vrsel5 rselsrc5 0 pulse(0 {vdd} {tread} 0.3n 0.3n 14.1n 1)
rrsel5 rselsrc5 rsel5 100
vrsel6 rselsrc6 0 pulse(0 {vdd} {tsecond - 1*tslot} 0.3n 0.3n 14.1n 1)
rrsel6 rselsrc6 rsel6 100
vrsel7 rselsrc7 0 pulse(0 {vdd} {tsecond - 12*tslot} 0.3n 0.3n 14.1n 1)
rrsel7 rselsrc7 rsel7 100
vrsel8 rselsrc8 0 pulse(0 {vdd} {tsecond - 11*tslot} 0.3n 0.3n 14.1n 1)
rrsel8 rselsrc8 rsel8 100
vrsel9 rselsrc9 0 pulse(0 {vdd} {tsecond - 10*tslot} 0.3n 0.3n 14.1n 1)
rrsel9 rselsrc9 rsel9 100
vrsel10 rselsrc10 0 pulse(0 {vdd} {tsecond - 9*tslot} 0.3n 0.3n 14.1n 1)
rrsel10 rselsrc10 rsel10 100
vrsel11 rselsrc11 0 pulse(0 {vdd} {tsecond - 8*tslot} 0.3n 0.3n 14.1n 1)
rrsel11 rselsrc11 rsel11 100
vrsel12 rselsrc12 0 pwl(0 0 {tread + 2*tslot} 0 {tread + 2*tslot + 0.3n} {vdd} {tread + 2*tslot + 14.4n} {vdd} {tread + 2*tslot + 14.7n} 0 {tsecond + 1*tslot} 0 {tsecond + 1*tslot + 0.3n} {vdd} {tsecond + 1*tslot + 14.4n} {vdd} {tsecond + 1*tslot + 14.7n} 0)
rrsel12 rselsrc12 rsel12 100
vrsel13 rselsrc13 0 pulse(0 {vdd} {tsecond - 7*tslot} 0.3n 0.3n 14.1n 1)
rrsel13 rselsrc13 rsel13 100
vrsel14 rselsrc14 0 pulse(0 {vdd} {tsecond - 6*tslot} 0.3n 0.3n 14.1n 1)
rrsel14 rselsrc14 rsel14 100
vrsel15 rselsrc15 0 pulse(0 {vdd} {tsecond - 5*tslot} 0.3n 0.3n 14.1n 1)
rrsel15 rselsrc15 rsel15 100
vrsel16 rselsrc16 0 pulse(0 {vdd} {tsecond - 4*tslot} 0.3n 0.3n 14.1n 1)
rrsel16 rselsrc16 rsel16 100
vrsel17 rselsrc17 0 pulse(0 {vdd} {tsecond - 3*tslot} 0.3n 0.3n 14.1n 1)
rrsel17 rselsrc17 rsel17 100
vrsel18 rselsrc18 0 pulse(0 {vdd} {tsecond - 2*tslot} 0.3n 0.3n 14.1n 1)
rrsel18 rselsrc18 rsel18 100
vrsel19 rselsrc19 0 pwl(0 0 {tread + 3*tslot} 0 {tread + 3*tslot + 0.3n} {vdd} {tread + 3*tslot + 14.4n} {vdd} {tread + 3*tslot + 14.7n} 0 {tsecond + 2*tslot} 0 {tsecond + 2*tslot + 0.3n} {vdd} {tsecond + 2*tslot + 14.4n} {vdd} {tsecond + 2*tslot + 14.7n} 0)
rrsel19 rselsrc19 rsel19 100
vrsel20 rsel20 0 0
vrsel21 rselsrc21 0 pwl(0 0 {tread + 4*tslot} 0 {tread + 4*tslot + 0.3n} {vdd} {tread + 4*tslot + 14.4n} {vdd} {tread + 4*tslot + 14.7n} 0 {tsecond + 3*tslot} 0 {tsecond + 3*tslot + 0.3n} {vdd} {tsecond + 3*tslot + 14.4n} {vdd} {tsecond + 3*tslot + 14.7n} 0)
rrsel21 rselsrc21 rsel21 100
vrsel22 rsel22 0 0
vrsel23 rsel23 0 0
vrsel24 rsel24 0 0
vrsel25 rsel25 0 0
vrsel26 rsel26 0 0
vrsel27 rsel27 0 0
vrsel28 rselsrc28 0 pwl(0 0 {tread + 5*tslot} 0 {tread + 5*tslot + 0.3n} {vdd} {tread + 5*tslot + 14.4n} {vdd} {tread + 5*tslot + 14.7n} 0 {tsecond + 4*tslot} 0 {tsecond + 4*tslot + 0.3n} {vdd} {tsecond + 4*tslot + 14.4n} {vdd} {tsecond + 4*tslot + 14.7n} 0)
rrsel28 rselsrc28 rsel28 100
vrsel29 rsel29 0 0
vrsel30 rsel30 0 0
vrsel31 rsel31 0 0

xtop vdd 0 vin clk stop rst_n vctrl
+ rsel0 rsel1 rsel2 rsel3 rsel4 rsel5 rsel6 rsel7 rsel8 rsel9 rsel10 rsel11 rsel12 rsel13 rsel14 rsel15 rsel16 rsel17 rsel18 rsel19 rsel20 rsel21 rsel22 rsel23 rsel24 rsel25 rsel26 rsel27 rsel28 rsel29 rsel30 rsel31
+ vout held gavel_strobe
cload vout 0 1p

.control
set num_threads=1
save v(clk) v(vin) v(vout) v(held) v(xtop.trunk) v(xtop.s0) v(xtop.s31) v(xtop.last) v(xtop.s4) v(xtop.xarray.xcell4.hold) v(xtop.s12) v(xtop.xarray.xcell12.hold) v(xtop.s19) v(xtop.xarray.xcell19.hold) v(xtop.s21) v(xtop.xarray.xcell21.hold) v(xtop.s28) v(xtop.xarray.xcell28.hold)
let half = 0.5 * supply

* input level for the centre of the cell span
dc vin 0.5 1.1 0.02
meas dc vcm when v(xtop.trunk)=0.26
let vbottom = vcm - 0.125
set vcm = "$&vcm"
set vbottom = "$&vbottom"
alter @vin[pwl] = [ 0 $vcm 1e-6 $vcm ]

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

* first frame: segments 0 and 3 at the bottom, 1 at the top, 2 mixed in pairs
* every level change starts just after the cell before it has sampled
compose change values -1 8 16 18 20 22 24
compose after values 0 1 0 1 0 1 0
let pattern = vector(32)
let pattern[0] = 0
let pattern[1] = $vcm
let base = $tedge1 + $latency
let n = 0
while n < 7
  let start = base + (change[n] - 1) * 1e-9 + 0.15e-9
  let pattern[4*n + 2] = start
  let pattern[4*n + 3] = $vbottom + 0.25 * (1 - after[n])
  let pattern[4*n + 4] = start + 0.4e-9
  let pattern[4*n + 5] = $vbottom + 0.25 * after[n]
  let n = n + 1
end
let pattern[3] = $vcm
let pattern[30] = 2e-6
let pattern[31] = $vbottom
alter @vin[pwl] = pattern

tran 0.5n 590n
meas tran theld when v(held)=$&half rise=1
echo "vctrl_v = $vc3"
echo "cell hold_after_sample hold_before_held first_read second_read" > droop_cells.txt
let before_held = theld - 1e-9
meas tran sample4 when v(xtop.s4)=$&half fall=1
let after_sample = sample4 + 1e-9
meas tran early4 find v(xtop.xarray.xcell4.hold) at=$&after_sample
meas tran late4 find v(xtop.xarray.xcell4.hold) at=$&before_held
let first = tread + 1 * tslot + 14.4e-9
let second = tsecond + 0 * tslot + 14.4e-9
meas tran first4 find v(vout) at=$&first
meas tran second4 find v(vout) at=$&second
echo "4 $&early4 $&late4 $&first4 $&second4" >> droop_cells.txt
meas tran sample12 when v(xtop.s12)=$&half fall=1
let after_sample = sample12 + 1e-9
meas tran early12 find v(xtop.xarray.xcell12.hold) at=$&after_sample
meas tran late12 find v(xtop.xarray.xcell12.hold) at=$&before_held
let first = tread + 2 * tslot + 14.4e-9
let second = tsecond + 1 * tslot + 14.4e-9
meas tran first12 find v(vout) at=$&first
meas tran second12 find v(vout) at=$&second
echo "12 $&early12 $&late12 $&first12 $&second12" >> droop_cells.txt
meas tran sample19 when v(xtop.s19)=$&half fall=1
let after_sample = sample19 + 1e-9
meas tran early19 find v(xtop.xarray.xcell19.hold) at=$&after_sample
meas tran late19 find v(xtop.xarray.xcell19.hold) at=$&before_held
let first = tread + 3 * tslot + 14.4e-9
let second = tsecond + 2 * tslot + 14.4e-9
meas tran first19 find v(vout) at=$&first
meas tran second19 find v(vout) at=$&second
echo "19 $&early19 $&late19 $&first19 $&second19" >> droop_cells.txt
meas tran sample21 when v(xtop.s21)=$&half fall=1
let after_sample = sample21 + 1e-9
meas tran early21 find v(xtop.xarray.xcell21.hold) at=$&after_sample
meas tran late21 find v(xtop.xarray.xcell21.hold) at=$&before_held
let first = tread + 4 * tslot + 14.4e-9
let second = tsecond + 3 * tslot + 14.4e-9
meas tran first21 find v(vout) at=$&first
meas tran second21 find v(vout) at=$&second
echo "21 $&early21 $&late21 $&first21 $&second21" >> droop_cells.txt
meas tran sample28 when v(xtop.s28)=$&half fall=1
let after_sample = sample28 + 1e-9
meas tran early28 find v(xtop.xarray.xcell28.hold) at=$&after_sample
meas tran late28 find v(xtop.xarray.xcell28.hold) at=$&before_held
let first = tread + 5 * tslot + 14.4e-9
let second = tsecond + 4 * tslot + 14.4e-9
meas tran first28 find v(vout) at=$&first
meas tran second28 find v(vout) at=$&second
echo "28 $&early28 $&late28 $&first28 $&second28" >> droop_cells.txt
.endc
.end
