# Rows just past and just inside a limit of 40, on one bench of sa_latch
name = "edges"
include = "signoff/sa_col4_sky130.limits.toml"

[[cell]]
name = "sa_latch"
schematic = "build/sa_col4/sky130A/sa_latch.spice"
ports = "dl dlb sae pre_n dout dout_n vdd vss"

[[spec]]
name = "over_max"
figure = "edges.over_max"
max = 40

[[spec]]
name = "inside_max"
figure = "edges.inside_max"
max = 40

[[spec]]
name = "inside_min"
figure = "edges.inside_min"
min = 40

[[spec]]
name = "free"
figure = "edges.free"
max = 1
stretch = true

[[bench]]
name = "edges"
deck = "benches/edges.sp"
cell = "sa_latch"
