.subckt delay_line_inverter vdd vss in out vn vp
* 20 um x 1 um: starving current mismatch, and headroom of the bias mirror at the fast end
xpstarve ptop vp vdd vdd sg13_lv_pmos w=20u l=1u
* 2 um x 0.3 um: sets the threshold on a rising input, so its area counts in step mismatch
xpswitch out in ptop vdd sg13_lv_pmos w=2u l=0.3u
* 1.5 um x 0.35 um: sets the threshold on a falling input, so its area counts in step mismatch
xnswitch out in nbottom vss sg13_lv_nmos w=1.5u l=0.35u
* 3 um x 2.5 um: starving current mismatch, and the fast end at ss
xnstarve nbottom vn vss vss sg13_lv_nmos w=3u l=2.5u
.ends

.subckt delay_line_stage vdd vss in out vn vp
* idle state with start low, so that the operating point converges at once
.nodeset v(mid)=1.2 v(out)=0
xfirst vdd vss in mid vn vp delay_line_inverter
xsecond vdd vss mid out vn vp delay_line_inverter
* wire estimate
cwire mid vss 1f
.ends

.subckt delay_line_tap vdd vss tap nt bt
* idle state with start low
.nodeset v(nt)=1.2 v(bt)=0
* 1.2 um and 2.4 um x 0.4 um: threshold mismatch on the slow tap edge
xninvert nt tap vss vss sg13_lv_nmos w=1.2u l=0.4u
xpinvert nt tap vdd vdd sg13_lv_pmos w=2.4u l=0.4u
* 0.5 um and 1 um: the extra gate on the joining path, light load on nt
xnbuffer bt nt vss vss sg13_lv_nmos w=0.5u l=0.13u
xpbuffer bt nt vdd vdd sg13_lv_pmos w=1u l=0.13u
.ends

.subckt delay_line_strobe vdd vss early nt s
* 1.5 um and 1 um: x rises in a few tens of ps on the sampling path
xpnand1 x early vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xpnand2 x nt vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xnnand1 x early stack vss sg13_lv_nmos w=1u l=0.13u
xnnand2 stack nt vss vss sg13_lv_nmos w=1u l=0.13u
* 2 um: sampling edge near 70 ps into the switch gate and its line
xndrive s x vss vss sg13_lv_nmos w=2u l=0.13u
xpdrive s x vdd vdd sg13_lv_pmos w=2u l=0.13u
* wire estimate
cwire s vss 15f
.ends

.subckt delay_line_enable vdd vss set reset g gb
* The operating point would otherwise settle on the metastable point of the latch,
* so it starts reset, as after a finished wave.
.nodeset v(q)=0

* reset-dominant latch, minimum size
xpset1 ps1 set vdd vdd sg13_lv_pmos w=1u l=0.13u
xpset2 n1 q ps1 vdd sg13_lv_pmos w=1u l=0.13u
xnset1 n1 set vss vss sg13_lv_nmos w=0.5u l=0.13u
xnset2 n1 q vss vss sg13_lv_nmos w=0.5u l=0.13u
xpreset1 pr1 reset vdd vdd sg13_lv_pmos w=1u l=0.13u
xpreset2 q n1 pr1 vdd sg13_lv_pmos w=1u l=0.13u
xnreset1 q reset vss vss sg13_lv_nmos w=0.5u l=0.13u
xnreset2 q n1 vss vss sg13_lv_nmos w=0.5u l=0.13u

* 0.5 um and 1 um: pre-driver
xnpre qb q vss vss sg13_lv_nmos w=0.5u l=0.13u
xppre qb q vdd vdd sg13_lv_pmos w=1u l=0.13u
* 2 um and 4 um: about 150 ps edges into the group switch gate
xndrive g qb vss vss sg13_lv_nmos w=2u l=0.13u
xpdrive g qb vdd vdd sg13_lv_pmos w=4u l=0.13u
* wire estimate
cwire g vss 20f

* segment park enable, taken from g so that a segment never floats: the park lets go
* after the join and takes hold after the group switch has opened
xngb gb g vss vss sg13_lv_nmos w=0.5u l=0.13u
xpgb gb g vdd vdd sg13_lv_pmos w=1u l=0.13u
* wire estimate
cwiregb gb vss 20f
.ends

