gavel-strobe bw: input bandwidth at the top of the span, cell 29 tracking
.include ../circuits/sf_buffer.spice
.include ../circuits/sc_array.spice
.include ../circuits/ro_bias.spice

vsupply vdd 0 {vdd}
vground vss 0 0

* state just before cell 29 samples
vtrack track 0 {vdd}
vheld held 0 0

* input through 50 ohm
vsrc src 0 dc 0.8 ac 1
rsrc src vin 50

xbuf vdd vss vin vbn trunk sf_buffer
xarray vdd vss trunk
+ vss vss vss vss vss vss vss vss
+ vss vss vss vss vss vss vss vss
+ vss vss vss vss vss vss vss vss
+ vss vss vss vss vss track track track
+ vss vss vss track vdd vdd vdd vss
+ vss vss vss vss vss vss vss vss
+ vss vss vss vss vss vss vss vss
+ vss vss vss vss vss vss vss vss
+ vss vss vss vss vss vss vss vss
+ col vpark sc_array
xbias vdd vss held col vbn vpark
+ vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss
+ ro_bias

.control
set num_threads=1
save trunk xarray.xcell29.hold

set centre_source = vsrc
set centre_node = trunk
.endc

.include centre_level.sp

.control
let vin_cm = $centre_v
echo "vin_cm_v = $&vin_cm"
let vin_top = vin_cm + 0.125
alter vsrc dc = vin_top

* The reference point sits at 10 kHz, below the pole of the decoupled vbn node, so
* the gain step above it counts against the bandwidth.
ac dec 40 10k 20g
let gain = abs(v(xarray.xcell29.hold))
let rel = gain / gain[0]
meas ac f3db when rel=0.70710678 fall=1
let f3db_mhz = f3db / 1e6
echo "f3db_mhz = $&f3db_mhz"

* response for the datasheet
echo "frequency_hz gain_db" > bw_response.txt
let point = 0
while point < length(rel)
  let frequency_hz = real(frequency[point])
  let gain_db = db(rel[point])
  echo "$&frequency_hz $&gain_db" >> bw_response.txt
  let point = point + 1
end
.endc
.end
