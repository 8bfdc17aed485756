* bias mirror, 1 to 4, with its cascode bias: the output at the input's
* voltage and at VDDC, and the small-signal values of one input unit
.include header.spice

vddc vddc 0 {vdd}
iin vddc in {iin}
ibias vddc cas {iin}
xbias_top cas cas bias 0 sky130_fd_pr__nfet_01v8 w={c_finger*c_fingers} l={c_length} nf={c_fingers}
xbias_low bias cas 0 0 sky130_fd_pr__nfet_01v8 w={b_finger} l={b_length}

xm1 m1 in 0 0 sky130_fd_pr__nfet_01v8 w={m_finger*m_fingers} l={m_length} nf={m_fingers}
xm3 in cas m1 0 sky130_fd_pr__nfet_01v8 w={c_finger*c_fingers} l={c_length} nf={c_fingers}
xm2a m2 in 0 0 sky130_fd_pr__nfet_01v8 w={m_finger*m_fingers} l={m_length} nf={m_fingers}
xm2b m2 in 0 0 sky130_fd_pr__nfet_01v8 w={m_finger*m_fingers} l={m_length} nf={m_fingers}
xm2c m2 in 0 0 sky130_fd_pr__nfet_01v8 w={m_finger*m_fingers} l={m_length} nf={m_fingers}
xm2d m2 in 0 0 sky130_fd_pr__nfet_01v8 w={m_finger*m_fingers} l={m_length} nf={m_fingers}
xm4a out cas m2 0 sky130_fd_pr__nfet_01v8 w={c_finger*c_fingers} l={c_length} nf={c_fingers}
xm4b out cas m2 0 sky130_fd_pr__nfet_01v8 w={c_finger*c_fingers} l={c_length} nf={c_fingers}
xm4c out cas m2 0 sky130_fd_pr__nfet_01v8 w={c_finger*c_fingers} l={c_length} nf={c_fingers}
xm4d out cas m2 0 sky130_fd_pr__nfet_01v8 w={c_finger*c_fingers} l={c_length} nf={c_fingers}
vout out 0 {vdd}

.control
op
let i_top = -i(vout)
let v_in = v(in)
let v_m1 = v(m1)
let gds1 = @m.xm1.msky130_fd_pr__nfet_01v8[gds]
let gm1 = @m.xm1.msky130_fd_pr__nfet_01v8[gm]
let gds3 = @m.xm3.msky130_fd_pr__nfet_01v8[gds]
let gm3 = @m.xm3.msky130_fd_pr__nfet_01v8[gm]
let gmb3 = @m.xm3.msky130_fd_pr__nfet_01v8[gmbs]
print i_top v_in v_m1 gds1 gm1 gds3 gm3 gmb3
alter vout dc = $&v_in
op
let i_match = -i(vout)
print i_match
.endc
.end
