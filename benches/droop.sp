gavel-strobe droop: held cells at both ends of the span, 500 ns after the stop
.include ../circuits/gavel_strobe.spice

* Levels come within 0.3 mV of a run at reltol 1e-4 (func at tt) in two thirds of its time.
* dltune, which judges the mean step, keeps the tighter setting.
.option reltol=3e-4

.param tclk = 32n
.param thigh = 12.8n
.param tedge = 0.2n
.param tfirst = 4n
.param tlead = 150n
.param trearm = 632n
.param tjudged = {tfirst + 20*tclk}
.param tstop = {tjudged + 9.3n}
.param tread = {tstop + 146.7n}
.param tslot = 15n
.param tsecond = {tstop + 500n}
.csparam supply = {vdd}
.csparam tfirst = {tfirst}
.csparam tjudged = {tjudged}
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
* The first record is stopped, read in full and re-armed before the judged frame,
* as the memory runs in a system.
vstop stopsrc 0 pwl(0 0 {tfirst + 9.3n} 0 {tfirst + 9.5n} {vdd} {tfirst + 17.5n} {vdd} {tfirst + 17.7n} 0 {tstop} 0 {tstop + 0.2n} {vdd} {tstop + 8.2n} {vdd} {tstop + 8.4n} 0)
rstop stopsrc stop 50
vrst rstsrc 0 pwl(0 0 2n 0 2.2n {vdd} {trearm} {vdd} {trearm + 0.2n} 0 {trearm + 2.2n} 0 {trearm + 2.4n} {vdd})
rrst rstsrc rst_n 50

