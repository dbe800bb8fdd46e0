include = "tests/cases/trim_table/corners.limits.toml"

[library]
cells = ["ring_oscillator"]

[[bench]]
name = "gate"
deck = "benches/gate.sp"
