include = "tests/cases/trim_table/corners.limits.toml"

[library]
cells = ["ring_oscillator"]

[[corner]]
name = "ff_hot"
process = "ff"
vdd = 3.6
temp = 125
params = {corner_id = 6}

[[bench]]
name = "gate"
deck = "benches/gate.sp"
