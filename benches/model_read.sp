gavel-strobe model read: a staircase written through the cell switches, held, then read twice
.include @header@
.include @netlist@

* The follower drains float in the operating point, where every group enable is low.
.option rshunt=1e12

vdd vdd 0 {vdd}

* input through 50 ohm, a level for each cell, then the centre while the cells hold
vin vinsrc 0 pwl(
+ @input@)
rin vinsrc vin 50

* held as the write control drives it
vheld heldsrc 0 pwl(@held@)
rheld heldsrc held 50

* one strobe after another, every group joined while the staircase is written
@strobes@

* the record read twice
@selects@

xbuf vdd 0 vin vbn trunk sf_buffer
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
save vout @holds@

* The self-biased readout source takes its operating point from a pseudo-transient, as in
* the whole circuit. With Newton and gmin stepping at ss_cold it settled on a current that
* read 6 mV higher with 2% less gain than the whole circuit.
optran 0 0 0 10n 10u 0
tran 0.1n @end@ 0 0.2n
set wr_singlescale
set wr_vecnames
wrdata model_read.txt vout @holds@
.endc
.end
