gavel-strobe dltune: vctrl searched for a 1.0 ns mean step on the second of two waves 32 ns apart
.include ../circuits/delay_line.spice
.include ../circuits/sc_array.spice

.csparam half = {vdd/2}

vdd vdd 0 {vdd}

* The follower-select node of every cell floats at the operating point, where every group
* enable is low and so is its park switch, and the operating point at fs_cold does not
* converge without a shunt on it.
.option rshunt=1e12

* control voltage
vcontrol vctrl_source 0 0
rcontrol vctrl_source vctrl 1k

* start pulses as the write control passes them while writing, 12.8 ns high every 32 ns,
* shaped by a standard cell
vstart start_source 0 pulse(0 {vdd} 1n 0.2n 0.2n 12.6n 32n)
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
set vctrl_save = ( start vctrl s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 s15 s16 s17 s18 s19 s20 s21 s22 s23 s24 s25 s26 s27 s28 s29 s30 s31 g0 g1 g2 g3 gb3 )
set vctrl_source = vcontrol
set vctrl_first = s0
set vctrl_final = s31
* the search's run then holds the release of segment 3 in the second wave
set vctrl_end = gb3
.endc

.include vctrl_search.sp

.control
* Both waves are taken from the chosen try. The second starts while the first is still in
* the line, and the third launch falls inside the second wave's run, as in a system.
foreach wave 1 2
  * mean step
  let tfirst = -1
  let tlast = -1
  meas tran tfirst when v(s0)=$&half fall=$wave
  meas tran tlast when v(s31)=$&half fall=$wave
  if tfirst lt 0 or tlast le tfirst
    echo "wave $wave: no complete wave"
    quit 1
  end
  let step_$wave = (tlast - tfirst) / 31

  * joins against samples on the same tap
  let margin_$wave = 1
  foreach i 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28
    let j = $i + 3
    let tsample = -1
    let tjoin = -1
    meas tran tsample when v(s$i)=$&half fall=$wave
    meas tran tjoin when v(s$&j)=$&half rise=$wave
    if tsample lt 0 or tjoin lt 0
      echo "wave $wave, strobe pair $i, $&j: missing edge"
      quit 1
    end
    let margin_$wave = min(margin_$wave, tjoin - tsample)
  end

  * group joins against samples on taps 3, 11 and 19
  let group_$wave = 1
  foreach g 1 2 3
    let tap = 8 * $g - 5
    let tsample = -1
    let tjoin = -1
    meas tran tsample when v(s$&tap)=$&half fall=$wave
    meas tran tjoin when v(g$g)=$&half rise=$wave
    if tsample lt 0 or tjoin lt 0
      echo "wave $wave, group $g: missing edge"
      quit 1
    end
    let group_$wave = min(group_$wave, tjoin - tsample)
  end

  * each segment joined from before its first cell tracks until after its last cell samples
  let segment_$wave = 1
  foreach g 0 1 2 3
    let first = 8 * $g
    let last = 8 * $g + 7
    let tjoin = -1
    let tleave = -1
    let ttrack = -1
    let tsample = -1
    meas tran tjoin when v(g$g)=$&half rise=$wave
    meas tran tleave when v(g$g)=$&half fall=$wave
    meas tran ttrack when v(s$&first)=$&half rise=$wave
    meas tran tsample when v(s$&last)=$&half fall=$wave
    if tjoin lt 0 or tleave lt 0 or ttrack lt 0 or tsample lt 0
      echo "wave $wave, segment $g: missing edge"
      quit 1
    end
    let segment_$wave = min(segment_$wave, min(ttrack - tjoin, tleave - tsample))
  end
end

let step_ns = step_1 * 1e9
let step2_ns = step_2 * 1e9
let join_margin_ps = min(margin_1, margin_2) * 1e12
let group_margin_ps = min(group_1, group_2) * 1e12
let join_margin2_ps = margin_2 * 1e12
let group_margin2_ps = group_2 * 1e12
let segment_margin_ps = min(segment_1, segment_2) * 1e12
echo "step_ns = $&step_ns"
echo "step2_ns = $&step2_ns"
echo "join_margin_ps = $&join_margin_ps"
echo "group_margin_ps = $&group_margin_ps"
echo "join_margin2_ps = $&join_margin2_ps"
echo "group_margin2_ps = $&group_margin2_ps"
echo "segment_margin_ps = $&segment_margin_ps"
echo "vctrl_v = $vctrl_v"
echo "vctrl_tries = $vctrl_tries"

* both waves of every try, for the datasheet
* Each try of the search left its own plot, tran1 to tran3 in the order run, and no other
* analysis has run, so the count of plots tells whether that still holds.
let plot_count = $#plots
if plot_count ne $vctrl_tries + 1
  echo "dltune: $&plot_count plots after $vctrl_tries tries"
  quit 1
end
echo "vctrl_v step1_ns step2_ns latency1_ns latency2_ns" > dltune_tries.txt
foreach try 1 2 3
  if $try le $vctrl_tries
    setplot tran$try
    let try_vctrl = v(vctrl)[0]
    foreach wave 1 2
      let tstart = -1
      let tfirst = -1
      let tlast = -1
      meas tran tstart when v(start)=$&half rise=$wave
      meas tran tfirst when v(s0)=$&half fall=$wave
      meas tran tlast when v(s31)=$&half fall=$wave
      if tstart lt 0 or tfirst le tstart or tlast le tfirst
        echo "dltune: try $try has no complete wave $wave"
        quit 1
      end
      let try_step_$wave = (tlast - tfirst) / 31 * 1e9
      let try_latency_$wave = (tfirst - tstart) * 1e9
    end
    echo "$&try_vctrl $&try_step_1 $&try_step_2 $&try_latency_1 $&try_latency_2" >> dltune_tries.txt
  end
end
.endc
.end
