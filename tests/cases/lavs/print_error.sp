* a deck that asks for a vector it does not have
.include header.spice
r1 a 0 1k
v1 a 0 1
.control
op
let figure = abs(i(vnone))
print figure
.endc
.end
