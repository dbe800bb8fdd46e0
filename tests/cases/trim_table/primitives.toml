[library]
cells = ["stage"]

[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
temp = 27
