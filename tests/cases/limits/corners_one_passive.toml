kind = "analog"

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 1.71
temp = 125
res = "high"
params = {vl = 1.14, vm = 1.425}
