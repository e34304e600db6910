gavel-strobe droop: held cells at both ends of the span, 500 ns after the stop, four inputs in hold
.include ../circuits/gavel_strobe.spice

* At reltol 1e-3, with case 0 launched from idle, droop_mv moved from 1.09 to 0.97 mV at tt
* and from 1.17 to 1.50 mV at ss against runs at 3e-4, in 60% of the time. Levels carry
* more error at this setting (func at ss_cold moved by 2 mV), so the other level benches
* keep 3e-4. dltune, which judges the mean step, keeps the tighter setting.
.option reltol=1e-3

.param tclk = 32n
.param thigh = 12.8n
.param tedge = 0.2n
.param tfirst = 4n
.param tcase0 = {tfirst}
.param tcase = {19*tclk}
.param tstop = 9.3n
* held follows its clock edge by 0.4 to 0.6 ns, so the first read starts at least 10 ns after it
.param tread = {4*tclk + 10.8n}
.param tslot = 15n
.param tothers = {tread + 6*tslot}
.param tsecond = {tstop + 500n}
.param trearm = {tsecond + 5*tslot + 0.3n}
.param cases = 4
.csparam supply = {vdd}
.csparam tclk = {tclk}
.csparam tcase0 = {tcase0}
.csparam tcase = {tcase}
.csparam tread = {tread}
.csparam tslot = {tslot}
.csparam tsecond = {tsecond}
.csparam trearm = {trearm}
.csparam cases = {cases}

vdd vdd 0 {vdd}
vcontrol vctrlsrc 0 0.6
rcontrol vctrlsrc vctrl 1k

* input through 50 ohm
vin vinsrc 0 pwl(0 0.8 1u 0.8)
rin vinsrc vin 50

* clock, stop and reset
* Case 0 is the first wave after the operating point, and every later case the first wave
* after a re-arm. Each is stopped 9.3 ns after its launch and re-armed after its second
* block of reads, 19 clock periods after its launch.
vclk clksrc 0 pulse(0 {vdd} {tfirst} {tedge} {tedge} {thigh - tedge} {tclk})
rclk clksrc clk 50
vstop stopsrc 0 pulse(0 {vdd} {tcase0 + tstop} {tedge} {tedge} 8n {tcase})
rstop stopsrc stop 50
vrst rstlead 0 pwl(0 0 2n 0 2.2n {vdd})
vrearm rstsrc rstlead pulse(0 {-vdd} {tcase0 + trearm} {tedge} {tedge} 2n {tcase})
rrst rstsrc rst_n 50

