.include sc_cell.spice

.subckt sc_array vdd vss trunk
+ s0 s1 s2 s3 s4 s5 s6 s7
+ s8 s9 s10 s11 s12 s13 s14 s15
+ s16 s17 s18 s19 s20 s21 s22 s23
+ s24 s25 s26 s27 s28 s29 s30 s31
+ g0 g1 g2 g3 gb0 gb1 gb2 gb3
+ rsel0 rsel1 rsel2 rsel3 rsel4 rsel5 rsel6 rsel7
+ rsel8 rsel9 rsel10 rsel11 rsel12 rsel13 rsel14 rsel15
+ rsel16 rsel17 rsel18 rsel19 rsel20 rsel21 rsel22 rsel23
+ rsel24 rsel25 rsel26 rsel27 rsel28 rsel29 rsel30 rsel31
+ col vpark

* group switches, trunk on the shared middle diffusion
* 52 um: 80 ohm at ss, top of span
xgroup0 trunk g0 seg0 vss sg13_lv_nmos w=52u l=0.26u ng=8
xgroup1 trunk g1 seg1 vss sg13_lv_nmos w=52u l=0.26u ng=8
xgroup2 trunk g2 seg2 vss sg13_lv_nmos w=52u l=0.26u ng=8
xgroup3 trunk g3 seg3 vss sg13_lv_nmos w=52u l=0.26u ng=8

* segment parks
* A segment that is not joined sits at vpark, mid-span, so that a held cell's switch never
* sees trunk, which falls to vss when the input leaves the span. 1 um: under 0.5 ns on
* the segment.
xsegpark0 seg0 gb0 vpark vss sg13_lv_nmos w=1u l=0.13u
xsegpark1 seg1 gb1 vpark vss sg13_lv_nmos w=1u l=0.13u
xsegpark2 seg2 gb2 vpark vss sg13_lv_nmos w=1u l=0.13u
xsegpark3 seg3 gb3 vpark vss sg13_lv_nmos w=1u l=0.13u

* cells
xdummy0 vdd vss seg0 vss vss col vss sc_cell
xcell0 vdd vss seg0 s0 rsel0 col g0 sc_cell
xcell1 vdd vss seg0 s1 rsel1 col g0 sc_cell
xcell2 vdd vss seg0 s2 rsel2 col g0 sc_cell
xcell3 vdd vss seg0 s3 rsel3 col g0 sc_cell
xcell4 vdd vss seg0 s4 rsel4 col g0 sc_cell
xcell5 vdd vss seg0 s5 rsel5 col g0 sc_cell
xcell6 vdd vss seg0 s6 rsel6 col g0 sc_cell
xcell7 vdd vss seg0 s7 rsel7 col g0 sc_cell
xcell8 vdd vss seg1 s8 rsel8 col g1 sc_cell
xcell9 vdd vss seg1 s9 rsel9 col g1 sc_cell
xcell10 vdd vss seg1 s10 rsel10 col g1 sc_cell
xcell11 vdd vss seg1 s11 rsel11 col g1 sc_cell
xcell12 vdd vss seg1 s12 rsel12 col g1 sc_cell
xcell13 vdd vss seg1 s13 rsel13 col g1 sc_cell
xcell14 vdd vss seg1 s14 rsel14 col g1 sc_cell
xcell15 vdd vss seg1 s15 rsel15 col g1 sc_cell
xcell16 vdd vss seg2 s16 rsel16 col g2 sc_cell
xcell17 vdd vss seg2 s17 rsel17 col g2 sc_cell
xcell18 vdd vss seg2 s18 rsel18 col g2 sc_cell
xcell19 vdd vss seg2 s19 rsel19 col g2 sc_cell
xcell20 vdd vss seg2 s20 rsel20 col g2 sc_cell
xcell21 vdd vss seg2 s21 rsel21 col g2 sc_cell
xcell22 vdd vss seg2 s22 rsel22 col g2 sc_cell
xcell23 vdd vss seg2 s23 rsel23 col g2 sc_cell
xcell24 vdd vss seg3 s24 rsel24 col g3 sc_cell
xcell25 vdd vss seg3 s25 rsel25 col g3 sc_cell
xcell26 vdd vss seg3 s26 rsel26 col g3 sc_cell
xcell27 vdd vss seg3 s27 rsel27 col g3 sc_cell
xcell28 vdd vss seg3 s28 rsel28 col g3 sc_cell
xcell29 vdd vss seg3 s29 rsel29 col g3 sc_cell
xcell30 vdd vss seg3 s30 rsel30 col g3 sc_cell
xcell31 vdd vss seg3 s31 rsel31 col g3 sc_cell
xdummy1 vdd vss seg3 vss vss col vss sc_cell
.ends
