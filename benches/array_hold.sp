gavel-strobe array_hold: held cells of the array alone, 500 ns after each strobe falls
.include ../circuits/sc_array.spice

.param ttap0 = 12n
.param tstrobe = 70p
.param tgroup = 150p
.param low = 0.15
.param high = 0.36
.param tmove = 37n
.csparam ttap0 = {ttap0}
.csparam low = {low}
.csparam high = {high}
.csparam tmove = {tmove}

vsupply vdd 0 {vdd}
vground vss 0 0

* cell span through the buffer's output resistance
* Cells are written in blocks of four at both ends of the span. Once the last strobe has
* fallen, trunk moves to the level of each case: the bottom of the span, its top, and 0 V,
* where the buffer sits once the input is about 0.2 V below the span.
vtrunk trunksrc 0 pwl(0 {low}
+ {ttap0 + 3.1n} {low} {ttap0 + 3.3n} {high}
+ {ttap0 + 7.1n} {high} {ttap0 + 7.3n} {low}
+ {ttap0 + 11.1n} {low} {ttap0 + 11.3n} {high}
+ {ttap0 + 19.1n} {high} {ttap0 + 19.3n} {low}
+ {ttap0 + 23.1n} {low} {ttap0 + 23.3n} {high}
+ {ttap0 + 27.1n} {high} {ttap0 + 27.3n} {low}
+ {ttap0 + tmove} {low} {ttap0 + tmove + 0.2n} {low})
rtrunk trunksrc trunk 30

