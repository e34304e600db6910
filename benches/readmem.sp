gavel-strobe readmem: read memory within a record and across records
.include ../circuits/sf_buffer.spice
.include ../circuits/sc_array.spice
.include ../circuits/ro_bias.spice

.param tedge = 0.1n
.param tslot = 15n
.csparam supply = {vdd}

vsupply vdd 0 {vdd}
vground vss 0 0

* input through 50 ohm
vin vinsrc 0 pwl(0 0.8 1u 0.8)
rin vinsrc vin 50

* two records, each written one cell at a time and read
* record 1: cells 0 and 2 at the centre, cell 1 at the level under test
* reads cell 2, cell 1, cell 0 (judged), cell 1 again as the last read
* record 2: cells 0 to 2 at the centre, cell 0 read first (judged)
vgroup gsrc 0 pwl(0 0 5n 0 5.15n {vdd} 25n {vdd} 25.15n 0 105n 0 105.15n {vdd} 125n {vdd} 125.15n 0)
rgroup gsrc g0 50
vheld heldsrc 0 pwl(0 0 30n 0 30.2n {vdd} 102n {vdd} 102.2n 0 130n 0 130.2n {vdd})
rheld heldsrc held 50
vs0 s0src 0 pwl(0 0 7n 0 7.07n {vdd} 11n {vdd} 11.07n 0 107n 0 107.07n {vdd} 111n {vdd} 111.07n 0)
rs0 s0src s0 50
vs1 s1src 0 pwl(0 0 13n 0 13.07n {vdd} 17n {vdd} 17.07n 0 113n 0 113.07n {vdd} 117n {vdd} 117.07n 0)
rs1 s1src s1 50
vs2 s2src 0 pwl(0 0 19n 0 19.07n {vdd} 23n {vdd} 23.07n 0 119n 0 119.07n {vdd} 123n {vdd} 123.07n 0)
rs2 s2src s2 50
vrsel0 r0src 0 pwl(0 0 70n 0 70.3n {vdd} 84.7n {vdd} 85n 0 140n 0 140.3n {vdd} 154.7n {vdd} 155n 0)
rrsel0 r0src rsel0 100
vrsel1 r1src 0 pwl(0 0 55n 0 55.3n {vdd} 69.7n {vdd} 70n 0 85n 0 85.3n {vdd} 99.7n {vdd} 100n 0)
rrsel1 r1src rsel1 100
vrsel2 r2src 0 pwl(0 0 40n 0 40.3n {vdd} 54.7n {vdd} 55n 0)
rrsel2 r2src rsel2 100

xbuf vdd vss vin vbn trunk sf_buffer
xarray vdd vss trunk
+ s0 s1 s2 vss vss vss vss vss
+ vss vss vss vss vss vss vss vss
+ vss vss vss vss vss vss vss vss
+ vss vss vss vss vss vss vss vss
+ g0 vss vss vss
+ rsel0 rsel1 rsel2 vss vss vss vss vss
+ vss vss vss vss vss vss vss vss
+ vss vss vss vss vss vss vss vss
+ vss vss vss vss vss vss vss vss
+ col sc_array
xbias vdd vss held col vbn ro_bias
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
let low = $vcm - 0.125
let high = $vcm + 0.125
set low = "$&low"
set high = "$&high"

* cell 1 at the bottom of the span
alter @vin[pwl] = [ 0 $vcm 12n $vcm 12.2n $low 17.5n $low 17.7n $vcm 1u $vcm ]
tran 0.05n 160n
meas tran read1 find v(col) at=69.4n
meas tran read0 find v(col) at=84.4n
meas tran last1 find v(col) at=99.4n
meas tran first0 find v(col) at=154.4n
set read1 = "$&read1"
set read0 = "$&read0"
set last1 = "$&last1"
set first0 = "$&first0"

* cell 1 at the top of the span
alter @vin[pwl] = [ 0 $vcm 12n $vcm 12.2n $high 17.5n $high 17.7n $vcm 1u $vcm ]
tran 0.05n 160n
meas tran read1 find v(col) at=69.4n
meas tran read0 find v(col) at=84.4n
meas tran last1 find v(col) at=99.4n
meas tran first0 find v(col) at=154.4n

let read_pct = abs(100 * (read0 - $read0) / (read1 - $read1))
let record_pct = abs(100 * (first0 - $first0) / (last1 - $last1))
let swing_mv = 1000 * (read1 - $read1)
echo "read_swing_mv = $&swing_mv"
echo "read_pct = $&read_pct"
echo "record_pct = $&record_pct"
.endc
.end
