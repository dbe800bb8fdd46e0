[library]
cells = ["ring_oscillator"]

[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
temp = 27

[[bench]]
name = "search"
deck = "benches/search.sp"
