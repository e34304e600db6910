gavel-strobe inl: captures along a slow input ramp, endpoint fit of each cell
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
.param tcapture0 = {tfirst + 20*tclk}
.param tcapture = {9*tclk}
.param tread = 135n
.param tslot = 15n
.param captures = 5
.csparam supply = {vdd}
.csparam tfirst = {tfirst}
.csparam tcapture0 = {tcapture0}
.csparam tcapture = {tcapture}
.csparam tread = {tread}
.csparam tslot = {tslot}
.csparam captures = {captures}

vdd vdd 0 {vdd}
vcontrol vctrlsrc 0 0.6
rcontrol vctrlsrc vctrl 1k

* input through 50 ohm
vin vinsrc 0 pwl(0 0.8 1u 0.8)
rin vinsrc vin 50

* clock, stop and reset
* The first record is stopped, read in full and re-armed before the first capture, as
* the memory runs in a system. Each capture is then a stop, reads and a re-arm 276 ns
* after its launch.
vclk clksrc 0 pulse(0 {vdd} {tfirst} {tedge} {tedge} {thigh - tedge} {tclk})
rclk clksrc clk 50
vstop stoplead 0 pulse(0 {vdd} {tfirst + 9.3n} {tedge} {tedge} 8n 1)
vstopcapture stopsrc stoplead pulse(0 {vdd} {tcapture0 + 9.3n} {tedge} {tedge} 8n {tcapture})
rstop stopsrc stop 50
vrst rstlead 0 pwl(0 0 2n 0 2.2n {vdd})
vrearm rstsrc rstlead pulse(0 {-vdd} {trearm} {tedge} {tedge} 2n {tcapture})
rrst rstsrc rst_n 50

