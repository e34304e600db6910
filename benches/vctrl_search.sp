* vctrl search for a 1.0 ns mean step on the wave that a system records, one run a try, at most three tries
*
* The including deck must provide:
*   .param vdd and .temp, as signoff writes them, and the kit's MOS and resistor corner libraries
*   the voltage source that sets vctrl, and a stimulus that launches a wave every 32 ns from a
*   pulse high for 12.8 ns, the first near the start of the run, as a system writes (the judged
*   wave must pass cell 31 within 150 ns)
*   a .control block ahead of this .include that sets
*     vctrl_source  the name of that source (vcontrol)
*     vctrl_first   the strobe of cell 0 (s0, xtop.s0)
*     vctrl_final   the strobe of cell 31 (s31, xtop.s31)
*     vctrl_end     a node that rises once in every wave, after the wave has sampled cell 31
*                   (last, xtop.last, gb3)
* and may set
*     vctrl_wave       the wave that is judged, 1 or 2 (2 unless set)
*     vctrl_tolerance  the step error in s that ends the search (2e-12 unless set)
*     vctrl_save       a list of the nodes that each try keeps, which must hold vctrl_first,
*                      vctrl_final, vctrl_end and every node that the deck measures in the
*                      chosen try (every node unless set)
*
* Afterwards these variables are set:
*   vctrl_v          the control voltage of the try nearest 1.0 ns, in V
*   vctrl_step       the mean step of the judged wave of that try, s31 against s0 falling, in s
*   vctrl_tries      the number of tries simulated
*   vctrl_condition  the row of tables/delay_start.sp that gave the start point
* The source stands at vctrl_v, and the plot of that try is current. It ends where vctrl_end
* has risen in the judged wave. Every stop condition and every save is deleted, so a deck
* that keeps only some nodes in its later runs saves them again.
* The search quits ngspice with exit code 1 when the supply, temperature and kit parameters
* match no condition of the delay table, when vctrl_wave is neither 1 nor 2, or when a try
* has no complete judged wave.

.include ../tables/delay_start.sp

.csparam vctrl_supply = {vdd}
.csparam vctrl_nmos = {sg13g2_lv_nmos_ctl}
.csparam vctrl_pmos = {sg13g2_lv_pmos_ctl}
.csparam vctrl_rppd = {rsh_rppd}

.control
if $?vctrl_source eq 0 or $?vctrl_first eq 0 or $?vctrl_final eq 0 or $?vctrl_end eq 0
  echo "vctrl search: the deck must set vctrl_source, vctrl_first, vctrl_final and vctrl_end"
  quit 1
end
if $?temp eq 0
  echo "vctrl search: the deck has no .temp, so the condition can't be told"
  quit 1
end
if $?vctrl_tolerance eq 0
  set vctrl_tolerance = 2e-12
end
if $?vctrl_wave eq 0
  set vctrl_wave = 2
end
if $vctrl_wave ne 1 and $vctrl_wave ne 2
  echo "vctrl search: vctrl_wave is $vctrl_wave, and only wave 1 or 2 can be judged"
  quit 1
end

* condition of this run
let vctrl_row = 0
let vctrl_index = 1
while vctrl_index le delay_conditions
  let vctrl_match = 1
  if abs(delay_vdd_$&vctrl_index - vctrl_supply) gt 1e-3 or abs(delay_temp_$&vctrl_index - $temp) gt 0.5
    let vctrl_match = 0
  end
  if abs(delay_nmos_$&vctrl_index / vctrl_nmos - 1) gt 1e-4 or abs(delay_pmos_$&vctrl_index / vctrl_pmos - 1) gt 1e-4
    let vctrl_match = 0
  end
  if abs(delay_rppd_$&vctrl_index / vctrl_rppd - 1) gt 1e-4
    let vctrl_match = 0
  end
  if vctrl_match eq 1
    let vctrl_row = vctrl_index
  end
  let vctrl_index = vctrl_index + 1
