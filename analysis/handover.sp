* hand-over of 10 mA from the rail being left to a single-pole LDO loop
* the loop is a transconductance from its target to VCORE, with VCORE's 100 pF
* as its only pole, so its crossover is gm / (2 pi C); S's current falls to
* zero over the release time while the island draws 10 mA throughout

.param cload=100p iload=10m vtarget=1.2
.param fc=40meg gm={2*3.14159265*fc*cload}
.param release=25n

vtarget target 0 {vtarget}
gloop 0 vcore_a target vcore_a {gm}
cisland_a vcore_a 0 {cload}
iisland_a vcore_a 0 {iload}
is_a 0 vcore_a pwl(0 {iload} 100n {iload} {100n+release} 0)

.param fc_fast=80meg gm_fast={2*3.14159265*fc_fast*cload}
gloop_b 0 vcore_b target vcore_b {gm_fast}
cisland_b vcore_b 0 {cload}
iisland_b vcore_b 0 {iload}
is_b 0 vcore_b pwl(0 {iload} 100n {iload} {100n+release} 0)

.ic v(vcore_a)=1.2 v(vcore_b)=1.2
.control
tran 0.1n 1u uic
meas tran low_40 min v(vcore_a) from=100n to=1u
meas tran low_80 min v(vcore_b) from=100n to=1u
let dip_40mhz_mv = (1.2 - low_40) * 1000
let dip_80mhz_mv = (1.2 - low_80) * 1000
print dip_40mhz_mv dip_80mhz_mv
.endc
.end
