gavel-strobe startup: whole circuit from a supply ramp and from a zero-current bias loop
.include ../circuits/gavel_strobe.spice

* The follower-select node of every cell floats at the operating point, where every group
* enable is low and so is its park switch. Without a shunt the zero-current operating point
* at fs_cold can fail and fall back to a pseudo-transient, which ignores .ic.
.option rshunt=1e12

.param vstart = {vdd}
.csparam supply = {vdd}

* supply from vstart: vdd for the zero-current case, then 0 for the 100 ns ramp
* The dc value repeats the level at time zero. Source stepping in a dc sweep scales only
* sources with a dc value, so with the pwl alone the supply stayed at full level while the
* inputs ramped, and the pseudo-transient that followed failed at ss_cold and fs_cold.
vdd vdd 0 dc {vstart} pwl(0 {vstart} 100n {vdd})
vcontrol vctrlsrc 0 0.52
rcontrol vctrlsrc vctrl 1k

* input through 50 ohm, at the centre level once found
vin vinsrc 0 0.75
rin vinsrc vin 50

* The clock stays low and rst_n asserted, as before a system starts its clock, so no
* wave runs, col is held at vss and the readout current is steered to vss.
vclk clksrc 0 0
rclk clksrc clk 50
vstop stopsrc 0 0
rstop stopsrc stop 50
vrst rstsrc 0 0
rrst rstsrc rst_n 50
vrsel rsellow 0 0

xtop vdd 0 vin clk stop rst_n vctrl
+ rsellow rsellow rsellow rsellow rsellow rsellow rsellow rsellow
+ rsellow rsellow rsellow rsellow rsellow rsellow rsellow rsellow
+ rsellow rsellow rsellow rsellow rsellow rsellow rsellow rsellow
+ rsellow rsellow rsellow rsellow rsellow rsellow rsellow rsellow
+ vout held gavel_strobe
cload vout 0 1p

* Loop nodes start at rest: all at 0 under the ramp, the PMOS gates at the supply in the
* zero-current case. The start-up node is held low too, so the start-up circuit also
* begins from rest.
.ic v(xtop.xbias.pg)={vstart} v(xtop.xbias.ng)=0 v(xtop.xbias.nr)=0 v(xtop.vbn)=0
+ v(xtop.xbias.sd)=0

.control
set num_threads=1
save v(xtop.trunk) v(xtop.vbn) v(xtop.xbias.pg) @n.xtop.xbias.xmp4.nsg13_lv_pmos[ids]
let tstop = 3u
let tquiet = 1u
let tend = tstop - 1n

* input level for the centre of the cell span
* The fallback pseudo-transient steps 10 ns, because at ss_cold the default 100 ns step
* ends with a timestep too small.
optran 1 1 1 10n 10u 0
* The sweep runs downward and takes the falling crossing. Upward from 0.5 V it lost
* convergence near 0.6 V at fs_cold, and the first point can come from a transient
* operating point that is off the curve.
dc vin 1.1 0.5 -0.02
let vcm = -1
meas dc vcm when v(xtop.trunk)=0.26 fall=1
if vcm lt 0
  echo "error: the level sweep never brings trunk to 0.26 V"
  quit 1
end
set vcm = "$&vcm"

* A pseudo-transient operating point would let the loop start before time zero, so from
* here on the fallback is off (step 0) and only a true operating point holds the .ic.
optran 1 1 1 0 10u 0

* The settling band of trunk is 2.5 mV, 1% of the input span, because a trunk still
* moving by more shifts a record by as much as the inl limit. Times count from the
* start of the run, and a case still outside a band in its last microsecond has not
* settled, so it reports the whole run length.

* zero-current case
alter vin dc = $vcm
tran 5n $&tstop
let source = abs(@n.xtop.xbias.xmp4.nsg13_lv_pmos[ids])
meas tran final_current find source at=$&tend
meas tran final_trunk find v(xtop.trunk) at=$&tend
let outside = (abs(source - final_current) gt 0.05 * final_current) or (abs(v(xtop.trunk) - final_trunk) gt 2.5e-3)
let settle = vecmax(time * outside)
if settle gt tstop - tquiet
  let settle = tstop
end
* The PMOS gates must start at the supply as set by .ic. Leakage alone starts the readout
* current at 2.4% of its final value at ff, 125 C and 1.08 V, so that is printed, not judged.
let zero_start_pct = 100 * source[0] / final_current
if abs(v(xtop.xbias.pg)[0] - supply) gt 10m
  echo "error: the zero-current case does not start from the .ic state"
  let settle = tstop
end
set zero_start_pct = "$&zero_start_pct"
set zero_ns = "$&settle"
set zero_current = "$&final_current"
set zero_trunk = "$&final_trunk"

* supply ramp
* reset clears the save list, so it is given again.
alterparam vstart = 0
reset
save v(xtop.trunk) v(xtop.vbn) @n.xtop.xbias.xmp4.nsg13_lv_pmos[ids]
alter vin dc = $vcm
tran 5n $&tstop
let source = abs(@n.xtop.xbias.xmp4.nsg13_lv_pmos[ids])
meas tran final_current find source at=$&tend
meas tran final_trunk find v(xtop.trunk) at=$&tend
let outside = (abs(source - final_current) gt 0.05 * final_current) or (abs(v(xtop.trunk) - final_trunk) gt 2.5e-3)
let settle = vecmax(time * outside)
if settle gt tstop - tquiet
  let settle = tstop
end

let zero_settle_ns = $zero_ns * 1e9
let ramp_settle_ns = settle * 1e9
let settle_ns = ramp_settle_ns
if zero_settle_ns gt settle_ns
  let settle_ns = zero_settle_ns
end
let readout_ua = final_current * 1e6
let case_current_pct = 100 * abs($zero_current - final_current) / final_current
let case_trunk_mv = 1000 * abs($zero_trunk - final_trunk)

* Both cases must end in the same working point, carrying current.
if (final_current lt 10u) or (case_current_pct gt 5) or (case_trunk_mv gt 2.5)
  echo "error: the two cases end in different working points"
  let settle_ns = tstop * 1e9
end
echo "zero_settle_ns = $&zero_settle_ns"
echo "ramp_settle_ns = $&ramp_settle_ns"
echo "settle_ns = $&settle_ns"
echo "readout_ua = $&readout_ua"
echo "trunk_v = $&final_trunk"
echo "case_current_pct = $&case_current_pct"
echo "case_trunk_mv = $&case_trunk_mv"
echo "zero_start_pct = $zero_start_pct"
.endc
.end
