# two locked-style corners for the trim table reader's tests
kind = "analog"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
temp = 27
params = {corner_id = 0}

[[corner]]
name = "ss"
process = "ss"
vdd = 3.3
temp = 27
res = "high"
cap = "high"
params = {corner_id = 1}