* warm-up read in cell order
* measured cells read right after held and again 500 ns after the stop, others in between
* a bottom cell is read just before each block of measured reads, so that col comes
* from the same level both times, never from its idle level near vdd
vrsel0 rselsrc0 0 pwl(0 0 {tlead + 0*tslot} 0 {tlead + 0*tslot + 0.3n} {vdd} {tlead + 0*tslot + 14.4n} {vdd} {tlead + 0*tslot + 14.7n} 0 {tsecond - 16*tslot} 0 {tsecond - 16*tslot + 0.3n} {vdd} {tsecond - 16*tslot + 14.4n} {vdd} {tsecond - 16*tslot + 14.7n} 0)
rrsel0 rselsrc0 rsel0 100
vrsel1 rselsrc1 0 pwl(0 0 {tlead + 1*tslot} 0 {tlead + 1*tslot + 0.3n} {vdd} {tlead + 1*tslot + 14.4n} {vdd} {tlead + 1*tslot + 14.7n} 0 {tsecond - 15*tslot} 0 {tsecond - 15*tslot + 0.3n} {vdd} {tsecond - 15*tslot + 14.4n} {vdd} {tsecond - 15*tslot + 14.7n} 0)
rrsel1 rselsrc1 rsel1 100
vrsel2 rselsrc2 0 pwl(0 0 {tlead + 2*tslot} 0 {tlead + 2*tslot + 0.3n} {vdd} {tlead + 2*tslot + 14.4n} {vdd} {tlead + 2*tslot + 14.7n} 0 {tsecond - 14*tslot} 0 {tsecond - 14*tslot + 0.3n} {vdd} {tsecond - 14*tslot + 14.4n} {vdd} {tsecond - 14*tslot + 14.7n} 0)
rrsel2 rselsrc2 rsel2 100
vrsel3 rselsrc3 0 pwl(0 0 {tlead + 3*tslot} 0 {tlead + 3*tslot + 0.3n} {vdd} {tlead + 3*tslot + 14.4n} {vdd} {tlead + 3*tslot + 14.7n} 0 {tsecond - 13*tslot} 0 {tsecond - 13*tslot + 0.3n} {vdd} {tsecond - 13*tslot + 14.4n} {vdd} {tsecond - 13*tslot + 14.7n} 0)
rrsel3 rselsrc3 rsel3 100
vrsel4 rselsrc4 0 pwl(0 0 {tlead + 4*tslot} 0 {tlead + 4*tslot + 0.3n} {vdd} {tlead + 4*tslot + 14.4n} {vdd} {tlead + 4*tslot + 14.7n} 0 {tread + 1*tslot} 0 {tread + 1*tslot + 0.3n} {vdd} {tread + 1*tslot + 14.4n} {vdd} {tread + 1*tslot + 14.7n} 0 {tsecond + 0*tslot} 0 {tsecond + 0*tslot + 0.3n} {vdd} {tsecond + 0*tslot + 14.4n} {vdd} {tsecond + 0*tslot + 14.7n} 0)
rrsel4 rselsrc4 rsel4 100
vrsel5 rselsrc5 0 pwl(0 0 {tlead + 5*tslot} 0 {tlead + 5*tslot + 0.3n} {vdd} {tlead + 5*tslot + 14.4n} {vdd} {tlead + 5*tslot + 14.7n} 0 {tread} 0 {tread + 0.3n} {vdd} {tread + 14.4n} {vdd} {tread + 14.7n} 0)
rrsel5 rselsrc5 rsel5 100
vrsel6 rselsrc6 0 pwl(0 0 {tlead + 6*tslot} 0 {tlead + 6*tslot + 0.3n} {vdd} {tlead + 6*tslot + 14.4n} {vdd} {tlead + 6*tslot + 14.7n} 0 {tsecond - 1*tslot} 0 {tsecond - 1*tslot + 0.3n} {vdd} {tsecond - 1*tslot + 14.4n} {vdd} {tsecond - 1*tslot + 14.7n} 0)
rrsel6 rselsrc6 rsel6 100
vrsel7 rselsrc7 0 pwl(0 0 {tlead + 7*tslot} 0 {tlead + 7*tslot + 0.3n} {vdd} {tlead + 7*tslot + 14.4n} {vdd} {tlead + 7*tslot + 14.7n} 0 {tsecond - 12*tslot} 0 {tsecond - 12*tslot + 0.3n} {vdd} {tsecond - 12*tslot + 14.4n} {vdd} {tsecond - 12*tslot + 14.7n} 0)
rrsel7 rselsrc7 rsel7 100
vrsel8 rselsrc8 0 pwl(0 0 {tlead + 8*tslot} 0 {tlead + 8*tslot + 0.3n} {vdd} {tlead + 8*tslot + 14.4n} {vdd} {tlead + 8*tslot + 14.7n} 0 {tsecond - 11*tslot} 0 {tsecond - 11*tslot + 0.3n} {vdd} {tsecond - 11*tslot + 14.4n} {vdd} {tsecond - 11*tslot + 14.7n} 0)
rrsel8 rselsrc8 rsel8 100
vrsel9 rselsrc9 0 pwl(0 0 {tlead + 9*tslot} 0 {tlead + 9*tslot + 0.3n} {vdd} {tlead + 9*tslot + 14.4n} {vdd} {tlead + 9*tslot + 14.7n} 0 {tsecond - 10*tslot} 0 {tsecond - 10*tslot + 0.3n} {vdd} {tsecond - 10*tslot + 14.4n} {vdd} {tsecond - 10*tslot + 14.7n} 0)
rrsel9 rselsrc9 rsel9 100
vrsel10 rselsrc10 0 pwl(0 0 {tlead + 10*tslot} 0 {tlead + 10*tslot + 0.3n} {vdd} {tlead + 10*tslot + 14.4n} {vdd} {tlead + 10*tslot + 14.7n} 0 {tsecond - 9*tslot} 0 {tsecond - 9*tslot + 0.3n} {vdd} {tsecond - 9*tslot + 14.4n} {vdd} {tsecond - 9*tslot + 14.7n} 0)
rrsel10 rselsrc10 rsel10 100
vrsel11 rselsrc11 0 pwl(0 0 {tlead + 11*tslot} 0 {tlead + 11*tslot + 0.3n} {vdd} {tlead + 11*tslot + 14.4n} {vdd} {tlead + 11*tslot + 14.7n} 0 {tsecond - 8*tslot} 0 {tsecond - 8*tslot + 0.3n} {vdd} {tsecond - 8*tslot + 14.4n} {vdd} {tsecond - 8*tslot + 14.7n} 0)
rrsel11 rselsrc11 rsel11 100
vrsel12 rselsrc12 0 pwl(0 0 {tlead + 12*tslot} 0 {tlead + 12*tslot + 0.3n} {vdd} {tlead + 12*tslot + 14.4n} {vdd} {tlead + 12*tslot + 14.7n} 0 {tread + 2*tslot} 0 {tread + 2*tslot + 0.3n} {vdd} {tread + 2*tslot + 14.4n} {vdd} {tread + 2*tslot + 14.7n} 0 {tsecond + 1*tslot} 0 {tsecond + 1*tslot + 0.3n} {vdd} {tsecond + 1*tslot + 14.4n} {vdd} {tsecond + 1*tslot + 14.7n} 0)
rrsel12 rselsrc12 rsel12 100
vrsel13 rselsrc13 0 pwl(0 0 {tlead + 13*tslot} 0 {tlead + 13*tslot + 0.3n} {vdd} {tlead + 13*tslot + 14.4n} {vdd} {tlead + 13*tslot + 14.7n} 0 {tsecond - 7*tslot} 0 {tsecond - 7*tslot + 0.3n} {vdd} {tsecond - 7*tslot + 14.4n} {vdd} {tsecond - 7*tslot + 14.7n} 0)
rrsel13 rselsrc13 rsel13 100
vrsel14 rselsrc14 0 pwl(0 0 {tlead + 14*tslot} 0 {tlead + 14*tslot + 0.3n} {vdd} {tlead + 14*tslot + 14.4n} {vdd} {tlead + 14*tslot + 14.7n} 0 {tsecond - 6*tslot} 0 {tsecond - 6*tslot + 0.3n} {vdd} {tsecond - 6*tslot + 14.4n} {vdd} {tsecond - 6*tslot + 14.7n} 0)
rrsel14 rselsrc14 rsel14 100
vrsel15 rselsrc15 0 pwl(0 0 {tlead + 15*tslot} 0 {tlead + 15*tslot + 0.3n} {vdd} {tlead + 15*tslot + 14.4n} {vdd} {tlead + 15*tslot + 14.7n} 0 {tsecond - 5*tslot} 0 {tsecond - 5*tslot + 0.3n} {vdd} {tsecond - 5*tslot + 14.4n} {vdd} {tsecond - 5*tslot + 14.7n} 0)
rrsel15 rselsrc15 rsel15 100
vrsel16 rselsrc16 0 pwl(0 0 {tlead + 16*tslot} 0 {tlead + 16*tslot + 0.3n} {vdd} {tlead + 16*tslot + 14.4n} {vdd} {tlead + 16*tslot + 14.7n} 0 {tsecond - 4*tslot} 0 {tsecond - 4*tslot + 0.3n} {vdd} {tsecond - 4*tslot + 14.4n} {vdd} {tsecond - 4*tslot + 14.7n} 0)
rrsel16 rselsrc16 rsel16 100
vrsel17 rselsrc17 0 pwl(0 0 {tlead + 17*tslot} 0 {tlead + 17*tslot + 0.3n} {vdd} {tlead + 17*tslot + 14.4n} {vdd} {tlead + 17*tslot + 14.7n} 0 {tsecond - 3*tslot} 0 {tsecond - 3*tslot + 0.3n} {vdd} {tsecond - 3*tslot + 14.4n} {vdd} {tsecond - 3*tslot + 14.7n} 0)
rrsel17 rselsrc17 rsel17 100
vrsel18 rselsrc18 0 pwl(0 0 {tlead + 18*tslot} 0 {tlead + 18*tslot + 0.3n} {vdd} {tlead + 18*tslot + 14.4n} {vdd} {tlead + 18*tslot + 14.7n} 0 {tsecond - 2*tslot} 0 {tsecond - 2*tslot + 0.3n} {vdd} {tsecond - 2*tslot + 14.4n} {vdd} {tsecond - 2*tslot + 14.7n} 0)
rrsel18 rselsrc18 rsel18 100
vrsel19 rselsrc19 0 pwl(0 0 {tlead + 19*tslot} 0 {tlead + 19*tslot + 0.3n} {vdd} {tlead + 19*tslot + 14.4n} {vdd} {tlead + 19*tslot + 14.7n} 0 {tread + 3*tslot} 0 {tread + 3*tslot + 0.3n} {vdd} {tread + 3*tslot + 14.4n} {vdd} {tread + 3*tslot + 14.7n} 0 {tsecond + 2*tslot} 0 {tsecond + 2*tslot + 0.3n} {vdd} {tsecond + 2*tslot + 14.4n} {vdd} {tsecond + 2*tslot + 14.7n} 0)
rrsel19 rselsrc19 rsel19 100
vrsel20 rselsrc20 0 pwl(0 0 {tlead + 20*tslot} 0 {tlead + 20*tslot + 0.3n} {vdd} {tlead + 20*tslot + 14.4n} {vdd} {tlead + 20*tslot + 14.7n} 0)
rrsel20 rselsrc20 rsel20 100
vrsel21 rselsrc21 0 pwl(0 0 {tlead + 21*tslot} 0 {tlead + 21*tslot + 0.3n} {vdd} {tlead + 21*tslot + 14.4n} {vdd} {tlead + 21*tslot + 14.7n} 0 {tread + 4*tslot} 0 {tread + 4*tslot + 0.3n} {vdd} {tread + 4*tslot + 14.4n} {vdd} {tread + 4*tslot + 14.7n} 0 {tsecond + 3*tslot} 0 {tsecond + 3*tslot + 0.3n} {vdd} {tsecond + 3*tslot + 14.4n} {vdd} {tsecond + 3*tslot + 14.7n} 0)
rrsel21 rselsrc21 rsel21 100
vrsel22 rselsrc22 0 pwl(0 0 {tlead + 22*tslot} 0 {tlead + 22*tslot + 0.3n} {vdd} {tlead + 22*tslot + 14.4n} {vdd} {tlead + 22*tslot + 14.7n} 0)
rrsel22 rselsrc22 rsel22 100
vrsel23 rselsrc23 0 pwl(0 0 {tlead + 23*tslot} 0 {tlead + 23*tslot + 0.3n} {vdd} {tlead + 23*tslot + 14.4n} {vdd} {tlead + 23*tslot + 14.7n} 0)
rrsel23 rselsrc23 rsel23 100
vrsel24 rselsrc24 0 pwl(0 0 {tlead + 24*tslot} 0 {tlead + 24*tslot + 0.3n} {vdd} {tlead + 24*tslot + 14.4n} {vdd} {tlead + 24*tslot + 14.7n} 0)
rrsel24 rselsrc24 rsel24 100
vrsel25 rselsrc25 0 pwl(0 0 {tlead + 25*tslot} 0 {tlead + 25*tslot + 0.3n} {vdd} {tlead + 25*tslot + 14.4n} {vdd} {tlead + 25*tslot + 14.7n} 0)
rrsel25 rselsrc25 rsel25 100
vrsel26 rselsrc26 0 pwl(0 0 {tlead + 26*tslot} 0 {tlead + 26*tslot + 0.3n} {vdd} {tlead + 26*tslot + 14.4n} {vdd} {tlead + 26*tslot + 14.7n} 0)
rrsel26 rselsrc26 rsel26 100
vrsel27 rselsrc27 0 pwl(0 0 {tlead + 27*tslot} 0 {tlead + 27*tslot + 0.3n} {vdd} {tlead + 27*tslot + 14.4n} {vdd} {tlead + 27*tslot + 14.7n} 0)
rrsel27 rselsrc27 rsel27 100
vrsel28 rselsrc28 0 pwl(0 0 {tlead + 28*tslot} 0 {tlead + 28*tslot + 0.3n} {vdd} {tlead + 28*tslot + 14.4n} {vdd} {tlead + 28*tslot + 14.7n} 0 {tread + 5*tslot} 0 {tread + 5*tslot + 0.3n} {vdd} {tread + 5*tslot + 14.4n} {vdd} {tread + 5*tslot + 14.7n} 0 {tsecond + 4*tslot} 0 {tsecond + 4*tslot + 0.3n} {vdd} {tsecond + 4*tslot + 14.4n} {vdd} {tsecond + 4*tslot + 14.7n} 0)
rrsel28 rselsrc28 rsel28 100
vrsel29 rselsrc29 0 pwl(0 0 {tlead + 29*tslot} 0 {tlead + 29*tslot + 0.3n} {vdd} {tlead + 29*tslot + 14.4n} {vdd} {tlead + 29*tslot + 14.7n} 0)
rrsel29 rselsrc29 rsel29 100
vrsel30 rselsrc30 0 pwl(0 0 {tlead + 30*tslot} 0 {tlead + 30*tslot + 0.3n} {vdd} {tlead + 30*tslot + 14.4n} {vdd} {tlead + 30*tslot + 14.7n} 0)
rrsel30 rselsrc30 rsel30 100
vrsel31 rselsrc31 0 pwl(0 0 {tlead + 31*tslot} 0 {tlead + 31*tslot + 0.3n} {vdd} {tlead + 31*tslot + 14.4n} {vdd} {tlead + 31*tslot + 14.7n} 0)
rrsel31 rselsrc31 rsel31 100

