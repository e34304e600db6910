gavel-strobe readmem: reads of a full record against the reads before them and the pauses between them
.include ../circuits/sf_buffer.spice
.include ../circuits/sc_array.spice
.include ../circuits/ro_bias.spice

.param tstrobe = 70p
.param tgroup = 150p
.param trecord = 1400n
.param ttap0 = 12n
.param theld = 60n
.param tslot = 15n
.csparam supply = {vdd}
.csparam trecord = {trecord}
.csparam ttap0 = {ttap0}
.csparam tslot = {tslot}

vsupply vdd 0 {vdd}
vground vss 0 0

* input through 50 ohm
vin vinsrc 0 pwl(0 0.8 1u 0.8)
rin vinsrc vin 50

* three records, each written by one wave with the delay line's timing, held and read
* strobes through the driver's resistance, cell i tracking from tap i-3 to tap i
vs0 strobe0 0 pulse(0 {vdd} {ttap0 - 3n - tstrobe/2} {tstrobe} {tstrobe} {3n - tstrobe} {trecord})
rs0 strobe0 s0 500
vs1 strobe1 0 pulse(0 {vdd} {ttap0 - 2n - tstrobe/2} {tstrobe} {tstrobe} {3n - tstrobe} {trecord})
rs1 strobe1 s1 500
vs2 strobe2 0 pulse(0 {vdd} {ttap0 - 1n - tstrobe/2} {tstrobe} {tstrobe} {3n - tstrobe} {trecord})
rs2 strobe2 s2 500
vs3 strobe3 0 pulse(0 {vdd} {ttap0 - tstrobe/2} {tstrobe} {tstrobe} {3n - tstrobe} {trecord})
rs3 strobe3 s3 500
vs4 strobe4 0 pulse(0 {vdd} {ttap0 + 1n - tstrobe/2} {tstrobe} {tstrobe} {3n - tstrobe} {trecord})
rs4 strobe4 s4 500
vs5 strobe5 0 pulse(0 {vdd} {ttap0 + 2n - tstrobe/2} {tstrobe} {tstrobe} {3n - tstrobe} {trecord})
rs5 strobe5 s5 500
vs6 strobe6 0 pulse(0 {vdd} {ttap0 + 3n - tstrobe/2} {tstrobe} {tstrobe} {3n - tstrobe} {trecord})
rs6 strobe6 s6 500
vs7 strobe7 0 pulse(0 {vdd} {ttap0 + 4n - tstrobe/2} {tstrobe} {tstrobe} {3n - tstrobe} {trecord})
rs7 strobe7 s7 500
vs8 strobe8 0 pulse(0 {vdd} {ttap0 + 5n - tstrobe/2} {tstrobe} {tstrobe} {3n - tstrobe} {trecord})
rs8 strobe8 s8 500
vs9 strobe9 0 pulse(0 {vdd} {ttap0 + 6n - tstrobe/2} {tstrobe} {tstrobe} {3n - tstrobe} {trecord})
rs9 strobe9 s9 500
vs10 strobe10 0 pulse(0 {vdd} {ttap0 + 7n - tstrobe/2} {tstrobe} {tstrobe} {3n - tstrobe} {trecord})
rs10 strobe10 s10 500
vs11 strobe11 0 pulse(0 {vdd} {ttap0 + 8n - tstrobe/2} {tstrobe} {tstrobe} {3n - tstrobe} {trecord})
rs11 strobe11 s11 500
vs12 strobe12 0 pulse(0 {vdd} {ttap0 + 9n - tstrobe/2} {tstrobe} {tstrobe} {3n - tstrobe} {trecord})
rs12 strobe12 s12 500
vs13 strobe13 0 pulse(0 {vdd} {ttap0 + 10n - tstrobe/2} {tstrobe} {tstrobe} {3n - tstrobe} {trecord})
rs13 strobe13 s13 500
vs14 strobe14 0 pulse(0 {vdd} {ttap0 + 11n - tstrobe/2} {tstrobe} {tstrobe} {3n - tstrobe} {trecord})
rs14 strobe14 s14 500
vs15 strobe15 0 pulse(0 {vdd} {ttap0 + 12n - tstrobe/2} {tstrobe} {tstrobe} {3n - tstrobe} {trecord})
rs15 strobe15 s15 500
vs16 strobe16 0 pulse(0 {vdd} {ttap0 + 13n - tstrobe/2} {tstrobe} {tstrobe} {3n - tstrobe} {trecord})
rs16 strobe16 s16 500
vs17 strobe17 0 pulse(0 {vdd} {ttap0 + 14n - tstrobe/2} {tstrobe} {tstrobe} {3n - tstrobe} {trecord})
rs17 strobe17 s17 500
vs18 strobe18 0 pulse(0 {vdd} {ttap0 + 15n - tstrobe/2} {tstrobe} {tstrobe} {3n - tstrobe} {trecord})
rs18 strobe18 s18 500
vs19 strobe19 0 pulse(0 {vdd} {ttap0 + 16n - tstrobe/2} {tstrobe} {tstrobe} {3n - tstrobe} {trecord})
rs19 strobe19 s19 500
vs20 strobe20 0 pulse(0 {vdd} {ttap0 + 17n - tstrobe/2} {tstrobe} {tstrobe} {3n - tstrobe} {trecord})
rs20 strobe20 s20 500
vs21 strobe21 0 pulse(0 {vdd} {ttap0 + 18n - tstrobe/2} {tstrobe} {tstrobe} {3n - tstrobe} {trecord})
rs21 strobe21 s21 500
vs22 strobe22 0 pulse(0 {vdd} {ttap0 + 19n - tstrobe/2} {tstrobe} {tstrobe} {3n - tstrobe} {trecord})
rs22 strobe22 s22 500
vs23 strobe23 0 pulse(0 {vdd} {ttap0 + 20n - tstrobe/2} {tstrobe} {tstrobe} {3n - tstrobe} {trecord})
rs23 strobe23 s23 500
vs24 strobe24 0 pulse(0 {vdd} {ttap0 + 21n - tstrobe/2} {tstrobe} {tstrobe} {3n - tstrobe} {trecord})
rs24 strobe24 s24 500
vs25 strobe25 0 pulse(0 {vdd} {ttap0 + 22n - tstrobe/2} {tstrobe} {tstrobe} {3n - tstrobe} {trecord})
rs25 strobe25 s25 500
vs26 strobe26 0 pulse(0 {vdd} {ttap0 + 23n - tstrobe/2} {tstrobe} {tstrobe} {3n - tstrobe} {trecord})
rs26 strobe26 s26 500
vs27 strobe27 0 pulse(0 {vdd} {ttap0 + 24n - tstrobe/2} {tstrobe} {tstrobe} {3n - tstrobe} {trecord})
rs27 strobe27 s27 500
vs28 strobe28 0 pulse(0 {vdd} {ttap0 + 25n - tstrobe/2} {tstrobe} {tstrobe} {3n - tstrobe} {trecord})
rs28 strobe28 s28 500
vs29 strobe29 0 pulse(0 {vdd} {ttap0 + 26n - tstrobe/2} {tstrobe} {tstrobe} {3n - tstrobe} {trecord})
rs29 strobe29 s29 500
vs30 strobe30 0 pulse(0 {vdd} {ttap0 + 27n - tstrobe/2} {tstrobe} {tstrobe} {3n - tstrobe} {trecord})
rs30 strobe30 s30 500
vs31 strobe31 0 pulse(0 {vdd} {ttap0 + 28n - tstrobe/2} {tstrobe} {tstrobe} {3n - tstrobe} {trecord})
rs31 strobe31 s31 500

