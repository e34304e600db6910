gavel-strobe model circuit: the whole circuit writing frames from its own delay line, then reading
.include @header@
.include @netlist@

.param tclk = 32n
.param thigh = 12.8n
.param tedge = 0.2n
.param tfirst = 4n
.csparam supply = {vdd}
.csparam half = {vdd/2}

vdd vdd 0 {vdd}

* control voltage
vcontrol vctrlsrc 0 pwl(@control@)
rcontrol vctrlsrc vctrl 1k

* input through 50 ohm
vin vinsrc 0 pwl(
+ @input@)
rin vinsrc vin 50

* clock, stop and reset
vclk clksrc 0 pulse(0 {vdd} {tfirst} {tedge} {tedge} {thigh - tedge} {tclk})
rclk clksrc clk 50
vstop stopsrc 0 pwl(@stop@)
rstop stopsrc stop 50
vrst rstsrc 0 pwl(0 0 2n 0 2.2n {vdd})
rrst rstsrc rst_n 50

* reads in cell order
@selects@

* the top level, wired as in gavel_strobe
xbuf vdd 0 vin vbn trunk sf_buffer
xctl vdd 0 clk rst_n stop start held wctl
xline vdd 0 start vctrl
+ s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 s15
+ s16 s17 s18 s19 s20 s21 s22 s23 s24 s25 s26 s27 s28 s29 s30 s31
+ g0 g1 g2 g3 gb0 gb1 gb2 gb3 last delay_line
xarray vdd 0 trunk
+ s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 s15
+ s16 s17 s18 s19 s20 s21 s22 s23 s24 s25 s26 s27 s28 s29 s30 s31
+ g0 g1 g2 g3 gb0 gb1 gb2 gb3
+ rsel0 rsel1 rsel2 rsel3 rsel4 rsel5 rsel6 rsel7 rsel8 rsel9 rsel10 rsel11 rsel12 rsel13 rsel14 rsel15
+ rsel16 rsel17 rsel18 rsel19 rsel20 rsel21 rsel22 rsel23 rsel24 rsel25 rsel26 rsel27 rsel28 rsel29 rsel30 rsel31
+ vout vpark sc_array
xbias vdd 0 held vout vbn vpark
+ rsel0 rsel1 rsel2 rsel3 rsel4 rsel5 rsel6 rsel7 rsel8 rsel9 rsel10 rsel11 rsel12 rsel13 rsel14 rsel15 rsel16 rsel17 rsel18 rsel19 rsel20 rsel21 rsel22 rsel23 rsel24 rsel25 rsel26 rsel27 rsel28 rsel29 rsel30 rsel31
+ ro_bias
cload vout 0 1p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save @saves@

* Operating points come from a pseudo-transient alone. Newton, gmin and source stepping
* fail at the cold corners and cost minutes before it runs anyway.
optran 0 0 0 10n 10u 0

* A read settles to within a fraction of a mV in its slot only with a step of 0.2 ns or less,
* and the read run that gives the read transfer takes the same step.
tran 0.1n @end@ 0 0.2n
@after@
.endc
.end
