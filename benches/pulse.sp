gavel-strobe pulse: a 200 mV, 10 ns pulse with 1 ns edges captured and read back
.include ../circuits/gavel_strobe.spice

* Levels come within 0.3 mV of a run at reltol 1e-4 (func at tt) in two thirds of its time.
* dltune, which judges the mean step, keeps the tighter setting.
.option reltol=3e-4

.param tclk = 32n
.param thigh = 12.8n
.param tedge = 0.2n
.param tfirst = 4n
.param tlead = 182n
.param trearm = 664n
.param tjudged = {tfirst + 21*tclk}
.param tstop = {tjudged + tclk + 9.3n}
.param tread = {tstop + 134.7n}
.param tslot = 15n
.csparam supply = {vdd}
.csparam tfirst = {tfirst}
.csparam tjudged = {tjudged}
.csparam tlead = {tlead}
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
* The first record is stopped, read in full and re-armed before the pulse, as the
* memory runs in a system. Its reads give the chain's gain and offset.
vstop stopsrc 0 pwl(0 0 {tfirst + tclk + 9.3n} 0 {tfirst + tclk + 9.5n} {vdd} {tfirst + tclk + 17.5n} {vdd} {tfirst + tclk + 17.7n} 0 {tstop} 0 {tstop + 0.2n} {vdd} {tstop + 8.2n} {vdd} {tstop + 8.4n} 0)
rstop stopsrc stop 50
vrst rstsrc 0 pwl(0 0 2n 0 2.2n {vdd} {trearm} {vdd} {trearm + 0.2n} 0 {trearm + 2.2n} 0 {trearm + 2.4n} {vdd})
rrst rstsrc rst_n 50