* group g joined from tap 8g-5 to tap 8g+8, its segment parked one gate after it leaves
vg0 group0 0 pulse(0 {vdd} {ttap0 - 5n - tgroup/2} {tgroup} {tgroup} {13n - tgroup} {trecord})
rg0 group0 g0 300
vg1 group1 0 pulse(0 {vdd} {ttap0 + 3n - tgroup/2} {tgroup} {tgroup} {13n - tgroup} {trecord})
rg1 group1 g1 300
vg2 group2 0 pulse(0 {vdd} {ttap0 + 11n - tgroup/2} {tgroup} {tgroup} {13n - tgroup} {trecord})
rg2 group2 g2 300
vg3 group3 0 pulse(0 {vdd} {ttap0 + 19n - tgroup/2} {tgroup} {tgroup} {13n - tgroup} {trecord})
rg3 group3 g3 300
vgb0 groupb0 0 pulse({vdd} 0 {ttap0 - 5n - tgroup/2 + 0.1n} {tgroup} {tgroup} {13n - tgroup} {trecord})
rgb0 groupb0 gb0 300
vgb1 groupb1 0 pulse({vdd} 0 {ttap0 + 3n - tgroup/2 + 0.1n} {tgroup} {tgroup} {13n - tgroup} {trecord})
rgb1 groupb1 gb1 300
vgb2 groupb2 0 pulse({vdd} 0 {ttap0 + 11n - tgroup/2 + 0.1n} {tgroup} {tgroup} {13n - tgroup} {trecord})
rgb2 groupb2 gb2 300
vgb3 groupb3 0 pulse({vdd} 0 {ttap0 + 19n - tgroup/2 + 0.1n} {tgroup} {tgroup} {13n - tgroup} {trecord})
rgb3 groupb3 gb3 300

