v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {vsource.sym} 100 -300 0 0 {name=Vddc value=\{vdd\}}
C {lab_pin.sym} 100 -330 0 0 {name=p1 lab=VDDC}
C {gnd.sym} 100 -270 0 0 {name=l1 lab=0}
C {vsource.sym} 200 -300 0 0 {name=Vss value=0}
C {lab_pin.sym} 200 -330 0 0 {name=p2 lab=VSS}
C {gnd.sym} 200 -270 0 0 {name=l2 lab=0}
C {vsource.sym} 300 -300 0 0 {name=Vcm value=\{vcm\}}
C {lab_pin.sym} 300 -330 0 0 {name=p3 lab=CM}
C {gnd.sym} 300 -270 0 0 {name=l3 lab=0}
C {vsource.sym} 400 -300 0 0 {name=Vid value=0}
C {lab_pin.sym} 400 -330 0 0 {name=p4 lab=VID}
C {gnd.sym} 400 -270 0 0 {name=l4 lab=0}
C {vsource.sym} 500 -300 0 0 {name=Vfold value=0.3}
C {lab_pin.sym} 500 -330 0 0 {name=p5 lab=VDDC}
C {lab_pin.sym} 500 -270 0 0 {name=p6 lab=FOLD}
C {vsource.sym} 600 -300 0 0 {name=Vmp value=0}
C {lab_pin.sym} 600 -330 0 0 {name=p7 lab=FOLD}
C {lab_pin.sym} 600 -270 0 0 {name=p8 lab=OUTP}
C {vsource.sym} 700 -300 0 0 {name=Vmn value=0}
C {lab_pin.sym} 700 -330 0 0 {name=p9 lab=FOLD}
C {lab_pin.sym} 700 -270 0 0 {name=p10 lab=OUTN}
C {isource.sym} 800 -300 0 0 {name=Itail value=40u}
C {lab_pin.sym} 800 -330 0 0 {name=p11 lab=TAIL}
C {gnd.sym} 800 -270 0 0 {name=l5 lab=0}
C {vcvs.sym} 200 -520 0 0 {name=Ep value=0.5}
C {lab_pin.sym} 200 -550 0 0 {name=p12 lab=INP}
C {lab_pin.sym} 200 -490 0 0 {name=p13 lab=CM}
C {lab_pin.sym} 160 -540 0 0 {name=p14 lab=VID}
C {gnd.sym} 160 -500 0 0 {name=l6 lab=0}
C {vcvs.sym} 400 -520 0 0 {name=En value=0.5}
C {lab_pin.sym} 400 -550 0 0 {name=p15 lab=INN}
C {lab_pin.sym} 400 -490 0 0 {name=p16 lab=CM}
C {gnd.sym} 360 -540 0 0 {name=l7 lab=0}
C {lab_pin.sym} 360 -500 0 0 {name=p17 lab=VID}
C {fr_diffpair.sym} 640 -520 0 0 {name=Xdut}
C {lab_pin.sym} 560 -560 0 0 {name=p18 lab=INP}
C {lab_pin.sym} 560 -520 0 0 {name=p19 lab=INN}
C {lab_pin.sym} 560 -480 0 0 {name=p20 lab=VSS}
C {lab_pin.sym} 720 -560 0 1 {name=p21 lab=OUTP}
C {lab_pin.sym} 720 -520 0 1 {name=p22 lab=OUTN}
C {lab_pin.sym} 720 -480 0 1 {name=p23 lab=TAIL}
C {code_shown.sym} 100 -160 0 0 {name=control only_toplevel=false value="
.control
dc Vid -0.03 0.03 0.0001
let idiff = i(Vmp) - i(Vmn)
* meas to /dev/null, so that offset_mv is the only figure
meas dc vos_v when idiff=0 > /dev/null
let offset_mv = vos_v * 1000
print offset_mv
.endc
"}
