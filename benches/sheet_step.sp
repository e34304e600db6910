gavel-strobe sheet_step: mean sampling step against vctrl, one wave a point, for the datasheet
.include ../circuits/delay_line.spice
.include ../circuits/sc_array.spice

.csparam half = {vdd/2}
.csparam supply = {vdd}

vdd vdd 0 {vdd}

* The follower-select node of every cell floats at the operating point, where every group
* enable is low and so is its park switch, and the operating point at fs_cold does not
* converge without a shunt on it.
.option rshunt=1e12

* control voltage
vcontrol vctrl_source 0 0
rcontrol vctrl_source vctrl 1k

* one start pulse a point, shaped by a standard cell as the write control would
vstart start_source 0 pulse(0 {vdd} 1n 0.2n 0.2n 16n 1)
rstart start_source start_in 50
xstartbuf start start_in vdd 0 sg13g2_buf_2

xline vdd 0 start vctrl
+ s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 s15
+ s16 s17 s18 s19 s20 s21 s22 s23 s24 s25 s26 s27 s28 s29 s30 s31
+ g0 g1 g2 g3 gb0 gb1 gb2 gb3 last delay_line

* array as the load, writing
vtrunk trunk_source 0 0.26
rtrunk trunk_source trunk 50
vparklevel vpark 0 0.26
rcol col 0 1k
xarray vdd 0 trunk
+ s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 s15
+ s16 s17 s18 s19 s20 s21 s22 s23 s24 s25 s26 s27 s28 s29 s30 s31
+ g0 g1 g2 g3 gb0 gb1 gb2 gb3
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ col vpark sc_array

.control
set num_threads=1
save start s0 s31 last
set half_v = "$&half"
set supply_v = "$&supply"

* Loop state is kept in shell variables, because every tran opens a new plot.
* Points above the supply are left out. The slowest point takes under 2.5 ns a stage
* at tt, ss and ff, so a wave ends well within the 200 ns run.
echo "vctrl_v step_ns latency_ns" > sheet_step.txt
foreach control 0.38 0.40 0.43 0.45 0.48 0.50 0.52 0.55 0.60 0.65 0.70 0.80 0.90 1.00 1.10 1.20
  if $control le $supply_v
    alter vcontrol dc = $control
    delete all
    stop when v(last) > $half_v
    tran 50p 200n
    let tstart = -1
    let tfirst = -1
    let tlast = -1
    meas tran tstart when v(start)=$half_v rise=1
    meas tran tfirst when v(s0)=$half_v fall=1
    meas tran tlast when v(s31)=$half_v fall=1
    if tstart lt 0 or tfirst le tstart or tlast le tfirst
      echo "sheet_step: no complete wave at vctrl $control V"
      quit 1
    end
    let step_ns = (tlast - tfirst) / 31 * 1e9
    let latency_ns = (tfirst - tstart) * 1e9
    echo "$control $&step_ns $&latency_ns" >> sheet_step.txt
    echo "sheet_step: vctrl $control V, step $&step_ns ns"
  end
end
.endc
.end