xtop vdd 0 vin clk stop rst_n vctrl
+ rsel0 rsel1 rsel2 rsel3 rsel4 rsel5 rsel6 rsel7 rsel8 rsel9 rsel10 rsel11 rsel12 rsel13 rsel14 rsel15 rsel16 rsel17 rsel18 rsel19 rsel20 rsel21 rsel22 rsel23 rsel24 rsel25 rsel26 rsel27 rsel28 rsel29 rsel30 rsel31
+ vout held gavel_strobe
cload vout 0 1p

.control
set num_threads=1
* hold nodes by their names in the extracted array
save v(clk) v(vin) v(vout) v(held) v(xtop.trunk) v(xtop.s0) v(xtop.s31) v(xtop.last) v(xtop.s4) v(xtop.xarray.xcell4_hold) v(xtop.s12) v(xtop.xarray.xcell12_hold) v(xtop.s19) v(xtop.xarray.xcell19_hold) v(xtop.s21) v(xtop.xarray.xcell21_hold) v(xtop.s28) v(xtop.xarray.xcell28_hold)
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
set vcm = "$&vcm"
set vbottom = "$&vbottom"
alter @vin[pwl] = [ 0 $vcm 1e-6 $vcm ]

* Operating points from here on come from a pseudo-transient alone. Newton, gmin and
* source stepping fail at the cold corners and cost minutes before it runs anyway.
optran 0 0 0 10n 10u 0

