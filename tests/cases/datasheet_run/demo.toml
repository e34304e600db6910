include = "demo.limits.toml"

[library]
cells = ["amp"]
schematic = "circuits/{cell}.spice"

[[cell]]
name = "core"
schematic = "circuits/core.spice"
layout = "build/core.gds"

[[bench]]
name = "ac"
deck = "benches/ac.sp"

[[bench]]
name = "noise"
deck = "benches/noise.sp"

[[bench]]
name = "mismatch"
deck = "benches/mismatch.sp"

[[bench]]
name = "model"
command = "python3 model/bench.py"

[[spec]]
name = "phase_margin"
figure = "ac.margin_deg"
min = 45
unit = "deg"
about = "phase margin"
