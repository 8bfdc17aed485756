# two corners and a spec table
kind = "analog"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27
params = {vl = 1.2, vm = 1.5}

[[corner]]
name = "ss_cold"   # slow and cold
process = "ss"
vdd = 1.71
temp = -40C
res = "high"
cap = "high"
params = {vl = 1.14, vm = 1.425}

[[spec]]
name = "pair_offset"
min = -0.3
max = 0.3
at = {vcm = [1.14, 1.575]}