* every cell read once in the discarded record, then in each capture a read of cell 2 that brings
* col down from its idle level and the measured cells in order
vrsel0 rsellead0 0 pulse(0 {vdd} {tlead + 0*tslot} 0.3n 0.3n 14.1n 1)
vrselcapture0 rselsrc0 rsellead0 pulse(0 {vdd} {tcapture0 + tread + 1*tslot} 0.3n 0.3n 14.1n {tcapture})
rrsel0 rselsrc0 rsel0 100
vrsel1 rselsrc1 0 pulse(0 {vdd} {tlead + 1*tslot} 0.3n 0.3n 14.1n 1)
rrsel1 rselsrc1 rsel1 100
vrsel2 rsellead2 0 pulse(0 {vdd} {tlead + 2*tslot} 0.3n 0.3n 14.1n 1)
vrselcapture2 rselsrc2 rsellead2 pulse(0 {vdd} {tcapture0 + tread + 0*tslot} 0.3n 0.3n 14.1n {tcapture})
rrsel2 rselsrc2 rsel2 100
vrsel3 rselsrc3 0 pulse(0 {vdd} {tlead + 3*tslot} 0.3n 0.3n 14.1n 1)
rrsel3 rselsrc3 rsel3 100
vrsel4 rsellead4 0 pulse(0 {vdd} {tlead + 4*tslot} 0.3n 0.3n 14.1n 1)
vrselcapture4 rselsrc4 rsellead4 pulse(0 {vdd} {tcapture0 + tread + 2*tslot} 0.3n 0.3n 14.1n {tcapture})
rrsel4 rselsrc4 rsel4 100
vrsel5 rselsrc5 0 pulse(0 {vdd} {tlead + 5*tslot} 0.3n 0.3n 14.1n 1)
rrsel5 rselsrc5 rsel5 100
vrsel6 rselsrc6 0 pulse(0 {vdd} {tlead + 6*tslot} 0.3n 0.3n 14.1n 1)
rrsel6 rselsrc6 rsel6 100
vrsel7 rselsrc7 0 pulse(0 {vdd} {tlead + 7*tslot} 0.3n 0.3n 14.1n 1)
rrsel7 rselsrc7 rsel7 100
vrsel8 rselsrc8 0 pulse(0 {vdd} {tlead + 8*tslot} 0.3n 0.3n 14.1n 1)
rrsel8 rselsrc8 rsel8 100
vrsel9 rsellead9 0 pulse(0 {vdd} {tlead + 9*tslot} 0.3n 0.3n 14.1n 1)
vrselcapture9 rselsrc9 rsellead9 pulse(0 {vdd} {tcapture0 + tread + 3*tslot} 0.3n 0.3n 14.1n {tcapture})
rrsel9 rselsrc9 rsel9 100
vrsel10 rselsrc10 0 pulse(0 {vdd} {tlead + 10*tslot} 0.3n 0.3n 14.1n 1)
rrsel10 rselsrc10 rsel10 100
vrsel11 rselsrc11 0 pulse(0 {vdd} {tlead + 11*tslot} 0.3n 0.3n 14.1n 1)
rrsel11 rselsrc11 rsel11 100
vrsel12 rselsrc12 0 pulse(0 {vdd} {tlead + 12*tslot} 0.3n 0.3n 14.1n 1)
rrsel12 rselsrc12 rsel12 100
vrsel13 rsellead13 0 pulse(0 {vdd} {tlead + 13*tslot} 0.3n 0.3n 14.1n 1)
vrselcapture13 rselsrc13 rsellead13 pulse(0 {vdd} {tcapture0 + tread + 4*tslot} 0.3n 0.3n 14.1n {tcapture})
rrsel13 rselsrc13 rsel13 100
vrsel14 rselsrc14 0 pulse(0 {vdd} {tlead + 14*tslot} 0.3n 0.3n 14.1n 1)
rrsel14 rselsrc14 rsel14 100
vrsel15 rselsrc15 0 pulse(0 {vdd} {tlead + 15*tslot} 0.3n 0.3n 14.1n 1)
rrsel15 rselsrc15 rsel15 100
vrsel16 rselsrc16 0 pulse(0 {vdd} {tlead + 16*tslot} 0.3n 0.3n 14.1n 1)
rrsel16 rselsrc16 rsel16 100
vrsel17 rselsrc17 0 pulse(0 {vdd} {tlead + 17*tslot} 0.3n 0.3n 14.1n 1)
rrsel17 rselsrc17 rsel17 100
vrsel18 rsellead18 0 pulse(0 {vdd} {tlead + 18*tslot} 0.3n 0.3n 14.1n 1)
vrselcapture18 rselsrc18 rsellead18 pulse(0 {vdd} {tcapture0 + tread + 5*tslot} 0.3n 0.3n 14.1n {tcapture})
rrsel18 rselsrc18 rsel18 100
vrsel19 rselsrc19 0 pulse(0 {vdd} {tlead + 19*tslot} 0.3n 0.3n 14.1n 1)
rrsel19 rselsrc19 rsel19 100
vrsel20 rselsrc20 0 pulse(0 {vdd} {tlead + 20*tslot} 0.3n 0.3n 14.1n 1)
rrsel20 rselsrc20 rsel20 100
vrsel21 rselsrc21 0 pulse(0 {vdd} {tlead + 21*tslot} 0.3n 0.3n 14.1n 1)
rrsel21 rselsrc21 rsel21 100
vrsel22 rsellead22 0 pulse(0 {vdd} {tlead + 22*tslot} 0.3n 0.3n 14.1n 1)
vrselcapture22 rselsrc22 rsellead22 pulse(0 {vdd} {tcapture0 + tread + 6*tslot} 0.3n 0.3n 14.1n {tcapture})
rrsel22 rselsrc22 rsel22 100
vrsel23 rselsrc23 0 pulse(0 {vdd} {tlead + 23*tslot} 0.3n 0.3n 14.1n 1)
rrsel23 rselsrc23 rsel23 100
vrsel24 rselsrc24 0 pulse(0 {vdd} {tlead + 24*tslot} 0.3n 0.3n 14.1n 1)
rrsel24 rselsrc24 rsel24 100
vrsel25 rselsrc25 0 pulse(0 {vdd} {tlead + 25*tslot} 0.3n 0.3n 14.1n 1)
rrsel25 rselsrc25 rsel25 100
vrsel26 rselsrc26 0 pulse(0 {vdd} {tlead + 26*tslot} 0.3n 0.3n 14.1n 1)
rrsel26 rselsrc26 rsel26 100
vrsel27 rsellead27 0 pulse(0 {vdd} {tlead + 27*tslot} 0.3n 0.3n 14.1n 1)
vrselcapture27 rselsrc27 rsellead27 pulse(0 {vdd} {tcapture0 + tread + 7*tslot} 0.3n 0.3n 14.1n {tcapture})
rrsel27 rselsrc27 rsel27 100
vrsel28 rselsrc28 0 pulse(0 {vdd} {tlead + 28*tslot} 0.3n 0.3n 14.1n 1)
rrsel28 rselsrc28 rsel28 100
vrsel29 rselsrc29 0 pulse(0 {vdd} {tlead + 29*tslot} 0.3n 0.3n 14.1n 1)
rrsel29 rselsrc29 rsel29 100
vrsel30 rselsrc30 0 pulse(0 {vdd} {tlead + 30*tslot} 0.3n 0.3n 14.1n 1)
rrsel30 rselsrc30 rsel30 100
vrsel31 rsellead31 0 pulse(0 {vdd} {tlead + 31*tslot} 0.3n 0.3n 14.1n 1)
vrselcapture31 rselsrc31 rsellead31 pulse(0 {vdd} {tcapture0 + tread + 8*tslot} 0.3n 0.3n 14.1n {tcapture})
rrsel31 rselsrc31 rsel31 100

