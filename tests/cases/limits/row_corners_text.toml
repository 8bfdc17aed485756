kind = "analog"

[[spec]]
name = "slope"
figure = "move.slope_ns_per_v"
min = 375
max = 625
corners = "tt"