* measured cells read from 10 ns after held and again 500 ns after the stop with the same
* select timing, 15 others read in between, the rest never
vrsel0 rselsrc0 0 pulse(0 {vdd} {tcase0 + tothers + 0*tslot} 0.3n 0.3n 14.1n {tcase})
rrsel0 rselsrc0 rsel0 100
vrsel1 rselsrc1 0 pulse(0 {vdd} {tcase0 + tothers + 1*tslot} 0.3n 0.3n 14.1n {tcase})
rrsel1 rselsrc1 rsel1 100
vrsel2 rselsrc2 0 pulse(0 {vdd} {tcase0 + tothers + 2*tslot} 0.3n 0.3n 14.1n {tcase})
rrsel2 rselsrc2 rsel2 100
vrsel3 rselsrc3 0 pulse(0 {vdd} {tcase0 + tothers + 3*tslot} 0.3n 0.3n 14.1n {tcase})
rrsel3 rselsrc3 rsel3 100
vrsel4 rsellead4 0 pulse(0 {vdd} {tcase0 + tread + 0*tslot} 0.3n 0.3n 14.1n {tcase})
vrselsecond4 rselsrc4 rsellead4 pulse(0 {vdd} {tcase0 + tsecond + 0*tslot} 0.3n 0.3n 14.1n {tcase})
rrsel4 rselsrc4 rsel4 100
rrsel5 rsel5 0 100
rrsel6 rsel6 0 100
vrsel7 rselsrc7 0 pulse(0 {vdd} {tcase0 + tothers + 4*tslot} 0.3n 0.3n 14.1n {tcase})
rrsel7 rselsrc7 rsel7 100
vrsel8 rselsrc8 0 pulse(0 {vdd} {tcase0 + tothers + 5*tslot} 0.3n 0.3n 14.1n {tcase})
rrsel8 rselsrc8 rsel8 100
vrsel9 rselsrc9 0 pulse(0 {vdd} {tcase0 + tothers + 6*tslot} 0.3n 0.3n 14.1n {tcase})
rrsel9 rselsrc9 rsel9 100
vrsel10 rselsrc10 0 pulse(0 {vdd} {tcase0 + tothers + 7*tslot} 0.3n 0.3n 14.1n {tcase})
rrsel10 rselsrc10 rsel10 100
vrsel11 rselsrc11 0 pulse(0 {vdd} {tcase0 + tothers + 8*tslot} 0.3n 0.3n 14.1n {tcase})
rrsel11 rselsrc11 rsel11 100
vrsel12 rsellead12 0 pulse(0 {vdd} {tcase0 + tread + 1*tslot} 0.3n 0.3n 14.1n {tcase})
vrselsecond12 rselsrc12 rsellead12 pulse(0 {vdd} {tcase0 + tsecond + 1*tslot} 0.3n 0.3n 14.1n {tcase})
rrsel12 rselsrc12 rsel12 100
vrsel13 rselsrc13 0 pulse(0 {vdd} {tcase0 + tothers + 9*tslot} 0.3n 0.3n 14.1n {tcase})
rrsel13 rselsrc13 rsel13 100
vrsel14 rselsrc14 0 pulse(0 {vdd} {tcase0 + tothers + 10*tslot} 0.3n 0.3n 14.1n {tcase})
rrsel14 rselsrc14 rsel14 100
vrsel15 rselsrc15 0 pulse(0 {vdd} {tcase0 + tothers + 11*tslot} 0.3n 0.3n 14.1n {tcase})
rrsel15 rselsrc15 rsel15 100
vrsel16 rselsrc16 0 pulse(0 {vdd} {tcase0 + tothers + 12*tslot} 0.3n 0.3n 14.1n {tcase})
rrsel16 rselsrc16 rsel16 100
vrsel17 rselsrc17 0 pulse(0 {vdd} {tcase0 + tothers + 13*tslot} 0.3n 0.3n 14.1n {tcase})
rrsel17 rselsrc17 rsel17 100
vrsel18 rselsrc18 0 pulse(0 {vdd} {tcase0 + tothers + 14*tslot} 0.3n 0.3n 14.1n {tcase})
rrsel18 rselsrc18 rsel18 100
vrsel19 rsellead19 0 pulse(0 {vdd} {tcase0 + tread + 2*tslot} 0.3n 0.3n 14.1n {tcase})
vrselsecond19 rselsrc19 rsellead19 pulse(0 {vdd} {tcase0 + tsecond + 2*tslot} 0.3n 0.3n 14.1n {tcase})
rrsel19 rselsrc19 rsel19 100
rrsel20 rsel20 0 100
vrsel21 rsellead21 0 pulse(0 {vdd} {tcase0 + tread + 3*tslot} 0.3n 0.3n 14.1n {tcase})
vrselsecond21 rselsrc21 rsellead21 pulse(0 {vdd} {tcase0 + tsecond + 3*tslot} 0.3n 0.3n 14.1n {tcase})
rrsel21 rselsrc21 rsel21 100
rrsel22 rsel22 0 100
rrsel23 rsel23 0 100
rrsel24 rsel24 0 100
rrsel25 rsel25 0 100
rrsel26 rsel26 0 100
rrsel27 rsel27 0 100
vrsel28 rsellead28 0 pulse(0 {vdd} {tcase0 + tread + 4*tslot} 0.3n 0.3n 14.1n {tcase})
vrselsecond28 rselsrc28 rsellead28 pulse(0 {vdd} {tcase0 + tsecond + 4*tslot} 0.3n 0.3n 14.1n {tcase})
rrsel28 rselsrc28 rsel28 100
rrsel29 rsel29 0 100
rrsel30 rsel30 0 100
rrsel31 rsel31 0 100

* the blocks as gavel_strobe places them
* They stand at the top of the deck, so that the hold nodes can be probed by their schematic
* names in the extracted array too, which signoff does not map below a subcircuit of the deck.
xbuf vdd 0 vin vbn trunk sf_buffer
xctl vdd 0 clk rst_n stop start held wctl
xline vdd 0 start vctrl
+ s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 s15 s16 s17 s18 s19 s20 s21 s22 s23 s24 s25 s26 s27 s28 s29 s30 s31
+ g0 g1 g2 g3 gb0 gb1 gb2 gb3 last delay_line
xarray vdd 0 trunk
+ s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 s15 s16 s17 s18 s19 s20 s21 s22 s23 s24 s25 s26 s27 s28 s29 s30 s31
+ g0 g1 g2 g3 gb0 gb1 gb2 gb3
+ rsel0 rsel1 rsel2 rsel3 rsel4 rsel5 rsel6 rsel7 rsel8 rsel9 rsel10 rsel11 rsel12 rsel13 rsel14 rsel15 rsel16 rsel17 rsel18 rsel19 rsel20 rsel21 rsel22 rsel23 rsel24 rsel25 rsel26 rsel27 rsel28 rsel29 rsel30 rsel31
+ vout vpark sc_array
xbias vdd 0 held vout vbn vpark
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
let vbottom = vcm - 0.125
set vcm = "$&vcm"
set vbottom = "$&vbottom"
alter @vin[pwl] = [ 0 $vcm 1e-6 $vcm ]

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
* Every case is a wave launched from idle, so the search tunes the first wave.
set vctrl_wave = 1
.endc

