gavel-strobe model noise: centre level, then .noise of the tracking and readout paths
.include @header@
.include @netlist@

.csparam supply = {vdd}

vsupply vdd 0 {vdd}
vground vss 0 0

* state sources, set for tracking first
vtrack track 0 {vdd}
vtrackb trackb 0 0
vread read 0 0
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
+ vss vss vss track vdd vdd vdd trackb
+ vss vss vss vss vss vss vss vss
+ vss vss vss vss vss vss vss vss
+ vss vss vss vss vss vss vss vss
+ vss vss vss vss vss read vss vss
+ col vpark sc_array
xbias vdd vss held col vbn vpark
+ vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss read vss vss
+ ro_bias
cnext col vss 1p

* hold node probe for the hold-to-col gain
iprobe vss @hold@ dc 0 ac 0

* The operating point can't know the charge on a held node, so 100 Mohm gives it the
* level that it tracked. Its noise falls below 7 kHz, outside the hold band.
rset @hold@ hset 100meg
vset hset 0 0

.control
set num_threads=1
* sparse solver, since KLU breaks .noise
option sparse
save trunk

set centre_source = vsrc
set centre_node = trunk
.endc

.include @benches@/centre_level.sp

.control
let centre = $centre_v
echo "centre_v = $&centre"
delete all
save all

* track: hold node of cell 29 at the centre of the span
op
let hold_level = v(@hold@)
set hold_level = "$&hold_level"
ac lin 1 1k 1k
let gain_track = abs(v(@hold@))
set gain_track = "$&gain_track"
echo "track_gain = $&gain_track"
noise v(@hold@) vsrc dec 10 1k 100g
let track_noise = onoise_total
echo "track_noise_v = $&track_noise"

* hold: cell 29 read onto col
* Noise below 100 kHz hardly moves within the microsecond from the stop to the last
* read, so it shows as an offset of the whole record.
alter vset dc = $hold_level
alter vtrack dc = 0
alter vtrackb dc = supply
alter vread dc = supply
alter vheld dc = supply
alter iprobe ac = 1
ac lin 1 1meg 1meg
let gain_read = abs(v(col) / v(@hold@))
echo "read_gain = $&gain_read"
alter iprobe ac = 0
noise v(col) vsrc dec 10 100k 1g
let read_noise = onoise_total
echo "read_noise_v = $&read_noise"
rusage totcputime
.endc
.end
