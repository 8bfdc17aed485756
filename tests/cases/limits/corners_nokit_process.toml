kind = "analog"

[[corner]]
name = "odd"
process = "nokit"
vdd = 1.8
temp = 27
params = {vl = 1.2, vm = 1.5}
