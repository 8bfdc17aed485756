* loop gain of the LDO with the pass array, the bleed and the island
.include header.spice

* rails behind their package and decoupling
vsupply supply 0 {vrail}
rsupply supply supply_l 0.2
lsupply supply_l rail 0.5n
crail rail 0 1n
vwell well 0 {vdd}
voff off 0 {vdd}
vsource_left source_left 0 {vsource_left}
vsource_third source_third 0 {vsource_third}

* pass array, and the two arrays that are off, on VCORE
xpass core gate rail well sky130_fd_pr__pfet_01v8 w={finger} l=0.15 m={fingers}
xleft core off source_left well sky130_fd_pr__pfet_01v8 w={finger} l=0.15 m={fingers_left}
xthird core off source_third well sky130_fd_pr__pfet_01v8 w={finger} l=0.15 m={fingers_third}

* island and bleed
cisland core 0 100p
iisland core 0 {iload}
xrpd1 core pd1 0 sky130_fd_pr__res_high_po_5p73 l={pd_length}
xrpd2 pd1 pd2 0 sky130_fd_pr__res_high_po_5p73 l={pd_length}
xmpd pd2 off 0 0 sky130_fd_pr__nfet_01v8 w={pd_width} l=0.15

* gain stage as its small-signal model: a transconductance into the
* integrating path, then the gate buffer's output resistance
vtarget target 0 {vcore}
vinject sense core dc 0 ac 1
gstage 0 stage sense target {gm_stage}
rstage stage integrator {r_stage}
cstage integrator 0 {c_stage}
rleak stage 0 1e9
ebuffer buffer 0 stage 0 1
rbuffer buffer gate {r_buffer}
.nodeset v(gate)={vgate} v(stage)={vgate} v(buffer)={vgate} v(core)={vcore}

.control
ac dec 40 100k 10g
let loop = -v(core) / v(sense)
let loop_db = db(loop)
let loop_phase = 180 / pi * cph(loop)
meas ac unity when loop_db=0
meas ac phase_deg find loop_phase at=unity
let crossover_hz = unity
let phase_margin_deg = 180 + phase_deg
print crossover_hz phase_margin_deg
op
let v_core = v(core)
let v_gate = v(gate)
print v_core v_gate
.endc
.end