* held 60 ns after each record's start, cleared before the next
vheld heldsrc 0 pulse(0 {vdd} {theld} 0.2n 0.2n {trecord - theld - 70n} {trecord})
rheld heldsrc held 50

* reads of cell 0 (bottom of the span) and cell 31 (top), 15 ns slots, first 10 ns after held
* record 1: 31 first, 31, 0 after 31, 0, 31 after 0, 31, 100 ns pause, 0, 0, 1 us pause, 31, 31
* record 2: 0 first, 0, 100 ns pause, 31, 31, 1 us pause, 0, 0
* record 3: 0 first, 0
vrsel31 r31src 0 pwl(0 0 70n 0 70.3n {vdd} 99.7n {vdd} 100n 0 130n 0 130.3n {vdd} 159.7n {vdd} 160n 0
+ 1290n 0 1290.3n {vdd} 1319.7n {vdd} 1320n 0 1600n 0 1600.3n {vdd} 1629.7n {vdd} 1630n 0)
rrsel31 r31src rsel31 100
vrsel0 r0src 0 pwl(0 0 100n 0 100.3n {vdd} 129.7n {vdd} 130n 0 260n 0 260.3n {vdd} 289.7n {vdd} 290n 0
+ 1470n 0 1470.3n {vdd} 1499.7n {vdd} 1500n 0 2630n 0 2630.3n {vdd} 2659.7n {vdd} 2660n 0
+ 2870n 0 2870.3n {vdd} 2899.7n {vdd} 2900n 0)
rrsel0 r0src rsel0 100

xbuf vdd vss vin vbn trunk sf_buffer
xarray vdd vss trunk
+ s0 s1 s2 s3 s4 s5 s6 s7
+ s8 s9 s10 s11 s12 s13 s14 s15
+ s16 s17 s18 s19 s20 s21 s22 s23
+ s24 s25 s26 s27 s28 s29 s30 s31
+ g0 g1 g2 g3 gb0 gb1 gb2 gb3
+ rsel0 vss vss vss vss vss vss vss
+ vss vss vss vss vss vss vss vss
+ vss vss vss vss vss vss vss vss
+ vss vss vss vss vss vss vss rsel31
+ col vpark sc_array
xbias vdd vss held col vbn vpark
+ rsel0 vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss
+ vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss rsel31
+ ro_bias
cload col 0 1p

.control
set num_threads=1
save col trunk

set centre_source = vin
set centre_node = trunk
.endc

.include centre_level.sp

.control
set vcm = $centre_v
echo "vin_cm_v = $vcm"

