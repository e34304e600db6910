gavel-strobe sheet_power: supply power of each block while writing and while reading
.include ../circuits/gavel_strobe.spice

* the setting of func, since power is averaged over whole frames
.option reltol=3e-4

.param tclk = 32n
.param thigh = 12.8n
.param tedge = 0.2n
.param tfirst = 4n
.param tstop = {tfirst + 4*tclk + 9.3n}
.param tread = {tstop + 135n}
.param tslot = 15n
.param reads = 8
.csparam supply = {vdd}
.csparam tfirst = {tfirst}
.csparam tclk = {tclk}
.csparam tstop = {tstop}
.csparam tread = {tread}
.csparam tslot = {tslot}
.csparam reads = {reads}

* one supply source a block
vsupply_buffer vdd_buffer 0 {vdd}
vsupply_line vdd_line 0 {vdd}
vsupply_array vdd_array 0 {vdd}
vsupply_bias vdd_bias 0 {vdd}
vsupply_logic vdd_logic 0 {vdd}
vcontrol vctrlsrc 0 0.6
rcontrol vctrlsrc vctrl 1k

* input through 50 ohm, held at the centre level
vin vinsrc 0 0.8
rin vinsrc vin 50

* clock, one stop after four frames, reset released once
vclk clksrc 0 pulse(0 {vdd} {tfirst} {tedge} {tedge} {thigh - tedge} {tclk})
rclk clksrc clk 50
vstop stopsrc 0 pwl(0 0 {tstop} 0 {tstop + 0.2n} {vdd} {tstop + 8.2n} {vdd} {tstop + 8.4n} 0)
rstop stopsrc stop 50
vrst rstsrc 0 pwl(0 0 2n 0 2.2n {vdd})
rrst rstsrc rst_n 50

* reads of cells 0 to 7 after held
vrsel0 rselsrc0 0 pwl(0 0 {tread + 0*tslot} 0 {tread + 0*tslot + 0.3n} {vdd} {tread + 0*tslot + 14.4n} {vdd} {tread + 0*tslot + 14.7n} 0)
rrsel0 rselsrc0 rsel0 100
vrsel1 rselsrc1 0 pwl(0 0 {tread + 1*tslot} 0 {tread + 1*tslot + 0.3n} {vdd} {tread + 1*tslot + 14.4n} {vdd} {tread + 1*tslot + 14.7n} 0)
rrsel1 rselsrc1 rsel1 100
vrsel2 rselsrc2 0 pwl(0 0 {tread + 2*tslot} 0 {tread + 2*tslot + 0.3n} {vdd} {tread + 2*tslot + 14.4n} {vdd} {tread + 2*tslot + 14.7n} 0)
rrsel2 rselsrc2 rsel2 100
vrsel3 rselsrc3 0 pwl(0 0 {tread + 3*tslot} 0 {tread + 3*tslot + 0.3n} {vdd} {tread + 3*tslot + 14.4n} {vdd} {tread + 3*tslot + 14.7n} 0)
rrsel3 rselsrc3 rsel3 100
vrsel4 rselsrc4 0 pwl(0 0 {tread + 4*tslot} 0 {tread + 4*tslot + 0.3n} {vdd} {tread + 4*tslot + 14.4n} {vdd} {tread + 4*tslot + 14.7n} 0)
rrsel4 rselsrc4 rsel4 100
vrsel5 rselsrc5 0 pwl(0 0 {tread + 5*tslot} 0 {tread + 5*tslot + 0.3n} {vdd} {tread + 5*tslot + 14.4n} {vdd} {tread + 5*tslot + 14.7n} 0)
rrsel5 rselsrc5 rsel5 100
vrsel6 rselsrc6 0 pwl(0 0 {tread + 6*tslot} 0 {tread + 6*tslot + 0.3n} {vdd} {tread + 6*tslot + 14.4n} {vdd} {tread + 6*tslot + 14.7n} 0)
rrsel6 rselsrc6 rsel6 100
vrsel7 rselsrc7 0 pwl(0 0 {tread + 7*tslot} 0 {tread + 7*tslot + 0.3n} {vdd} {tread + 7*tslot + 14.4n} {vdd} {tread + 7*tslot + 14.7n} 0)
rrsel7 rselsrc7 rsel7 100
rrsel8 rsel8 0 100
rrsel9 rsel9 0 100
rrsel10 rsel10 0 100
rrsel11 rsel11 0 100
rrsel12 rsel12 0 100
rrsel13 rsel13 0 100
rrsel14 rsel14 0 100
rrsel15 rsel15 0 100
rrsel16 rsel16 0 100
rrsel17 rsel17 0 100
rrsel18 rsel18 0 100
rrsel19 rsel19 0 100
rrsel20 rsel20 0 100
rrsel21 rsel21 0 100
rrsel22 rsel22 0 100
rrsel23 rsel23 0 100
rrsel24 rsel24 0 100
rrsel25 rsel25 0 100
rrsel26 rsel26 0 100
rrsel27 rsel27 0 100
rrsel28 rsel28 0 100
rrsel29 rsel29 0 100
rrsel30 rsel30 0 100
rrsel31 rsel31 0 100