* strobes through the driver's resistance, cell i tracking from tap i-3 to tap i
vs0 strobe0 0 pulse(0 {vdd} {ttap0 - 3n - tstrobe/2} {tstrobe} {tstrobe} {3n - tstrobe} 1u)
rs0 strobe0 s0 500
vs1 strobe1 0 pulse(0 {vdd} {ttap0 - 2n - tstrobe/2} {tstrobe} {tstrobe} {3n - tstrobe} 1u)
rs1 strobe1 s1 500
vs2 strobe2 0 pulse(0 {vdd} {ttap0 - 1n - tstrobe/2} {tstrobe} {tstrobe} {3n - tstrobe} 1u)
rs2 strobe2 s2 500
vs3 strobe3 0 pulse(0 {vdd} {ttap0 - tstrobe/2} {tstrobe} {tstrobe} {3n - tstrobe} 1u)
rs3 strobe3 s3 500
vs4 strobe4 0 pulse(0 {vdd} {ttap0 + 1n - tstrobe/2} {tstrobe} {tstrobe} {3n - tstrobe} 1u)
rs4 strobe4 s4 500
vs5 strobe5 0 pulse(0 {vdd} {ttap0 + 2n - tstrobe/2} {tstrobe} {tstrobe} {3n - tstrobe} 1u)
rs5 strobe5 s5 500
vs6 strobe6 0 pulse(0 {vdd} {ttap0 + 3n - tstrobe/2} {tstrobe} {tstrobe} {3n - tstrobe} 1u)
rs6 strobe6 s6 500
vs7 strobe7 0 pulse(0 {vdd} {ttap0 + 4n - tstrobe/2} {tstrobe} {tstrobe} {3n - tstrobe} 1u)
rs7 strobe7 s7 500
vs8 strobe8 0 pulse(0 {vdd} {ttap0 + 5n - tstrobe/2} {tstrobe} {tstrobe} {3n - tstrobe} 1u)
rs8 strobe8 s8 500
vs9 strobe9 0 pulse(0 {vdd} {ttap0 + 6n - tstrobe/2} {tstrobe} {tstrobe} {3n - tstrobe} 1u)
rs9 strobe9 s9 500
vs10 strobe10 0 pulse(0 {vdd} {ttap0 + 7n - tstrobe/2} {tstrobe} {tstrobe} {3n - tstrobe} 1u)
rs10 strobe10 s10 500
vs11 strobe11 0 pulse(0 {vdd} {ttap0 + 8n - tstrobe/2} {tstrobe} {tstrobe} {3n - tstrobe} 1u)
rs11 strobe11 s11 500
vs12 strobe12 0 pulse(0 {vdd} {ttap0 + 9n - tstrobe/2} {tstrobe} {tstrobe} {3n - tstrobe} 1u)
rs12 strobe12 s12 500
vs13 strobe13 0 pulse(0 {vdd} {ttap0 + 10n - tstrobe/2} {tstrobe} {tstrobe} {3n - tstrobe} 1u)
rs13 strobe13 s13 500
vs14 strobe14 0 pulse(0 {vdd} {ttap0 + 11n - tstrobe/2} {tstrobe} {tstrobe} {3n - tstrobe} 1u)
rs14 strobe14 s14 500
vs15 strobe15 0 pulse(0 {vdd} {ttap0 + 12n - tstrobe/2} {tstrobe} {tstrobe} {3n - tstrobe} 1u)
rs15 strobe15 s15 500
vs16 strobe16 0 pulse(0 {vdd} {ttap0 + 13n - tstrobe/2} {tstrobe} {tstrobe} {3n - tstrobe} 1u)
rs16 strobe16 s16 500
vs17 strobe17 0 pulse(0 {vdd} {ttap0 + 14n - tstrobe/2} {tstrobe} {tstrobe} {3n - tstrobe} 1u)
rs17 strobe17 s17 500
vs18 strobe18 0 pulse(0 {vdd} {ttap0 + 15n - tstrobe/2} {tstrobe} {tstrobe} {3n - tstrobe} 1u)
rs18 strobe18 s18 500
vs19 strobe19 0 pulse(0 {vdd} {ttap0 + 16n - tstrobe/2} {tstrobe} {tstrobe} {3n - tstrobe} 1u)
rs19 strobe19 s19 500
vs20 strobe20 0 pulse(0 {vdd} {ttap0 + 17n - tstrobe/2} {tstrobe} {tstrobe} {3n - tstrobe} 1u)
rs20 strobe20 s20 500
vs21 strobe21 0 pulse(0 {vdd} {ttap0 + 18n - tstrobe/2} {tstrobe} {tstrobe} {3n - tstrobe} 1u)
rs21 strobe21 s21 500
vs22 strobe22 0 pulse(0 {vdd} {ttap0 + 19n - tstrobe/2} {tstrobe} {tstrobe} {3n - tstrobe} 1u)
rs22 strobe22 s22 500
vs23 strobe23 0 pulse(0 {vdd} {ttap0 + 20n - tstrobe/2} {tstrobe} {tstrobe} {3n - tstrobe} 1u)
rs23 strobe23 s23 500
vs24 strobe24 0 pulse(0 {vdd} {ttap0 + 21n - tstrobe/2} {tstrobe} {tstrobe} {3n - tstrobe} 1u)
rs24 strobe24 s24 500
vs25 strobe25 0 pulse(0 {vdd} {ttap0 + 22n - tstrobe/2} {tstrobe} {tstrobe} {3n - tstrobe} 1u)
rs25 strobe25 s25 500
vs26 strobe26 0 pulse(0 {vdd} {ttap0 + 23n - tstrobe/2} {tstrobe} {tstrobe} {3n - tstrobe} 1u)
rs26 strobe26 s26 500
vs27 strobe27 0 pulse(0 {vdd} {ttap0 + 24n - tstrobe/2} {tstrobe} {tstrobe} {3n - tstrobe} 1u)
rs27 strobe27 s27 500
vs28 strobe28 0 pulse(0 {vdd} {ttap0 + 25n - tstrobe/2} {tstrobe} {tstrobe} {3n - tstrobe} 1u)
rs28 strobe28 s28 500
vs29 strobe29 0 pulse(0 {vdd} {ttap0 + 26n - tstrobe/2} {tstrobe} {tstrobe} {3n - tstrobe} 1u)
rs29 strobe29 s29 500
vs30 strobe30 0 pulse(0 {vdd} {ttap0 + 27n - tstrobe/2} {tstrobe} {tstrobe} {3n - tstrobe} 1u)
rs30 strobe30 s30 500
vs31 strobe31 0 pulse(0 {vdd} {ttap0 + 28n - tstrobe/2} {tstrobe} {tstrobe} {3n - tstrobe} 1u)
rs31 strobe31 s31 500

