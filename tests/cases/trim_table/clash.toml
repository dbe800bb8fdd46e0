include = "tests/cases/trim_table/corners.limits.toml"

[library]
cells = ["ring_oscillator"]

[[corner]]
name = "fs"
process = "fs"
vdd = 3.3
temp = 27
params = {corner_id = 1}

[[bench]]
name = "search"
deck = "benches/search.sp"
