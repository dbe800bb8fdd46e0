include = "tests/cases/trim_table/corners.limits.toml"

[library]
cells = ["ring_oscillator"]

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 3.0
temp = -40
res = "low"
cap = "low"
params = {corner_id = 5}

[[bench]]
name = "search"
deck = "benches/search.sp"
