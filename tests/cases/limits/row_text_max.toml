kind = "analog"

[[spec]]
name = "dip"
figure = "move.dip_mv"
max = "30"
unit = "mV"
