gavel-strobe tstep: sampling times at a 1.0 ns mean step
.include ../circuits/delay_line.spice
.include ../circuits/sc_array.spice

.csparam half = {vdd/2}

vdd vdd 0 {vdd}

* The follower-select node of every cell floats at the operating point, where every group
* enable is low and so is its park switch, and the operating point at fs_cold does not
* converge without a shunt on it.
.option rshunt=1e12

* The spread of the steps comes within 0.04 ps of a run at reltol 3e-4 (sample 1 at tt)
* in 69% of its time, and that run came within 0.01 ps of one at 1e-4. dltune judges the
* mean step, at 1e-4.
.option reltol=1e-3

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
set vctrl_save = ( s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 s15 s16 s17 s18 s19 s20 s21 s22 s23 s24 s25 s26 s27 s28 s29 s30 s31 last )
set vctrl_source = vcontrol
set vctrl_first = s0
set vctrl_final = s31
set vctrl_end = last
* A sample whose mean step is within 5% of 1.0 ns is measured as it is, and tstep.py refers
* its spread to 1.0 ns. The first try of every sample came within 4% at tt, so no sample
* needs a second one.
set vctrl_tolerance = 50e-12
* The search judges the first wave from idle, because the spread of the steps is what
* counts here, and it hardly moves between the waves. On sample 1 at tt (schematic) it is
* 15.150 ps on the first wave and 15.161 ps on the second, against the specification's
* 30 ps, and the run takes 51 s of CPU against 113 s.
set vctrl_wave = 1
.endc

.include vctrl_search.sp

.control
* sampling times of the chosen try
let sampling = vector(32)
foreach i 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  let tsample = -1
  meas tran tsample when v(s$i)=$&half fall=$vctrl_wave
  if tsample lt 0
    echo "s$i: no sampling edge"
    quit 1
  end
  let sampling[$i] = tsample
end
set wave = $curplot
setplot new
let cell = vector(32)
let sampling = {$wave}.sampling
setscale cell
wrdata sampling_times.txt sampling
let step_ns = $vctrl_step * 1e9
echo "step_ns = $&step_ns"
echo "vctrl_v = $vctrl_v"
echo "vctrl_tries = $vctrl_tries"
.endc
.end