.subckt delay_line vdd vss start vctrl
+ s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 s15
+ s16 s17 s18 s19 s20 s21 s22 s23 s24 s25 s26 s27 s28 s29 s30 s31
+ g0 g1 g2 g3 gb0 gb1 gb2 gb3 last

* control voltage to current
* The resistor, not the mobility, sets the current, so the 1.0 ns point moves less over the
* corners than it would with vctrl on the starver gates.
* 8 um x 1 um: gate-source drop near threshold
xconvert vconvert vctrl vsense vss sg13_lv_nmos w=8u l=1u
* 13.6 kohm: about 14 uA at the 1.0 ns point at tt
xsense vsense vss vss rppd w=1u l=52u
* 30 um x 0.5 um: low drop, so the converter stays saturated at the fast end
xconvert_load vconvert vconvert vdd vdd sg13_lv_pmos w=30u l=0.5u

* starver bias, twice the converter current in every starver
xmirror_p vbn vconvert vdd vdd sg13_lv_pmos w=30u l=0.5u
* 1.5 um x 2.5 um: half an NMOS starver
xbias_n vbn vbn vss vss sg13_lv_nmos w=1.5u l=2.5u
xmirror_n vbp vbn vss vss sg13_lv_nmos w=1.5u l=2.5u
* 10 um x 1 um: half a PMOS starver
xbias_p vbp vbp vdd vdd sg13_lv_pmos w=10u l=1u

* about 0.9 pF each: hold the bias and vctrl against the kick of the starver gates
xdecouple_n vbn vss cap_cmim w=25u l=25u
xdecouple_p vdd vbp cap_cmim w=25u l=25u
xdecouple_control vctrl vss cap_cmim w=25u l=25u

* last tap out, 1 um and 2 um into a standard-cell input
xnlast1 lastb bt32 vss vss sg13_lv_nmos w=0.5u l=0.13u
xplast1 lastb bt32 vdd vdd sg13_lv_pmos w=1u l=0.13u
xnlast2 last lastb vss vss sg13_lv_nmos w=1u l=0.13u
xplast2 last lastb vdd vdd sg13_lv_pmos w=2u l=0.13u

* delay stages
xstage_m5 vdd vss start tap_m5 vbn vbp delay_line_stage
xstage_m4 vdd vss tap_m5 tap_m4 vbn vbp delay_line_stage
xstage_m3 vdd vss tap_m4 tap_m3 vbn vbp delay_line_stage
xstage_m2 vdd vss tap_m3 tap_m2 vbn vbp delay_line_stage
xstage_m1 vdd vss tap_m2 tap_m1 vbn vbp delay_line_stage
xstage0 vdd vss tap_m1 tap0 vbn vbp delay_line_stage
xstage1 vdd vss tap0 tap1 vbn vbp delay_line_stage
xstage2 vdd vss tap1 tap2 vbn vbp delay_line_stage
xstage3 vdd vss tap2 tap3 vbn vbp delay_line_stage
xstage4 vdd vss tap3 tap4 vbn vbp delay_line_stage
xstage5 vdd vss tap4 tap5 vbn vbp delay_line_stage
xstage6 vdd vss tap5 tap6 vbn vbp delay_line_stage
xstage7 vdd vss tap6 tap7 vbn vbp delay_line_stage
xstage8 vdd vss tap7 tap8 vbn vbp delay_line_stage
xstage9 vdd vss tap8 tap9 vbn vbp delay_line_stage
xstage10 vdd vss tap9 tap10 vbn vbp delay_line_stage
xstage11 vdd vss tap10 tap11 vbn vbp delay_line_stage
xstage12 vdd vss tap11 tap12 vbn vbp delay_line_stage
xstage13 vdd vss tap12 tap13 vbn vbp delay_line_stage
xstage14 vdd vss tap13 tap14 vbn vbp delay_line_stage
xstage15 vdd vss tap14 tap15 vbn vbp delay_line_stage
xstage16 vdd vss tap15 tap16 vbn vbp delay_line_stage
xstage17 vdd vss tap16 tap17 vbn vbp delay_line_stage
xstage18 vdd vss tap17 tap18 vbn vbp delay_line_stage
xstage19 vdd vss tap18 tap19 vbn vbp delay_line_stage
xstage20 vdd vss tap19 tap20 vbn vbp delay_line_stage
xstage21 vdd vss tap20 tap21 vbn vbp delay_line_stage
xstage22 vdd vss tap21 tap22 vbn vbp delay_line_stage
xstage23 vdd vss tap22 tap23 vbn vbp delay_line_stage
xstage24 vdd vss tap23 tap24 vbn vbp delay_line_stage
xstage25 vdd vss tap24 tap25 vbn vbp delay_line_stage
xstage26 vdd vss tap25 tap26 vbn vbp delay_line_stage
xstage27 vdd vss tap26 tap27 vbn vbp delay_line_stage
xstage28 vdd vss tap27 tap28 vbn vbp delay_line_stage
xstage29 vdd vss tap28 tap29 vbn vbp delay_line_stage
xstage30 vdd vss tap29 tap30 vbn vbp delay_line_stage
xstage31 vdd vss tap30 tap31 vbn vbp delay_line_stage
xstage32 vdd vss tap31 tap32 vbn vbp delay_line_stage
* dummy stage, so that tap 32 carries the load of every other tap
xstage_dummy vdd vss tap32 dummy_out vbn vbp delay_line_stage

