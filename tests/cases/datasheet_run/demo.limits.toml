kind = "models"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "ss"
process = "ss"
vdd = 1.08
temp = 125

[[corner]]
name = "ff"
process = "ff"
vdd = 1.32
temp = -40

[[spec]]
name = "gain"
figure = "ac.gain_db"
min = 50
unit = "dB"
about = "open-loop gain"

[[spec]]
name = "noise"
figure = "noise.vin_uv_rms"
max = 500
unit = "uV"
about = "input-referred noise"
at = { temp = 125 }

[[spec]]
name = "offset_spread"
figure = "mismatch.offset_mv"
max = 3
unit = "mV"
about = "input offset"
samples = 3

[[spec]]
name = "model_error"
figure = "model.err_mv_rms"
max = 1
unit = "mV"
about = "model against transistors"

[[spec]]
name = "model_range"
figure = "model.dr_db"
min = 60
unit = "dB"
about = "span over noise, on the model"
stretch = true
