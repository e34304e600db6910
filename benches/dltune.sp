gavel-strobe dltune: vctrl searched for a 1.0 ns mean step
.include ../circuits/delay_line.spice
.include ../circuits/sc_array.spice

.csparam half = {vdd/2}
.csparam vmax = {vdd}

vdd vdd 0 {vdd}

* The follower-select node of every cell floats while col is held at vss, and the cold
* operating point does not converge without a shunt on it.
.option rshunt=1e12

* control voltage
vcontrol vctrl_source 0 0
rcontrol vctrl_source vctrl 1k

* one start pulse, shaped by a standard cell as the write control would
vstart start_source 0 pulse(0 {vdd} 1n 0.2n 0.2n 16n 1)
rstart start_source start_in 50
xstartbuf start start_in vdd 0 sg13g2_buf_2

xline vdd 0 start vctrl
+ s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 s15
+ s16 s17 s18 s19 s20 s21 s22 s23 s24 s25 s26 s27 s28 s29 s30 s31
+ g0 g1 g2 g3 last delay_line

* array as the load, writing
vtrunk trunk_source 0 0.26
rtrunk trunk_source trunk 50
rcol col 0 1k
xarray vdd 0 trunk
+ s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 s15
+ s16 s17 s18 s19 s20 s21 s22 s23 s24 s25 s26 s27 s28 s29 s30 s31
+ g0 g1 g2 g3
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ col sc_array

.control
set num_threads=1
save s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 s15 s16 s17 s18 s19 s20 s21 s22 s23 s24 s25 s26 s27 s28 s29 s30 s31 g1 g2 g3 last

* tables/delay_table.csv at tt: 1.0 ns at 0.5227 V, d(1/step)/d(vctrl) 2.894 per ns per V
set vtry = 0.5227
let gain = 2.894e9
let target = 1e-9
let tries = 0
set vprevious = 0
set fprevious = 0

while tries lt 3
  alter vcontrol dc = $vtry
  delete all
  stop when v(last) > $&half
  tran 50p 150n
  let tries = tries + 1

  let tfirst = -1
  let tlast = -1
  meas tran tfirst when v(s0)=$&half fall=1
  meas tran tlast when v(s31)=$&half fall=1
  if tfirst lt 0 or tlast le tfirst
    echo "try $&tries at vctrl $vtry: no complete wave"
    break
  end
  let step = (tlast - tfirst) / 31
  let frequency = 1 / step
  echo "try $&tries: vctrl $vtry V, step $&step s"
  if abs(step - target) le 2e-12 or tries ge 3
    break
  end

  * table slope for the second try, secant after it
  if tries eq 1
    let vnext = $vtry + (1 / target - frequency) / gain
  else
    if abs(frequency - $fprevious) lt 1e5
      break
    end
    let vnext = $vtry + (1 / target - frequency) * ($vtry - $vprevious) / (frequency - $fprevious)
  end
  let vnext = max(0, min(vmax, vnext))
  set vprevious = $vtry
  set fprevious = "$&frequency"
  set vtry = "$&vnext"
end

if tfirst gt 0 and tlast gt tfirst
  * joins against samples on the same tap
  let margin = 1
  foreach i 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28
    let j = $i + 3
    let tsample = -1
    let tjoin = -1
    meas tran tsample when v(s$i)=$&half fall=1
    meas tran tjoin when v(s$&j)=$&half rise=1
    if tsample lt 0 or tjoin lt 0
      let margin = -1
      echo "strobe pair $i, $&j: missing edge"
      break
    end
    let margin = min(margin, tjoin - tsample)
  end

  * group joins against samples on taps 3, 11 and 19
  let group = 1
  foreach g 1 2 3
    let tap = 8 * $g - 5
    let tsample = -1
    let tjoin = -1
    meas tran tsample when v(s$&tap)=$&half fall=1
    meas tran tjoin when v(g$g)=$&half rise=1
    if tsample lt 0 or tjoin lt 0
      let group = -1
      echo "group $g: missing edge"
      break
    end
    let group = min(group, tjoin - tsample)
  end

  if margin gt -1 and group gt -1
    let step_ns = step * 1e9
    let join_margin_ps = margin * 1e12
    let group_margin_ps = group * 1e12
    echo "step_ns = $&step_ns"
    echo "vctrl_v = $vtry"
    echo "join_margin_ps = $&join_margin_ps"
    echo "group_margin_ps = $&group_margin_ps"
  end
end
.endc
.end