* tap wiring, wire estimate 3 fF a tap
cwire_tap_m5 tap_m5 vss 3f
cwire_tap_m4 tap_m4 vss 3f
cwire_tap_m3 tap_m3 vss 3f
cwire_tap_m2 tap_m2 vss 3f
cwire_tap_m1 tap_m1 vss 3f
cwire_tap0 tap0 vss 3f
cwire_tap1 tap1 vss 3f
cwire_tap2 tap2 vss 3f
cwire_tap3 tap3 vss 3f
cwire_tap4 tap4 vss 3f
cwire_tap5 tap5 vss 3f
cwire_tap6 tap6 vss 3f
cwire_tap7 tap7 vss 3f
cwire_tap8 tap8 vss 3f
cwire_tap9 tap9 vss 3f
cwire_tap10 tap10 vss 3f
cwire_tap11 tap11 vss 3f
cwire_tap12 tap12 vss 3f
cwire_tap13 tap13 vss 3f
cwire_tap14 tap14 vss 3f
cwire_tap15 tap15 vss 3f
cwire_tap16 tap16 vss 3f
cwire_tap17 tap17 vss 3f
cwire_tap18 tap18 vss 3f
cwire_tap19 tap19 vss 3f
cwire_tap20 tap20 vss 3f
cwire_tap21 tap21 vss 3f
cwire_tap22 tap22 vss 3f
cwire_tap23 tap23 vss 3f
cwire_tap24 tap24 vss 3f
cwire_tap25 tap25 vss 3f
cwire_tap26 tap26 vss 3f
cwire_tap27 tap27 vss 3f
cwire_tap28 tap28 vss 3f
cwire_tap29 tap29 vss 3f
cwire_tap30 tap30 vss 3f
cwire_tap31 tap31 vss 3f
cwire_tap32 tap32 vss 3f

* tap buffers
xtap_m5 vdd vss tap_m5 nt_m5 bt_m5 delay_line_tap
xtap_m4 vdd vss tap_m4 nt_m4 bt_m4 delay_line_tap
xtap_m3 vdd vss tap_m3 nt_m3 bt_m3 delay_line_tap
xtap_m2 vdd vss tap_m2 nt_m2 bt_m2 delay_line_tap
xtap_m1 vdd vss tap_m1 nt_m1 bt_m1 delay_line_tap
xtap0 vdd vss tap0 nt0 bt0 delay_line_tap
xtap1 vdd vss tap1 nt1 bt1 delay_line_tap
xtap2 vdd vss tap2 nt2 bt2 delay_line_tap
xtap3 vdd vss tap3 nt3 bt3 delay_line_tap
xtap4 vdd vss tap4 nt4 bt4 delay_line_tap
xtap5 vdd vss tap5 nt5 bt5 delay_line_tap
xtap6 vdd vss tap6 nt6 bt6 delay_line_tap
xtap7 vdd vss tap7 nt7 bt7 delay_line_tap
xtap8 vdd vss tap8 nt8 bt8 delay_line_tap
xtap9 vdd vss tap9 nt9 bt9 delay_line_tap
xtap10 vdd vss tap10 nt10 bt10 delay_line_tap
xtap11 vdd vss tap11 nt11 bt11 delay_line_tap
xtap12 vdd vss tap12 nt12 bt12 delay_line_tap
xtap13 vdd vss tap13 nt13 bt13 delay_line_tap
xtap14 vdd vss tap14 nt14 bt14 delay_line_tap
xtap15 vdd vss tap15 nt15 bt15 delay_line_tap
xtap16 vdd vss tap16 nt16 bt16 delay_line_tap
xtap17 vdd vss tap17 nt17 bt17 delay_line_tap
xtap18 vdd vss tap18 nt18 bt18 delay_line_tap
xtap19 vdd vss tap19 nt19 bt19 delay_line_tap
xtap20 vdd vss tap20 nt20 bt20 delay_line_tap
xtap21 vdd vss tap21 nt21 bt21 delay_line_tap
xtap22 vdd vss tap22 nt22 bt22 delay_line_tap
xtap23 vdd vss tap23 nt23 bt23 delay_line_tap
xtap24 vdd vss tap24 nt24 bt24 delay_line_tap
xtap25 vdd vss tap25 nt25 bt25 delay_line_tap
xtap26 vdd vss tap26 nt26 bt26 delay_line_tap
xtap27 vdd vss tap27 nt27 bt27 delay_line_tap
xtap28 vdd vss tap28 nt28 bt28 delay_line_tap
xtap29 vdd vss tap29 nt29 bt29 delay_line_tap
xtap30 vdd vss tap30 nt30 bt30 delay_line_tap
xtap31 vdd vss tap31 nt31 bt31 delay_line_tap
xtap32 vdd vss tap32 nt32 bt32 delay_line_tap