xtop vdd 0 vin clk stop rst_n vctrl
+ rsel0 rsel1 rsel2 rsel3 rsel4 rsel5 rsel6 rsel7 rsel8 rsel9 rsel10 rsel11 rsel12 rsel13 rsel14 rsel15 rsel16 rsel17 rsel18 rsel19 rsel20 rsel21 rsel22 rsel23 rsel24 rsel25 rsel26 rsel27 rsel28 rsel29 rsel30 rsel31
+ vout held gavel_strobe
cload vout 0 1p

.control
set num_threads=1
save v(clk) v(vin) v(vout) v(held) v(xtop.trunk) v(xtop.s0) v(xtop.s31) v(xtop.last) v(xtop.s4) v(xtop.s9) v(xtop.s13) v(xtop.s18) v(xtop.s22) v(xtop.s27) v(xtop.xbias.src) v(xtop.xbias.pr)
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

* ramp from cell 0 of the first capture to cell 31 of the last, the discarded record at the bottom
let launch = $tedge1 - tfirst + tcapture0
let ramp_start = launch + $latency
let ramp_end = launch + $latency + (captures - 1) * tcapture + 31e-9
alter @vin[pwl] = [ 0 $vbottom $&ramp_start $vbottom $&ramp_end $vtop 4e-6 $vtop ]

let tstop = tcapture0 + captures * tcapture - 16e-9
tran 0.5n $&tstop 0 5n
echo "vctrl_v = $vctrl_v"
compose cells values 0 4 9 13 18 22 27 31
echo "capture cell input read source_vsd" > inl_points.txt
let capture = 0
while capture < captures
  let wave = capture + 2
  let k = 0
  while k < 8
    let cell = cells[k]
    set cell = "$&cell"
    meas tran sampled when v(xtop.s$cell)=$&half fall=$&wave
    let read_at = tcapture0 + capture * tcapture + tread + (k + 1) * tslot + 14.4e-9
    meas tran input find v(vin) at=$&sampled
    meas tran level find v(vout) at=$&read_at
    meas tran source find v(xtop.xbias.src) at=$&read_at
    let source_vsd = supply - source
    echo "$&capture $&cell $&input $&level $&source_vsd" >> inl_points.txt
    let k = k + 1
  end
  let capture = capture + 1
end
.endc
.end