* every cell written, its level spread over the span in bit-reversed order of the cells:
* cell 0 at the bottom, cell 31 at the top, and neighbours far apart
let bottom = $vcm - 0.125
let pattern = vector(398)
let point = 0
let record = 0
while record < 3
  let origin = record * trecord
  let pattern[point] = origin
  let pattern[point + 1] = bottom
  let point = point + 2
  let cell = 1
  while cell < 33
    let reversed = 0
    let rest = cell
    let bit = 16
    while rest > 0
      let reversed = reversed + bit * (rest - 2 * floor(rest / 2))
      let rest = floor(rest / 2)
      let bit = bit / 2
    end
    let level = bottom + 0.25 * reversed / 31
    if cell = 32
      let level = $vcm
    end
    let change = origin + ttap0 + (cell - 1) * 1e-9 + 0.15e-9
    let pattern[point] = change
    let pattern[point + 1] = pattern[point - 1]
    let pattern[point + 2] = change + 0.2e-9
    let pattern[point + 3] = level
    let point = point + 4
    let cell = cell + 1
  end
  let pattern[point] = origin + trecord - 20e-9
  let pattern[point + 1] = $vcm
  let point = point + 2
  let record = record + 1
end
let pattern[point] = 3 * trecord
let pattern[point + 1] = $vcm
alter @vin[pwl] = pattern

* The reads settle as slow exponentials, and a large time step ends them early: at ss_cold
* the top read after the bottom one came out 0.004% with the step free up to 5 ns, 0.22%
* with 0.2 ns, and the same with 0.05 ns or at reltol 1e-5.
tran 0.1n 2910n 0 0.2n

* reads at the end of their slots
* A failed measure keeps its old value, so each starts from an impossible level.
let at = vector(19)
compose slots values 70 85 100 115 130 145 260 275 1290 1305 1470 1485 1600 1615 2630 2645 2870 2885
let k = 0
while k < 18
  let when = slots[k] * 1e-9 + 14.4e-9
  let level = -1
  meas tran level find v(col) at=$&when
  if level lt 0
    echo "readmem: no read at $&when s"
    quit 1
  end
  let at[k] = level
  let k = k + 1
end
let top_first = at[0]
let top = at[1]
let bottom_after_top = at[2]
let bottom = at[3]
let top_after_bottom = at[4]
let top_again = at[5]
let span_read = top - bottom
if span_read < 0.05
  echo "readmem: the read span is $&span_read V, so the record did not come back"
  quit 1
end

* read memory: each end read after the other, against the same cell back to back
let read_down = (bottom_after_top - bottom) / (top - bottom)
let read_up = (top_after_bottom - top_again) / (bottom - top)
let read_pct = 100 * max(abs(read_down), abs(read_up))

* record memory: the first reads of records 2 and 3, after a last read at the top and at the bottom
let record_pct = 100 * abs((at[16] - at[10]) / (at[15] - at[9]))

* first read after held and reads after pauses, each against the next read of the same cell
let pause_first1 = top_first - top
let pause_first2 = at[10] - at[11]
let pause_first3 = at[16] - at[17]
let pause_bottom100 = at[6] - at[7]
let pause_top1u = at[8] - at[9]
let pause_top100 = at[12] - at[13]
let pause_bottom1u = at[14] - at[15]
let pause_worst = max(abs(pause_first1), abs(pause_first2))
let pause_worst = max(pause_worst, abs(pause_first3))
let pause_worst = max(pause_worst, abs(pause_bottom100))
let pause_worst = max(pause_worst, abs(pause_top1u))
let pause_worst = max(pause_worst, abs(pause_top100))
let pause_worst = max(pause_worst, abs(pause_bottom1u))
let pause_mv = 1000 * pause_worst
let swing_mv = 1000 * span_read
echo "read_swing_mv = $&swing_mv"
let figure = 100 * read_down
echo "read_down_pct = $&figure"
let figure = 100 * read_up
echo "read_up_pct = $&figure"
let figure = 1000 * pause_first1
echo "pause_first_top_mv = $&figure"
let figure = 1000 * pause_first2
echo "pause_first_bottom_mv = $&figure"
let figure = 1000 * pause_first3
echo "pause_first_bottom_again_mv = $&figure"
let figure = 1000 * pause_bottom100
echo "pause_bottom_100ns_mv = $&figure"
let figure = 1000 * pause_top100
echo "pause_top_100ns_mv = $&figure"
let figure = 1000 * pause_bottom1u
echo "pause_bottom_1us_mv = $&figure"
let figure = 1000 * pause_top1u
echo "pause_top_1us_mv = $&figure"
echo "read_pct = $&read_pct"
echo "record_pct = $&record_pct"
echo "pause_mv = $&pause_mv"
.endc
.end
