include = "tests/cases/trim_table/corners.limits.toml"

[library]
cells = ["ring_oscillator"]

[[bench]]
name = "search"
deck = "benches/search.sp"