* both records read in cell order
vrsel0 rselsrc0 0 pwl(0 0 {tlead + 0*tslot} 0 {tlead + 0*tslot + 0.3n} {vdd} {tlead + 0*tslot + 14.4n} {vdd} {tlead + 0*tslot + 14.7n} 0 {tread + 0*tslot} 0 {tread + 0*tslot + 0.3n} {vdd} {tread + 0*tslot + 14.4n} {vdd} {tread + 0*tslot + 14.7n} 0)
rrsel0 rselsrc0 rsel0 100
vrsel1 rselsrc1 0 pwl(0 0 {tlead + 1*tslot} 0 {tlead + 1*tslot + 0.3n} {vdd} {tlead + 1*tslot + 14.4n} {vdd} {tlead + 1*tslot + 14.7n} 0 {tread + 1*tslot} 0 {tread + 1*tslot + 0.3n} {vdd} {tread + 1*tslot + 14.4n} {vdd} {tread + 1*tslot + 14.7n} 0)
rrsel1 rselsrc1 rsel1 100
vrsel2 rselsrc2 0 pwl(0 0 {tlead + 2*tslot} 0 {tlead + 2*tslot + 0.3n} {vdd} {tlead + 2*tslot + 14.4n} {vdd} {tlead + 2*tslot + 14.7n} 0 {tread + 2*tslot} 0 {tread + 2*tslot + 0.3n} {vdd} {tread + 2*tslot + 14.4n} {vdd} {tread + 2*tslot + 14.7n} 0)
rrsel2 rselsrc2 rsel2 100
vrsel3 rselsrc3 0 pwl(0 0 {tlead + 3*tslot} 0 {tlead + 3*tslot + 0.3n} {vdd} {tlead + 3*tslot + 14.4n} {vdd} {tlead + 3*tslot + 14.7n} 0 {tread + 3*tslot} 0 {tread + 3*tslot + 0.3n} {vdd} {tread + 3*tslot + 14.4n} {vdd} {tread + 3*tslot + 14.7n} 0)
rrsel3 rselsrc3 rsel3 100
vrsel4 rselsrc4 0 pwl(0 0 {tlead + 4*tslot} 0 {tlead + 4*tslot + 0.3n} {vdd} {tlead + 4*tslot + 14.4n} {vdd} {tlead + 4*tslot + 14.7n} 0 {tread + 4*tslot} 0 {tread + 4*tslot + 0.3n} {vdd} {tread + 4*tslot + 14.4n} {vdd} {tread + 4*tslot + 14.7n} 0)
rrsel4 rselsrc4 rsel4 100
vrsel5 rselsrc5 0 pwl(0 0 {tlead + 5*tslot} 0 {tlead + 5*tslot + 0.3n} {vdd} {tlead + 5*tslot + 14.4n} {vdd} {tlead + 5*tslot + 14.7n} 0 {tread + 5*tslot} 0 {tread + 5*tslot + 0.3n} {vdd} {tread + 5*tslot + 14.4n} {vdd} {tread + 5*tslot + 14.7n} 0)
rrsel5 rselsrc5 rsel5 100
vrsel6 rselsrc6 0 pwl(0 0 {tlead + 6*tslot} 0 {tlead + 6*tslot + 0.3n} {vdd} {tlead + 6*tslot + 14.4n} {vdd} {tlead + 6*tslot + 14.7n} 0 {tread + 6*tslot} 0 {tread + 6*tslot + 0.3n} {vdd} {tread + 6*tslot + 14.4n} {vdd} {tread + 6*tslot + 14.7n} 0)
rrsel6 rselsrc6 rsel6 100
vrsel7 rselsrc7 0 pwl(0 0 {tlead + 7*tslot} 0 {tlead + 7*tslot + 0.3n} {vdd} {tlead + 7*tslot + 14.4n} {vdd} {tlead + 7*tslot + 14.7n} 0 {tread + 7*tslot} 0 {tread + 7*tslot + 0.3n} {vdd} {tread + 7*tslot + 14.4n} {vdd} {tread + 7*tslot + 14.7n} 0)
rrsel7 rselsrc7 rsel7 100
vrsel8 rselsrc8 0 pwl(0 0 {tlead + 8*tslot} 0 {tlead + 8*tslot + 0.3n} {vdd} {tlead + 8*tslot + 14.4n} {vdd} {tlead + 8*tslot + 14.7n} 0 {tread + 8*tslot} 0 {tread + 8*tslot + 0.3n} {vdd} {tread + 8*tslot + 14.4n} {vdd} {tread + 8*tslot + 14.7n} 0)
rrsel8 rselsrc8 rsel8 100
vrsel9 rselsrc9 0 pwl(0 0 {tlead + 9*tslot} 0 {tlead + 9*tslot + 0.3n} {vdd} {tlead + 9*tslot + 14.4n} {vdd} {tlead + 9*tslot + 14.7n} 0 {tread + 9*tslot} 0 {tread + 9*tslot + 0.3n} {vdd} {tread + 9*tslot + 14.4n} {vdd} {tread + 9*tslot + 14.7n} 0)
rrsel9 rselsrc9 rsel9 100
vrsel10 rselsrc10 0 pwl(0 0 {tlead + 10*tslot} 0 {tlead + 10*tslot + 0.3n} {vdd} {tlead + 10*tslot + 14.4n} {vdd} {tlead + 10*tslot + 14.7n} 0 {tread + 10*tslot} 0 {tread + 10*tslot + 0.3n} {vdd} {tread + 10*tslot + 14.4n} {vdd} {tread + 10*tslot + 14.7n} 0)
rrsel10 rselsrc10 rsel10 100
vrsel11 rselsrc11 0 pwl(0 0 {tlead + 11*tslot} 0 {tlead + 11*tslot + 0.3n} {vdd} {tlead + 11*tslot + 14.4n} {vdd} {tlead + 11*tslot + 14.7n} 0 {tread + 11*tslot} 0 {tread + 11*tslot + 0.3n} {vdd} {tread + 11*tslot + 14.4n} {vdd} {tread + 11*tslot + 14.7n} 0)
rrsel11 rselsrc11 rsel11 100
vrsel12 rselsrc12 0 pwl(0 0 {tlead + 12*tslot} 0 {tlead + 12*tslot + 0.3n} {vdd} {tlead + 12*tslot + 14.4n} {vdd} {tlead + 12*tslot + 14.7n} 0 {tread + 12*tslot} 0 {tread + 12*tslot + 0.3n} {vdd} {tread + 12*tslot + 14.4n} {vdd} {tread + 12*tslot + 14.7n} 0)
rrsel12 rselsrc12 rsel12 100
vrsel13 rselsrc13 0 pwl(0 0 {tlead + 13*tslot} 0 {tlead + 13*tslot + 0.3n} {vdd} {tlead + 13*tslot + 14.4n} {vdd} {tlead + 13*tslot + 14.7n} 0 {tread + 13*tslot} 0 {tread + 13*tslot + 0.3n} {vdd} {tread + 13*tslot + 14.4n} {vdd} {tread + 13*tslot + 14.7n} 0)
rrsel13 rselsrc13 rsel13 100
vrsel14 rselsrc14 0 pwl(0 0 {tlead + 14*tslot} 0 {tlead + 14*tslot + 0.3n} {vdd} {tlead + 14*tslot + 14.4n} {vdd} {tlead + 14*tslot + 14.7n} 0 {tread + 14*tslot} 0 {tread + 14*tslot + 0.3n} {vdd} {tread + 14*tslot + 14.4n} {vdd} {tread + 14*tslot + 14.7n} 0)
rrsel14 rselsrc14 rsel14 100
vrsel15 rselsrc15 0 pwl(0 0 {tlead + 15*tslot} 0 {tlead + 15*tslot + 0.3n} {vdd} {tlead + 15*tslot + 14.4n} {vdd} {tlead + 15*tslot + 14.7n} 0 {tread + 15*tslot} 0 {tread + 15*tslot + 0.3n} {vdd} {tread + 15*tslot + 14.4n} {vdd} {tread + 15*tslot + 14.7n} 0)
rrsel15 rselsrc15 rsel15 100
vrsel16 rselsrc16 0 pwl(0 0 {tlead + 16*tslot} 0 {tlead + 16*tslot + 0.3n} {vdd} {tlead + 16*tslot + 14.4n} {vdd} {tlead + 16*tslot + 14.7n} 0 {tread + 16*tslot} 0 {tread + 16*tslot + 0.3n} {vdd} {tread + 16*tslot + 14.4n} {vdd} {tread + 16*tslot + 14.7n} 0)
rrsel16 rselsrc16 rsel16 100
vrsel17 rselsrc17 0 pwl(0 0 {tlead + 17*tslot} 0 {tlead + 17*tslot + 0.3n} {vdd} {tlead + 17*tslot + 14.4n} {vdd} {tlead + 17*tslot + 14.7n} 0 {tread + 17*tslot} 0 {tread + 17*tslot + 0.3n} {vdd} {tread + 17*tslot + 14.4n} {vdd} {tread + 17*tslot + 14.7n} 0)
rrsel17 rselsrc17 rsel17 100
vrsel18 rselsrc18 0 pwl(0 0 {tlead + 18*tslot} 0 {tlead + 18*tslot + 0.3n} {vdd} {tlead + 18*tslot + 14.4n} {vdd} {tlead + 18*tslot + 14.7n} 0 {tread + 18*tslot} 0 {tread + 18*tslot + 0.3n} {vdd} {tread + 18*tslot + 14.4n} {vdd} {tread + 18*tslot + 14.7n} 0)
rrsel18 rselsrc18 rsel18 100
vrsel19 rselsrc19 0 pwl(0 0 {tlead + 19*tslot} 0 {tlead + 19*tslot + 0.3n} {vdd} {tlead + 19*tslot + 14.4n} {vdd} {tlead + 19*tslot + 14.7n} 0 {tread + 19*tslot} 0 {tread + 19*tslot + 0.3n} {vdd} {tread + 19*tslot + 14.4n} {vdd} {tread + 19*tslot + 14.7n} 0)
rrsel19 rselsrc19 rsel19 100
vrsel20 rselsrc20 0 pwl(0 0 {tlead + 20*tslot} 0 {tlead + 20*tslot + 0.3n} {vdd} {tlead + 20*tslot + 14.4n} {vdd} {tlead + 20*tslot + 14.7n} 0 {tread + 20*tslot} 0 {tread + 20*tslot + 0.3n} {vdd} {tread + 20*tslot + 14.4n} {vdd} {tread + 20*tslot + 14.7n} 0)
rrsel20 rselsrc20 rsel20 100
vrsel21 rselsrc21 0 pwl(0 0 {tlead + 21*tslot} 0 {tlead + 21*tslot + 0.3n} {vdd} {tlead + 21*tslot + 14.4n} {vdd} {tlead + 21*tslot + 14.7n} 0 {tread + 21*tslot} 0 {tread + 21*tslot + 0.3n} {vdd} {tread + 21*tslot + 14.4n} {vdd} {tread + 21*tslot + 14.7n} 0)
rrsel21 rselsrc21 rsel21 100
vrsel22 rselsrc22 0 pwl(0 0 {tlead + 22*tslot} 0 {tlead + 22*tslot + 0.3n} {vdd} {tlead + 22*tslot + 14.4n} {vdd} {tlead + 22*tslot + 14.7n} 0 {tread + 22*tslot} 0 {tread + 22*tslot + 0.3n} {vdd} {tread + 22*tslot + 14.4n} {vdd} {tread + 22*tslot + 14.7n} 0)
rrsel22 rselsrc22 rsel22 100
vrsel23 rselsrc23 0 pwl(0 0 {tlead + 23*tslot} 0 {tlead + 23*tslot + 0.3n} {vdd} {tlead + 23*tslot + 14.4n} {vdd} {tlead + 23*tslot + 14.7n} 0 {tread + 23*tslot} 0 {tread + 23*tslot + 0.3n} {vdd} {tread + 23*tslot + 14.4n} {vdd} {tread + 23*tslot + 14.7n} 0)
rrsel23 rselsrc23 rsel23 100
vrsel24 rselsrc24 0 pwl(0 0 {tlead + 24*tslot} 0 {tlead + 24*tslot + 0.3n} {vdd} {tlead + 24*tslot + 14.4n} {vdd} {tlead + 24*tslot + 14.7n} 0 {tread + 24*tslot} 0 {tread + 24*tslot + 0.3n} {vdd} {tread + 24*tslot + 14.4n} {vdd} {tread + 24*tslot + 14.7n} 0)
rrsel24 rselsrc24 rsel24 100
vrsel25 rselsrc25 0 pwl(0 0 {tlead + 25*tslot} 0 {tlead + 25*tslot + 0.3n} {vdd} {tlead + 25*tslot + 14.4n} {vdd} {tlead + 25*tslot + 14.7n} 0 {tread + 25*tslot} 0 {tread + 25*tslot + 0.3n} {vdd} {tread + 25*tslot + 14.4n} {vdd} {tread + 25*tslot + 14.7n} 0)
rrsel25 rselsrc25 rsel25 100
vrsel26 rselsrc26 0 pwl(0 0 {tlead + 26*tslot} 0 {tlead + 26*tslot + 0.3n} {vdd} {tlead + 26*tslot + 14.4n} {vdd} {tlead + 26*tslot + 14.7n} 0 {tread + 26*tslot} 0 {tread + 26*tslot + 0.3n} {vdd} {tread + 26*tslot + 14.4n} {vdd} {tread + 26*tslot + 14.7n} 0)
rrsel26 rselsrc26 rsel26 100
vrsel27 rselsrc27 0 pwl(0 0 {tlead + 27*tslot} 0 {tlead + 27*tslot + 0.3n} {vdd} {tlead + 27*tslot + 14.4n} {vdd} {tlead + 27*tslot + 14.7n} 0 {tread + 27*tslot} 0 {tread + 27*tslot + 0.3n} {vdd} {tread + 27*tslot + 14.4n} {vdd} {tread + 27*tslot + 14.7n} 0)
rrsel27 rselsrc27 rsel27 100
vrsel28 rselsrc28 0 pwl(0 0 {tlead + 28*tslot} 0 {tlead + 28*tslot + 0.3n} {vdd} {tlead + 28*tslot + 14.4n} {vdd} {tlead + 28*tslot + 14.7n} 0 {tread + 28*tslot} 0 {tread + 28*tslot + 0.3n} {vdd} {tread + 28*tslot + 14.4n} {vdd} {tread + 28*tslot + 14.7n} 0)
rrsel28 rselsrc28 rsel28 100
vrsel29 rselsrc29 0 pwl(0 0 {tlead + 29*tslot} 0 {tlead + 29*tslot + 0.3n} {vdd} {tlead + 29*tslot + 14.4n} {vdd} {tlead + 29*tslot + 14.7n} 0 {tread + 29*tslot} 0 {tread + 29*tslot + 0.3n} {vdd} {tread + 29*tslot + 14.4n} {vdd} {tread + 29*tslot + 14.7n} 0)
rrsel29 rselsrc29 rsel29 100
vrsel30 rselsrc30 0 pwl(0 0 {tlead + 30*tslot} 0 {tlead + 30*tslot + 0.3n} {vdd} {tlead + 30*tslot + 14.4n} {vdd} {tlead + 30*tslot + 14.7n} 0 {tread + 30*tslot} 0 {tread + 30*tslot + 0.3n} {vdd} {tread + 30*tslot + 14.4n} {vdd} {tread + 30*tslot + 14.7n} 0)
rrsel30 rselsrc30 rsel30 100
vrsel31 rselsrc31 0 pwl(0 0 {tlead + 31*tslot} 0 {tlead + 31*tslot + 0.3n} {vdd} {tlead + 31*tslot + 14.4n} {vdd} {tlead + 31*tslot + 14.7n} 0 {tread + 31*tslot} 0 {tread + 31*tslot + 0.3n} {vdd} {tread + 31*tslot + 14.4n} {vdd} {tread + 31*tslot + 14.7n} 0)
rrsel31 rselsrc31 rsel31 100

