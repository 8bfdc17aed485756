* ramp: IRAMP into CRAMP, and the code-0 current into half of CRAMP
.include header.spice

iramp 0 ramp {iramp}
xcramp ramp 0 sky130_fd_pr__cap_mim_m3_1 w={mim_side} l={mim_side} m={units}
ihalf 0 half {ihalf}
xhalf half 0 sky130_fd_pr__cap_mim_m3_1 w={mim_side} l={mim_side} m={units/2}
.ic v(ramp)=0 v(half)=0

* crossings of the window's edges
bramp_low ramp_low 0 v = v(ramp) - {window_low}
bramp_high ramp_high 0 v = v(ramp) - {window_high}
bhalf_low half_low 0 v = v(half) - {window_low}
bhalf_high half_high 0 v = v(half) - {window_high}

.control
tran 1n 1.5u uic
meas tran ramp_start when v(ramp_low)=0 rise=1
meas tran ramp_end when v(ramp_high)=0 rise=1
meas tran half_start when v(half_low)=0 rise=1
meas tran half_end when v(half_high)=0 rise=1
let ramp_s = ramp_end - ramp_start
let half_s = half_end - half_start
print ramp_s half_s
.endc
.end
