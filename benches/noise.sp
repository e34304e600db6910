gavel-strobe noise: input-referred noise of the tracking and readout paths, estimated from .noise
.include ../circuits/sf_buffer.spice
.include ../circuits/sc_array.spice
.include ../circuits/ro_bias.spice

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
iprobe vss xarray.xcell29.hold dc 0 ac 0

* The op can't know the charge on a held node, so 100 Mohm gives it the level it
* tracked. Its noise falls below 7 kHz, outside the hold band.
rset xarray.xcell29.hold hset 100meg
vset hset 0 0

.control
set num_threads=1
* sparse solver, since KLU breaks .noise
option sparse
save trunk

set centre_source = vsrc
set centre_node = trunk
.endc

.include centre_level.sp

.control
* input at the top of the span
let vin_cm = $centre_v
echo "vin_cm_v = $&vin_cm"
let vin_top = vin_cm + 0.125
alter vsrc dc = vin_top
delete all
save all

* track: hold node of cell 29, 1 kHz to 100 GHz
op
let hold_level = v(xarray.xcell29.hold)
set hold_level = "$&hold_level"
ac lin 1 1k 1k
let gain_track = abs(v(xarray.xcell29.hold))
set gain_track = "$&gain_track"
echo "gain_track = $&gain_track"
noise v(xarray.xcell29.hold) vsrc dec 10 1k 100g
let track_uv_rms = onoise_total / $gain_track * 1e6
set track_uv_rms = "$&track_uv_rms"
echo "track_uv_rms = $&track_uv_rms"
* spectra sit in the plot before the integrated one
set total_plot = $curplot
setplot previous
let track_density = onoise_spectrum / $gain_track
wrdata noise_track.txt track_density
setplot $total_plot

* hold: cell 29 read onto col, 100 kHz to 1 GHz
* Noise below 100 kHz hardly moves within the microsecond from the stop to the last
* read, so it shows as an offset of the whole record.
alter vset dc = $hold_level
alter vtrack dc = 0
alter vtrackb dc = supply
alter vread dc = supply
alter vheld dc = supply
alter iprobe ac = 1
ac lin 1 1meg 1meg
let gain_read = abs(v(col) / v(xarray.xcell29.hold))
set gain_read = "$&gain_read"
echo "gain_read = $&gain_read"
alter iprobe ac = 0
noise v(col) vsrc dec 10 100k 1g
let hold_uv_rms = onoise_total / ($gain_track * $gain_read) * 1e6
echo "hold_uv_rms = $&hold_uv_rms"
set total_plot = $curplot
setplot previous
let hold_density = onoise_spectrum / ($gain_track * $gain_read)
wrdata noise_hold.txt hold_density
setplot $total_plot

let vin_uv_rms = sqrt($track_uv_rms^2 + hold_uv_rms^2)
echo "vin_uv_rms = $&vin_uv_rms"
.endc
.end