xtop vdd 0 vin clk stop rst_n vctrl
+ rsel0 rsel1 rsel2 rsel3 rsel4 rsel5 rsel6 rsel7 rsel8 rsel9 rsel10 rsel11 rsel12 rsel13 rsel14 rsel15 rsel16 rsel17 rsel18 rsel19 rsel20 rsel21 rsel22 rsel23 rsel24 rsel25 rsel26 rsel27 rsel28 rsel29 rsel30 rsel31
+ vout held gavel_strobe
cload vout 0 1p

.control
set num_threads=1
save v(clk) v(vin) v(vout) v(held) v(xtop.trunk) v(xtop.s0) v(xtop.s31) v(xtop.last)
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
let vlow = vcm - 0.1
set vlow = "$&vlow"
alter @vin[pwl] = [ 0 $vlow 1e-6 $vlow ]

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

* two warm-up frames: segments 0 and 2 at the pulse's base, 1 and 3 at its top, for
* the chain's gain and offset
* pulse from cell 8 of the second judged frame
let lead = $tedge1 + $latency
let vpeak = $vlow + 0.2
let rise = lead + tjudged - tfirst + 32e-9 + 7.5e-9
let top_start = rise + 1e-9
let top_end = rise + 11e-9
let fall_end = rise + 12e-9
let pattern = vector(44)
let pattern[0] = 0
let pattern[1] = $vlow
let n = 0
while n < 8
  let start = lead + (8 * n + 7) * 1e-9 + 0.15e-9
  let pattern[4*n + 2] = start
  let pattern[4*n + 3] = $vlow + 0.2 * (n % 2)
  let pattern[4*n + 4] = start + 0.4e-9
  let pattern[4*n + 5] = $vlow + 0.2 * (1 - n % 2)
  let n = n + 1
