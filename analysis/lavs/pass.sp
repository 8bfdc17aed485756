* pass device at the hand-over: operating point, gm and capacitances
.include header.spice

* the gate is servoed so that the array carries ipass with VCORE at vcore;
* the servo has a second solution far below VSS, which the nodeset avoids
vrail rail 0 {vrail}
vwell well 0 {vwell}
xpass core gate rail well sky130_fd_pr__pfet_01v8 w={finger} l=0.15 m={fingers}
ipass core 0 {ipass}
vset set 0 {vcore}
egate gate 0 core set 1000
.nodeset v(gate)={vwell/2} v(core)={vcore}

* a copy at the servo's gate voltage, for the small-signal figures
vgate_copy gate_copy 0 dc 0 ac 1
vcore_copy core_copy 0 dc {vcore} ac 0
xcopy core_copy gate_copy rail well sky130_fd_pr__pfet_01v8 w={finger} l=0.15 m={fingers}

.control
op
let v_gate = v(gate)
let v_core = v(core)
print v_gate v_core
alter vgate_copy dc = $&v_gate
ac lin 1 1meg 1meg
let gm = abs(real(i(vcore_copy)))
let c_gate = abs(imag(i(vgate_copy))) / (2 * pi * 1e6)
print gm c_gate
alter vgate_copy acmag = 0
alter vcore_copy acmag = 1
ac lin 1 1meg 1meg
let gds = abs(real(i(vcore_copy)))
let c_drain = abs(imag(i(vcore_copy))) / (2 * pi * 1e6)
print gds c_drain
.endc
.end