* group g joined from tap 8g-5 to tap 8g+8
vg0 group0 0 pulse(0 {vdd} {ttap0 - 5n - tgroup/2} {tgroup} {tgroup} {13n - tgroup} 1u)
rg0 group0 g0 300
vg1 group1 0 pulse(0 {vdd} {ttap0 + 3n - tgroup/2} {tgroup} {tgroup} {13n - tgroup} 1u)
rg1 group1 g1 300
vg2 group2 0 pulse(0 {vdd} {ttap0 + 11n - tgroup/2} {tgroup} {tgroup} {13n - tgroup} 1u)
rg2 group2 g2 300
vg3 group3 0 pulse(0 {vdd} {ttap0 + 19n - tgroup/2} {tgroup} {tgroup} {13n - tgroup} 1u)
rg3 group3 g3 300

* segment parks, each the inverse of its group enable one gate later
vgb0 groupb0 0 pulse({vdd} 0 {ttap0 - 5n - tgroup/2 + 0.1n} {tgroup} {tgroup} {13n - tgroup} 1u)
rgb0 groupb0 gb0 300
vgb1 groupb1 0 pulse({vdd} 0 {ttap0 + 3n - tgroup/2 + 0.1n} {tgroup} {tgroup} {13n - tgroup} 1u)
rgb1 groupb1 gb1 300
vgb2 groupb2 0 pulse({vdd} 0 {ttap0 + 11n - tgroup/2 + 0.1n} {tgroup} {tgroup} {13n - tgroup} 1u)
rgb2 groupb2 gb2 300
vgb3 groupb3 0 pulse({vdd} 0 {ttap0 + 19n - tgroup/2 + 0.1n} {tgroup} {tgroup} {13n - tgroup} 1u)
rgb3 groupb3 gb3 300

* park level of ro_bias, 0.26 V at 1.2 V
vparklevel vpark 0 {0.2167 * vdd}

* col pulled to vss and every select low, as while writing
rcol col vss 200
ccol col vss 1p

xarray vdd vss trunk
+ s0 s1 s2 s3 s4 s5 s6 s7
+ s8 s9 s10 s11 s12 s13 s14 s15
+ s16 s17 s18 s19 s20 s21 s22 s23
+ s24 s25 s26 s27 s28 s29 s30 s31
+ g0 g1 g2 g3 gb0 gb1 gb2 gb3
+ vss vss vss vss vss vss vss vss
+ vss vss vss vss vss vss vss vss
+ vss vss vss vss vss vss vss vss
+ vss vss vss vss vss vss vss vss
+ col vpark sc_array

.control
set num_threads=1
save xarray.xcell0.hold xarray.xcell1.hold xarray.xcell2.hold xarray.xcell3.hold xarray.xcell4.hold xarray.xcell5.hold xarray.xcell6.hold xarray.xcell7.hold xarray.xcell8.hold xarray.xcell9.hold xarray.xcell10.hold xarray.xcell11.hold xarray.xcell12.hold xarray.xcell13.hold xarray.xcell14.hold xarray.xcell15.hold xarray.xcell16.hold xarray.xcell17.hold xarray.xcell18.hold xarray.xcell19.hold xarray.xcell20.hold xarray.xcell21.hold xarray.xcell22.hold xarray.xcell23.hold xarray.xcell24.hold xarray.xcell25.hold xarray.xcell26.hold xarray.xcell27.hold xarray.xcell28.hold xarray.xcell29.hold xarray.xcell30.hold xarray.xcell31.hold

