* device data for the hand analysis, one corner
.include header.spice

* VL switch options at 10 mA: L 0.15 and L 0.18 with the well on VH, and
* L 0.15 with the well on its own source; each also at the split state
vgate_on gate_on 0 0
vsource_a15 source_a15 0 {vl}
vdrain_a15 drain_a15 0 {vl-drop}
vwell_a15 well_a15 0 {vdd}
xa15 drain_a15 gate_on source_a15 well_a15 sky130_fd_pr__pfet_01v8 w={width} l=0.15
vsource_a15s source_a15s 0 {vl_split}
vdrain_a15s drain_a15s 0 {vl_split-drop}
vwell_a15s well_a15s 0 {vh_split}
xa15s drain_a15s gate_on source_a15s well_a15s sky130_fd_pr__pfet_01v8 w={width} l=0.15
vsource_b18 source_b18 0 {vl}
vdrain_b18 drain_b18 0 {vl-drop}
vwell_b18 well_b18 0 {vdd}
xb18 drain_b18 gate_on source_b18 well_b18 sky130_fd_pr__pfet_01v8 w={width} l=0.18
vsource_b18s source_b18s 0 {vl_split}
vdrain_b18s drain_b18s 0 {vl_split-drop}
vwell_b18s well_b18s 0 {vh_split}
xb18s drain_b18s gate_on source_b18s well_b18s sky130_fd_pr__pfet_01v8 w={width} l=0.18
vsource_c15 source_c15 0 {vl}
vdrain_c15 drain_c15 0 {vl-drop}
xc15 drain_c15 gate_on source_c15 source_c15 sky130_fd_pr__pfet_01v8 w={width} l=0.15
vsource_c15s source_c15s 0 {vl_split}
vdrain_c15s drain_c15s 0 {vl_split-drop}
xc15s drain_c15s gate_on source_c15s source_c15s sky130_fd_pr__pfet_01v8 w={width} l=0.15

* off VL switch while VCORE sits on VH at VDDC: current into VL
vhigh high 0 {vdd}
voff_15 off_15 0 {vl}
xoff_15 off_15 high high high sky130_fd_pr__pfet_01v8 w={width} l=0.15
voff_18 off_18 0 {vl}
xoff_18 off_18 high high high sky130_fd_pr__pfet_01v8 w={width} l=0.18

* well current of the VL switch through the n-well filter: off with VCORE
* on VH, and on with VCORE at VL
vwell_off well_off 0 {vdd}
vrail_off_well rail_off_well 0 {vl}
xwell_off rail_off_well high high well_off sky130_fd_pr__pfet_01v8 w={width} l=0.15
vwell_on well_on 0 {vdd}
vrail_on_well rail_on_well 0 {vl}
xwell_on rail_on_well 0 rail_on_well well_on sky130_fd_pr__pfet_01v8 w={width} l=0.15

* off driver devices with VDDC across them
vnoff_15 ndrain_15 0 {vdd}
xnoff_15 ndrain_15 0 0 0 sky130_fd_pr__nfet_01v8 w={width} l=0.15
vnoff_50 ndrain_50 0 {vdd}
xnoff_50 ndrain_50 0 0 0 sky130_fd_pr__nfet_01v8 w={width} l=0.5
vpoff_15 pdrain_15 0 0
xpoff_15 pdrain_15 high high high sky130_fd_pr__pfet_01v8 w={width} l=0.15
vpoff_25 pdrain_25 0 0
xpoff_25 pdrain_25 high high high sky130_fd_pr__pfet_01v8 w={width} l=0.25
vpoff_50 pdrain_50 0 0
xpoff_50 pdrain_50 high high high sky130_fd_pr__pfet_01v8 w={width} l=0.5

* on nfet switch with 50 mV across it
vnon non 0 0.05
xnon non high 0 0 sky130_fd_pr__nfet_01v8 w={width} l=0.15

* res_high_po sections, 5.73 um wide, two lengths to part head and body
vres res 0 1
xres res 0 0 sky130_fd_pr__res_high_po_5p73 l={res_length}
vres_short res_short 0 1
xres_short res_short 0 0 sky130_fd_pr__res_high_po_5p73 l={res_length/4}

