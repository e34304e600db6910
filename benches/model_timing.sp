gavel-strobe model timing: the delay line's first two frames at two control points, with the array as its load
.include @header@
.include @netlist@

* The follower drains float in the operating point, where every group enable is low, and
* at fs_cold it does not converge without a shunt on them.
.option rshunt=1e12

* In hand runs of tstep at tt, the step spread came within 0.01 ps of a run at reltol 1e-4.
.option reltol=3e-4

.csparam half = {vdd/2}

vdd vdd 0 {vdd}

* control voltage
vcontrol vctrl_source 0 @vctrl@
rcontrol vctrl_source vctrl 1k

* clock from the start, through the write control's own launch gate (inverter, then nor2)
vclk clksrc 0 pulse(0 {vdd} 4n 0.2n 0.2n 12.6n 32n)
rclk clksrc clk 50
xlaunch_inv clkb clk vdd 0 sg13g2_inv_1
xlaunch start 0 clkb vdd 0 sg13g2_nor2_1
cclkb clkb 0 4.5f
cstart start 0 1.5f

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
set wr_singlescale
set wr_vecnames
save clk s0 s8

* A pseudo-transient operating point takes a fifth of the time that Newton with gmin
* stepping takes here.
optran 0 0 0 10n 10u 0

* the same frames at both control points, each from its own operating point
tran 0.5n @end@ 0 5n
wrdata model_timing_first.txt clk s0 s8
alter vcontrol dc = @second@
tran 0.5n @end@ 0 5n
wrdata model_timing_second.txt clk s0 s8
.endc
.end