let tstop = ttap0 + 536n
let t1 = ttap0 + 3.1n
let t2 = ttap0 + 3.3n
let t3 = ttap0 + 7.1n
let t4 = ttap0 + 7.3n
let t5 = ttap0 + 11.1n
let t6 = ttap0 + 11.3n
let t7 = ttap0 + 19.1n
let t8 = ttap0 + 19.3n
let t9 = ttap0 + 23.1n
let t10 = ttap0 + 23.3n
let t11 = ttap0 + 27.1n
let t12 = ttap0 + 27.3n
let t13 = ttap0 + tmove
let t14 = ttap0 + tmove + 0.2n

* trunk after the wave, one run a case
set cases = ( bottom top zero )
let levels = vector(3)
let levels[0] = low
let levels[1] = high
let levels[2] = 0
let worst = 0
let worstcell = -1
let caseindex = 0
echo "trunk_v cell level hold_ns change_mv" > array_hold_curve.txt
foreach case $cases
  let level = const.levels[const.caseindex]
  alter @vtrunk[pwl] = [ 0 $&low $&t1 $&low $&t2 $&high $&t3 $&high $&t4 $&low $&t5 $&low $&t6 $&high $&t7 $&high $&t8 $&low $&t9 $&low $&t10 $&high $&t11 $&high $&t12 $&low $&t13 $&low $&t14 $&level ]
  * A 0.2 ns step reads within 0.04 mV of a 20 ps one (ff, schematic) in a quarter of the time.
  tran 0.2n $&tstop

  * change from 0.5 ns after each strobe falls, past its pedestal, to 500 ns after
  * A measure that fails keeps its old value, so both are set out of range first.
  let caseworst = 0
  let index = 0
  foreach node xarray.xcell0.hold xarray.xcell1.hold xarray.xcell2.hold xarray.xcell3.hold xarray.xcell4.hold xarray.xcell5.hold xarray.xcell6.hold xarray.xcell7.hold xarray.xcell8.hold xarray.xcell9.hold xarray.xcell10.hold xarray.xcell11.hold xarray.xcell12.hold xarray.xcell13.hold xarray.xcell14.hold xarray.xcell15.hold xarray.xcell16.hold xarray.xcell17.hold xarray.xcell18.hold xarray.xcell19.hold xarray.xcell20.hold xarray.xcell21.hold xarray.xcell22.hold xarray.xcell23.hold xarray.xcell24.hold xarray.xcell25.hold xarray.xcell26.hold xarray.xcell27.hold xarray.xcell28.hold xarray.xcell29.hold xarray.xcell30.hold xarray.xcell31.hold
    let theld = ttap0 + index * 1n + 0.5n
    let tlater = theld + 499.5n
    let held = 10
    let later = -10
    meas tran held find v($node) at=$&theld
    meas tran later find v($node) at=$&tlater
    let change = abs(later - held)
    if change > caseworst
      let caseworst = change
    end
    if change > const.worst
      let const.worst = change
      let const.worstcell = index
    end

    * change on a grid of hold times, for the datasheet
    foreach hold 0 10 20 50 100 200 300 400 499.5
      let tpoint = theld + $hold * 1e-9
      let grid_level = 10
      meas tran grid_level find v($node) at=$&tpoint
      if grid_level > 9
        echo "array_hold: no level of $node $hold ns after its strobe"
        quit 1
      end
      let change_mv = 1000 * (grid_level - held)
      let hold_ns = $hold + 0.5
      let trunk_v = const.levels[const.caseindex]
      echo "$&trunk_v $&index $&held $&hold_ns $&change_mv" >> array_hold_curve.txt
    end
    let index = index + 1
  end

  let casemv = 1000 * caseworst
  echo "droop_{$case}_mv = $&casemv"
  let const.caseindex = const.caseindex + 1
end

let droop_mv = 1000 * const.worst
echo "worst_cell = $&const.worstcell"
echo "droop_mv = $&droop_mv"
.endc
.end