xbuf vdd_buffer 0 vin vbn trunk sf_buffer
xctl vdd_logic 0 clk rst_n stop start held wctl
xline vdd_line 0 start vctrl
+ s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 s15 s16 s17 s18 s19 s20 s21 s22 s23 s24 s25 s26 s27 s28 s29 s30 s31
+ g0 g1 g2 g3 gb0 gb1 gb2 gb3 last delay_line
xarray vdd_array 0 trunk
+ s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 s15 s16 s17 s18 s19 s20 s21 s22 s23 s24 s25 s26 s27 s28 s29 s30 s31
+ g0 g1 g2 g3 gb0 gb1 gb2 gb3
+ rsel0 rsel1 rsel2 rsel3 rsel4 rsel5 rsel6 rsel7 rsel8 rsel9 rsel10 rsel11 rsel12 rsel13 rsel14 rsel15 rsel16 rsel17 rsel18 rsel19 rsel20 rsel21 rsel22 rsel23 rsel24 rsel25 rsel26 rsel27 rsel28 rsel29 rsel30 rsel31
+ vout vpark sc_array
xbias vdd_bias 0 held vout vbn vpark
+ rsel0 rsel1 rsel2 rsel3 rsel4 rsel5 rsel6 rsel7 rsel8 rsel9 rsel10 rsel11 rsel12 rsel13 rsel14 rsel15 rsel16 rsel17 rsel18 rsel19 rsel20 rsel21 rsel22 rsel23 rsel24 rsel25 rsel26 rsel27 rsel28 rsel29 rsel30 rsel31
+ ro_bias
cload vout 0 1p

.control
set num_threads=1
save v(clk) v(held) v(vout) v(trunk) v(s0) v(s31) v(last) i(vsupply_buffer) i(vsupply_line) i(vsupply_array) i(vsupply_bias) i(vsupply_logic)
let half = 0.5 * supply

* input level for the centre of the cell span, found as func finds it
optran 1 1 1 10n 10u 0
dc vin 1.1 0.5 -0.02
meas dc vcm when v(trunk)=0.26 fall=1
set vcm_v = "$&vcm"
alter vin dc = $vcm_v
optran 0 0 0 10n 10u 0

set vctrl_source = vcontrol
set vctrl_first = s0
set vctrl_final = s31
set vctrl_end = last
.endc

.include vctrl_search.sp

.control
let tend = tread + reads * tslot + 5e-9
tran 0.5n $&tend 0 5n

* writing: frames two and three, whole frames so that every clock edge counts once
let write_from = tfirst + tclk
let write_to = tfirst + 3 * tclk
let read_from = tread
let read_to = tread + reads * tslot
let theld = -1
meas tran theld when v(held)=$&half rise=1
if theld ge read_from or theld le tstop
  echo "sheet_power: held is not between the stop and the first read"
  quit 1
end

echo "block mode power_mw" > sheet_power.txt
let total_write = 0
let total_read = 0
foreach block buffer line array bias logic
  meas tran write_current avg i(vsupply_$block) from=$&write_from to=$&write_to
  meas tran read_current avg i(vsupply_$block) from=$&read_from to=$&read_to
  let write_mw = -1000 * write_current * supply
  let read_mw = -1000 * read_current * supply
  let total_write = total_write + write_mw
  let total_read = total_read + read_mw
  echo "$block write $&write_mw" >> sheet_power.txt
  echo "$block read $&read_mw" >> sheet_power.txt
  echo "sheet_power: $block $&write_mw mW writing, $&read_mw mW reading"
end
echo "sheet_power: total $&total_write mW writing, $&total_read mW reading"
echo "sheet_power: vcm $vcm_v V, vctrl $vctrl_v V"
.endc
.end
