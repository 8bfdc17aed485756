v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {vsource.sym} 100 -300 0 0 {name=Vrail value=\{vl\}}
C {lab_pin.sym} 100 -330 0 0 {name=p1 lab=VRAIL}
C {gnd.sym} 100 -270 0 0 {name=l1 lab=0}
C {vsource.sym} 200 -300 0 0 {name=Vwell value=\{vdd\}}
C {lab_pin.sym} 200 -330 0 0 {name=p2 lab=VWELL}
C {gnd.sym} 200 -270 0 0 {name=l2 lab=0}
C {vsource.sym} 300 -300 0 0 {name=Vgate value=0}
C {lab_pin.sym} 300 -330 0 0 {name=p3 lab=G}
C {gnd.sym} 300 -270 0 0 {name=l3 lab=0}
C {vsource.sym} 400 -300 0 0 {name=Vss value=0}
C {lab_pin.sym} 400 -330 0 0 {name=p4 lab=VSS}
C {gnd.sym} 400 -270 0 0 {name=l4 lab=0}
C {fr_pswitch_vl.sym} 640 -300 0 0 {name=Xdut}
C {lab_pin.sym} 560 -340 0 0 {name=p5 lab=VRAIL}
C {lab_pin.sym} 560 -300 0 0 {name=p6 lab=G}
C {lab_pin.sym} 560 -260 0 0 {name=p7 lab=VSS}
C {lab_pin.sym} 720 -340 0 1 {name=p8 lab=VCORE}
C {lab_pin.sym} 720 -300 0 1 {name=p9 lab=VWELL}
C {isource.sym} 820 -300 0 0 {name=Iload value=10m}
C {lab_pin.sym} 820 -330 0 1 {name=p10 lab=VCORE}
C {lab_pin.sym} 820 -270 0 1 {name=p11 lab=VSS}
C {code_shown.sym} 100 -160 0 0 {name=control only_toplevel=false value="
.control
op
let ron_ohm = (v(VRAIL) - v(VCORE)) / 10e-3
print ron_ohm
.endc
"}
