* a deck that prints one figure, the current of 1 V into 1 kohm
.include header.spice
r1 a 0 1k
v1 a 0 1
.control
op
let figure = abs(i(v1))
print figure
.endc
.end
