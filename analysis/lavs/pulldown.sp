* pull-down path: bleed at the lowest and highest VCORE, and the fall of the
* island from VM to VL through the path alone
.include header.spice

vgate gate 0 {vdd}

vlow low 0 {bleed_low}
xlow1 low low1 0 sky130_fd_pr__res_high_po_5p73 l={pd_length}
xlow2 low1 low2 0 sky130_fd_pr__res_high_po_5p73 l={pd_length}
xmlow low2 gate 0 0 sky130_fd_pr__nfet_01v8 w={pd_width} l=0.15

vhigh high 0 {vdd}
xhigh1 high high1 0 sky130_fd_pr__res_high_po_5p73 l={pd_length}
xhigh2 high1 high2 0 sky130_fd_pr__res_high_po_5p73 l={pd_length}
xmhigh high2 gate 0 0 sky130_fd_pr__nfet_01v8 w={pd_width} l=0.15

cisland core 0 100p
xfall1 core fall1 0 sky130_fd_pr__res_high_po_5p73 l={pd_length}
xfall2 fall1 fall2 0 sky130_fd_pr__res_high_po_5p73 l={pd_length}
xmfall fall2 gate 0 0 sky130_fd_pr__nfet_01v8 w={pd_width} l=0.15
bbelow below 0 v = v(core) - {vl}
.ic v(core)={vm}

.control
op
let i_low = abs(i(vlow))
let i_high = abs(i(vhigh))
let v_switch_low = v(low2)
print i_low i_high v_switch_low
tran 0.01n 100n uic
meas tran fall_time when v(below)=0 fall=1
let t_fall = fall_time
print t_fall
.endc
.end