.include vctrl_search.sp

.control
* launch and latency of the chosen try, whose wave is case 0
meas tran tedge1 when v(clk)=$&half rise=1
meas tran tsample1 when v(s0)=$&half fall=1
let latency = tsample1 - tedge1
set launch = "$&tedge1"
set latency = "$&latency"

* one frame a case: segments 0 and 3 at the bottom, 1 at the top, 2 mixed in pairs
* The input moves to the case's level just after cell 31 has sampled and stays there until
* the re-arm, when it goes to the bottom for the next frame. Case 0 follows the operating
* point at the centre level. The cases hold the input at the top of the span, at its
* bottom, 0.25 V below it and at 0 V.
* every level change starts just after the cell before it has sampled
compose change values -1 8 16 18 20 22 24
compose after values 0 1 0 1 0 1 0
let level = vector(4)
let level[0] = $vcm + 0.125
let level[1] = $vcm - 0.125
let level[2] = $vcm - 0.375
let level[3] = 0
let pattern = vector(2 + 4 * cases * 8)
let pattern[0] = 0
let pattern[1] = $vcm
let point = 2
let case = 0
while case < cases
  let frame_launch = $launch + case * tcase
  let base = frame_launch + $latency
  let step = $vctrl_step
  let n = 0
  while n < 8
    if n lt 7
      let start = base + (change[n] - 1) * step + 0.15e-9
      let level_after = $vbottom + 0.25 * after[n]
    else
      let start = base + 31 * step + 0.15e-9
      let level_after = level[case]
    end
    if n eq 0 and case gt 0
      let start = frame_launch - tcase + trearm
    end
    let pattern[point] = start
    let pattern[point + 1] = pattern[point - 1]
    let pattern[point + 2] = start + 0.4e-9
    let pattern[point + 3] = level_after
    let point = point + 4
    let n = n + 1
  end
  let case = case + 1
end
alter @vin[pwl] = pattern

* write, stop, hold and read, once a case
save v(clk) v(vin) v(vout) v(held) v(s4) v(xarray.xcell4.hold) v(s12) v(xarray.xcell12.hold) v(s19) v(xarray.xcell19.hold) v(s21) v(xarray.xcell21.hold) v(s28) v(xarray.xcell28.hold)
let tend = tcase0 + (cases - 1) * tcase + tsecond + 5 * tslot
tran 0.5n $&tend 0 5n
echo "vctrl_v = $vctrl_v"

* each measured cell from its sampling edge until held, then between its two reads
* The hold nodes are named in full, as in the schematic, so that they are found in the
* extracted array too.
compose cells values 4 12 19 21 28
echo "case cell hold_after_sample hold_before_held first_read second_read" > droop_cells.txt
let case = 0
while case < cases
  let wave = case + 1
  let record = case + 1
  let theld = -1
  meas tran theld when v(held)=$&half rise=$&record
  if theld lt 0
    echo "droop: held did not rise in case $&case"
    quit 1
  end
  let before_held = theld - 1e-9
  let k = 0
  foreach hold xarray.xcell4.hold xarray.xcell12.hold xarray.xcell19.hold xarray.xcell21.hold xarray.xcell28.hold
    let cell = cells[k]
    set cell = "$&cell"
    let sampled = -1
    let early = -1
    let late = -1
    let first_read = -1
    let second_read = -1
    meas tran sampled when v(s$cell)=$&half fall=$&wave
    if sampled lt 0
      echo "droop: cell $cell did not sample in case $&case"
      quit 1
    end
    let after_sample = sampled + 1e-9
    meas tran early find v($hold) at=$&after_sample
    meas tran late find v($hold) at=$&before_held
    let first = tcase0 + case * tcase + tread + k * tslot + 14.4e-9
    let second = tcase0 + case * tcase + tsecond + k * tslot + 14.4e-9
    meas tran first_read find v(vout) at=$&first
    meas tran second_read find v(vout) at=$&second
    if early lt 0 or late lt 0 or first_read lt 0 or second_read lt 0
      echo "droop: no level of cell $cell in case $&case"
      quit 1
    end
    echo "$&case $cell $&early $&late $&first_read $&second_read" >> droop_cells.txt
    let k = k + 1
  end
  let case = case + 1
end
.endc
.end