end
let pattern[34] = rise
let pattern[35] = $vlow
let pattern[36] = top_start
let pattern[37] = vpeak
let pattern[38] = top_end
let pattern[39] = vpeak
let pattern[40] = fall_end
let pattern[41] = $vlow
let pattern[42] = 2e-6
let pattern[43] = $vlow
alter @vin[pwl] = pattern

tran 0.5n 1334n 0 5n
echo "vctrl_v = $vctrl_v"
echo "record cell time input read" > pulse_reads.txt
let record = 0
while record < 2
  let wave = 2 * record + 2
  meas tran tfirst3 when v(xtop.s0)=$&half fall=$&wave
  meas tran tlast3 when v(xtop.s31)=$&half fall=$&wave
  let reads = tlead + record * (tread - tlead)
  let cell = 0
  while cell < 32
    let sample = reads + cell * tslot + 14.4e-9
    let when = tfirst3 + cell * (tlast3 - tfirst3) / 31
    meas tran input find v(vin) at=$&when
    meas tran level find v(vout) at=$&sample
    echo "$&record $&cell $&when $&input $&level" >> pulse_reads.txt
    let cell = cell + 1
  end
  let record = record + 1
end

* input as drawn, 0.25 ns apart over the recorded frame
echo "time input" > pulse_input.txt
let when = tfirst3 - 2e-9
while when lt tlast3 + 2e-9
  meas tran input find v(vin) at=$&when
  echo "$&when $&input" >> pulse_input.txt
  let when = when + 0.25e-9
end
.endc
.end