* strobes
xstrobe0 vdd vss bt_m3 nt0 s0 delay_line_strobe
xstrobe1 vdd vss bt_m2 nt1 s1 delay_line_strobe
xstrobe2 vdd vss bt_m1 nt2 s2 delay_line_strobe
xstrobe3 vdd vss bt0 nt3 s3 delay_line_strobe
xstrobe4 vdd vss bt1 nt4 s4 delay_line_strobe
xstrobe5 vdd vss bt2 nt5 s5 delay_line_strobe
xstrobe6 vdd vss bt3 nt6 s6 delay_line_strobe
xstrobe7 vdd vss bt4 nt7 s7 delay_line_strobe
xstrobe8 vdd vss bt5 nt8 s8 delay_line_strobe
xstrobe9 vdd vss bt6 nt9 s9 delay_line_strobe
xstrobe10 vdd vss bt7 nt10 s10 delay_line_strobe
xstrobe11 vdd vss bt8 nt11 s11 delay_line_strobe
xstrobe12 vdd vss bt9 nt12 s12 delay_line_strobe
xstrobe13 vdd vss bt10 nt13 s13 delay_line_strobe
xstrobe14 vdd vss bt11 nt14 s14 delay_line_strobe
xstrobe15 vdd vss bt12 nt15 s15 delay_line_strobe
xstrobe16 vdd vss bt13 nt16 s16 delay_line_strobe
xstrobe17 vdd vss bt14 nt17 s17 delay_line_strobe
xstrobe18 vdd vss bt15 nt18 s18 delay_line_strobe
xstrobe19 vdd vss bt16 nt19 s19 delay_line_strobe
xstrobe20 vdd vss bt17 nt20 s20 delay_line_strobe
xstrobe21 vdd vss bt18 nt21 s21 delay_line_strobe
xstrobe22 vdd vss bt19 nt22 s22 delay_line_strobe
xstrobe23 vdd vss bt20 nt23 s23 delay_line_strobe
xstrobe24 vdd vss bt21 nt24 s24 delay_line_strobe
xstrobe25 vdd vss bt22 nt25 s25 delay_line_strobe
xstrobe26 vdd vss bt23 nt26 s26 delay_line_strobe
xstrobe27 vdd vss bt24 nt27 s27 delay_line_strobe
xstrobe28 vdd vss bt25 nt28 s28 delay_line_strobe
xstrobe29 vdd vss bt26 nt29 s29 delay_line_strobe
xstrobe30 vdd vss bt27 nt30 s30 delay_line_strobe
xstrobe31 vdd vss bt28 nt31 s31 delay_line_strobe

* group enables, set and reset from the buffered taps so that no tap carries extra load
xenable0 vdd vss bt_m5 bt8 g0 gb0 delay_line_enable
xenable1 vdd vss bt3 bt16 g1 gb1 delay_line_enable
xenable2 vdd vss bt11 bt24 g2 gb2 delay_line_enable
xenable3 vdd vss bt19 bt32 g3 gb3 delay_line_enable
.ends
