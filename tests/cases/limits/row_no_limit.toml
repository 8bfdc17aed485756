kind = "analog"

[[spec]]
name = "slope"
figure = "move.slope_ns_per_v"
unit = "ns/V"