set vctrl_source = vcontrol
set vctrl_first = xtop.s0
set vctrl_final = xtop.s31
set vctrl_end = xtop.last
.endc

.include vctrl_search.sp

.control
* clock edge and latency of the chosen try
meas tran tedge1 when v(clk)=$&half rise=1
meas tran tsample0 when v(xtop.s0)=$&half fall=1
let latency = tsample0 - tedge1
set tedge1 = "$&tedge1"
set latency = "$&latency"

* judged frame: segments 0 and 3 at the bottom, 1 at the top, 2 mixed in pairs, the
* warm-up frame at the centre
* every level change starts just after the cell before it has sampled
compose change values -1 8 16 18 20 22 24
compose after values 0 1 0 1 0 1 0
let pattern = vector(32)
let pattern[0] = 0
let pattern[1] = $vcm
let base = $tedge1 + $latency + tjudged - tfirst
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

tran 0.5n 1230n 0 5n
meas tran theld when v(held)=$&half rise=2
echo "vctrl_v = $vctrl_v"
echo "cell hold_after_sample hold_before_held first_read second_read" > droop_cells.txt
let before_held = theld - 1e-9
meas tran sample4 when v(xtop.s4)=$&half fall=2
let after_sample = sample4 + 1e-9
meas tran early4 find v(xtop.xarray.xcell4_hold) at=$&after_sample
meas tran late4 find v(xtop.xarray.xcell4_hold) at=$&before_held
let first = tread + 1 * tslot + 14.4e-9
let second = tsecond + 0 * tslot + 14.4e-9
meas tran first4 find v(vout) at=$&first
meas tran second4 find v(vout) at=$&second
echo "4 $&early4 $&late4 $&first4 $&second4" >> droop_cells.txt
meas tran sample12 when v(xtop.s12)=$&half fall=2
let after_sample = sample12 + 1e-9
meas tran early12 find v(xtop.xarray.xcell12_hold) at=$&after_sample
meas tran late12 find v(xtop.xarray.xcell12_hold) at=$&before_held
let first = tread + 2 * tslot + 14.4e-9
let second = tsecond + 1 * tslot + 14.4e-9
meas tran first12 find v(vout) at=$&first
meas tran second12 find v(vout) at=$&second
echo "12 $&early12 $&late12 $&first12 $&second12" >> droop_cells.txt
meas tran sample19 when v(xtop.s19)=$&half fall=2
let after_sample = sample19 + 1e-9
meas tran early19 find v(xtop.xarray.xcell19_hold) at=$&after_sample
meas tran late19 find v(xtop.xarray.xcell19_hold) at=$&before_held
let first = tread + 3 * tslot + 14.4e-9
let second = tsecond + 2 * tslot + 14.4e-9
meas tran first19 find v(vout) at=$&first
meas tran second19 find v(vout) at=$&second
echo "19 $&early19 $&late19 $&first19 $&second19" >> droop_cells.txt
meas tran sample21 when v(xtop.s21)=$&half fall=2
let after_sample = sample21 + 1e-9
meas tran early21 find v(xtop.xarray.xcell21_hold) at=$&after_sample
meas tran late21 find v(xtop.xarray.xcell21_hold) at=$&before_held
let first = tread + 4 * tslot + 14.4e-9
let second = tsecond + 3 * tslot + 14.4e-9
meas tran first21 find v(vout) at=$&first
meas tran second21 find v(vout) at=$&second
echo "21 $&early21 $&late21 $&first21 $&second21" >> droop_cells.txt
meas tran sample28 when v(xtop.s28)=$&half fall=2
let after_sample = sample28 + 1e-9
meas tran early28 find v(xtop.xarray.xcell28_hold) at=$&after_sample
meas tran late28 find v(xtop.xarray.xcell28_hold) at=$&before_held
let first = tread + 5 * tslot + 14.4e-9
let second = tsecond + 4 * tslot + 14.4e-9
meas tran first28 find v(vout) at=$&first
meas tran second28 find v(vout) at=$&second
echo "28 $&early28 $&late28 $&first28 $&second28" >> droop_cells.txt
.endc
.end
