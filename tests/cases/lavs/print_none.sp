* a deck that never prints its figure
.include header.spice
r1 a 0 1k
v1 a 0 1
.control
op
.endc
.end
