* a deck whose figure is not a number
.include header.spice
r1 a 0 1k
v1 a 0 1
.control
op
let figure = sqrt(-1)
print figure
.endc
.end