* pnp_05v5 diode at 1 uA and at 8 uA
iemitter_1 0 emitter_1 1u
xq1 0 0 emitter_1 sky130_fd_pr__pnp_05v5_W3p40L3p40
iemitter_8 0 emitter_8 8u
xq8 0 0 emitter_8 sky130_fd_pr__pnp_05v5_W3p40L3p40

* comparator input device, the same device a third wider at the same
* current, and at 1 % more current for its gm
ipair_n 0 gate_n {pair_current}
xpair_n gate_n gate_n 0 0 sky130_fd_pr__nfet_01v8 w={pair_finger*pair_fingers} l={pair_length} nf={pair_fingers}
ipair_w 0 gate_w {pair_current}
xpair_w gate_w gate_w 0 0 sky130_fd_pr__nfet_01v8 w={pair_finger*pair_fingers*4/3} l={pair_length} nf={pair_fingers*4/3}
ipair_s 0 gate_s {pair_current*1.01}
xpair_s gate_s gate_s 0 0 sky130_fd_pr__nfet_01v8 w={pair_finger*pair_fingers} l={pair_length} nf={pair_fingers}

* the kit's threshold mismatch coefficient of nfet_01v8, in V um
bslope slope 0 v={sw_mm_vth0_sky130_fd_pr__nfet_01v8}
rslope slope 0 1

* gate charge of the VL switch from VSS to VDDC, source and drain on VL
vcharge_15 gate_15 0 pwl(0 0 10n 0 110n {vdd} 200n {vdd})
vrail_15 rail_15 0 {vl}
xcharge_15 rail_15 gate_15 rail_15 high sky130_fd_pr__pfet_01v8 w={width} l=0.15
vcharge_18 gate_18 0 pwl(0 0 10n 0 110n {vdd} 200n {vdd})
vrail_18 rail_18 0 {vl}
xcharge_18 rail_18 gate_18 rail_18 high sky130_fd_pr__pfet_01v8 w={width} l=0.18

* MIM unit
vmim mim 0 dc 0 ac 1
xmim mim 0 sky130_fd_pr__cap_mim_m3_1 w={mim_side} l={mim_side}

* drain of an off switch on VCORE, at 1.5 V
vcore core 0 dc 1.5 ac 1
vrail_off rail_off 0 {vl}
xcore core high rail_off high sky130_fd_pr__pfet_01v8 w={width} l=0.15

.control
op
let i_a15 = abs(i(vdrain_a15))
let i_a15s = abs(i(vdrain_a15s))
let i_b18 = abs(i(vdrain_b18))
let i_b18s = abs(i(vdrain_b18s))
let i_c15 = abs(i(vdrain_c15))
let i_c15s = abs(i(vdrain_c15s))
let i_off15 = abs(i(voff_15))
let i_off18 = abs(i(voff_18))
let i_noff15 = abs(i(vnoff_15))
let i_noff50 = abs(i(vnoff_50))
let i_poff15 = abs(i(vpoff_15))
let i_poff25 = abs(i(vpoff_25))
let i_poff50 = abs(i(vpoff_50))
let i_non = abs(i(vnon))
let i_well_off = abs(i(vwell_off))
let i_well_on = abs(i(vwell_on))
let i_res = abs(i(vres))
let i_res_short = abs(i(vres_short))
let v_be1 = v(emitter_1)
let v_be8 = v(emitter_8)
let v_pair = v(gate_n)
let v_pair_wide = v(gate_w)
let v_pair_step = v(gate_s)
let v_slope = v(slope)
print i_a15 i_a15s i_b18 i_b18s i_c15 i_c15s
print i_off15 i_off18 i_noff15 i_noff50 i_poff15 i_poff25 i_poff50 i_non i_res i_res_short i_well_off i_well_on
print v_be1 v_be8 v_pair v_pair_wide v_pair_step v_slope
ac lin 1 1meg 1meg
let c_mim = abs(imag(i(vmim))) / (2 * pi * 1e6)
let c_core = abs(imag(i(vcore))) / (2 * pi * 1e6)
print c_mim c_core
tran 0.1n 200n
meas tran q_15 integ i(vcharge_15) from=0 to=200n
meas tran q_18 integ i(vcharge_18) from=0 to=200n
let q_gate15 = abs(q_15)
let q_gate18 = abs(q_18)
print q_gate15 q_gate18
.endc
.end