end
if vctrl_row eq 0
  echo "vctrl search: no condition of the delay table at vdd $&vctrl_supply V, $temp C,"
  echo "vctrl search: sg13g2_lv_nmos_ctl $&vctrl_nmos, sg13g2_lv_pmos_ctl $&vctrl_pmos, rsh_rppd $&vctrl_rppd"
  quit 1
end
set vctrl_condition = "$&vctrl_row"
let vctrl_start = delay_vctrl_$&vctrl_row
let vctrl_gain = delay_gain_$&vctrl_row
let vctrl_half = vctrl_supply / 2
set vctrl_try = "$&vctrl_start"
set vctrl_gain = "$&vctrl_gain"
set vctrl_half = "$&vctrl_half"
set vctrl_tries = 0
set vctrl_error = 1

* The table's slope sets the second try, and the secant of the last two tries the third.
while $vctrl_tries lt 3
  alter $vctrl_source dc = $vctrl_try
  delete all
  if $?vctrl_save
    save $vctrl_save
  end

  * A run is stopped on every edge of vctrl_end in turn, so that it ends where the node
  * rises in the judged wave, whatever level the node starts from.
  stop when v($vctrl_end) < $vctrl_half
  tran 50p 150n
  set vctrl_rises = 0
  while $vctrl_rises lt $vctrl_wave
    delete all
    stop when v($vctrl_end) > $vctrl_half
    resume
    let vctrl_count = $vctrl_rises + 1
    set vctrl_rises = "$&vctrl_count"
    if $vctrl_rises lt $vctrl_wave
      delete all
      stop when v($vctrl_end) < $vctrl_half
      resume
    end
  end
  delete all
  let vctrl_count = $vctrl_tries + 1
  set vctrl_tries = "$&vctrl_count"

  let vctrl_tfirst = -1
  let vctrl_tlast = -1
  meas tran vctrl_tfirst when v($vctrl_first)=$vctrl_half fall=$vctrl_wave
  meas tran vctrl_tlast when v($vctrl_final)=$vctrl_half fall=$vctrl_wave
  if vctrl_tfirst le 0 or vctrl_tlast le vctrl_tfirst
    echo "vctrl search: try $vctrl_tries at $vctrl_try V has no complete wave $vctrl_wave"
    quit 1
  end
  let vctrl_mean = (vctrl_tlast - vctrl_tfirst) / 31
  let vctrl_frequency = 1 / vctrl_mean
  let vctrl_miss = abs(vctrl_mean - 1e-9)
  echo "vctrl search: try $vctrl_tries at $vctrl_try V, step $&vctrl_mean s in wave $vctrl_wave"

  if vctrl_miss lt $vctrl_error
    set vctrl_error = "$&vctrl_miss"
    set vctrl_v = $vctrl_try
    set vctrl_step = "$&vctrl_mean"
    set vctrl_plot = $curplot
  end
  if vctrl_miss le $vctrl_tolerance or $vctrl_tries ge 3
    break
  end

  let vctrl_slope = $vctrl_gain * 1e9
  if $vctrl_tries gt 1
    let vctrl_move = $vctrl_try - $vctrl_previous_v
    if abs(vctrl_move) gt 1e-6
      let vctrl_slope = (vctrl_frequency - $vctrl_previous_frequency) / vctrl_move
    end
    if vctrl_slope le 0
      let vctrl_slope = $vctrl_gain * 1e9
    end
  end
  let vctrl_next = $vctrl_try + (1e9 - vctrl_frequency) / vctrl_slope
  let vctrl_next = max(0, min(vctrl_supply, vctrl_next))
  set vctrl_previous_v = $vctrl_try
  set vctrl_previous_frequency = "$&vctrl_frequency"
  set vctrl_try = "$&vctrl_next"
end

setplot $vctrl_plot
alter $vctrl_source dc = $vctrl_v
delete all
echo "vctrl search: $vctrl_v V, step $vctrl_step s in wave $vctrl_wave, condition $vctrl_condition, tries $vctrl_tries"
.endc
