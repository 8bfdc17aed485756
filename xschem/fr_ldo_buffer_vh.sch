v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {input pair} 300 -780 0 0 0.4 0.4 {}
T {output stage} 1180 -780 0 0 0.4 0.4 {}
N 0 -620 720 -620 {lab=SELHB}
N 0 -520 720 -520 {lab=PB}
N 760 -650 760 -700 {lab=VDDC}
N 760 -620 760 -650 {lab=VDDC}
N 760 -590 760 -550 {}
N 760 -520 800 -520 {lab=VDDC}
N 760 -490 760 -460 {}
N 420 -430 420 -460 {}
N 420 -460 1100 -460 {}
N 1100 -460 1100 -430 {}
N 420 -400 420 -430 {}
N 1100 -400 1100 -430 {}
N 0 -400 380 -400 {lab=Y}
N 420 -370 420 -230 {lab=OUT_A}
N 380 -200 320 -200 {lab=OUT_A}
N 320 -200 320 -250 {lab=OUT_A}
N 320 -250 420 -250 {lab=OUT_A}
N 320 -250 220 -250 {lab=OUT_A}
N 220 -250 220 -230 {lab=OUT_A}
N 220 -250 160 -250 {lab=OUT_A}
N 1100 -370 1100 -230 {}
N 1200 -200 1200 -250 {}
N 1200 -250 1100 -250 {}
N 1100 -250 660 -250 {}
N 660 -250 660 -230 {}
N 1140 -200 1200 -200 {}
N 1200 -200 1260 -200 {}
N 1300 -230 1300 -590 {}
N 1340 -620 1340 -570 {}
N 1340 -570 1300 -570 {}
N 1340 -620 1500 -620 {}
N 1000 -590 1000 -570 {}
N 1000 -570 1300 -570 {}
N 1540 -590 1540 -230 {lab=GH}
N 1540 -400 1760 -400 {lab=GH}
N 1000 -620 1000 -650 {lab=VDDC}
N 1000 -650 1000 -700 {lab=VDDC}
N 1300 -620 1300 -650 {lab=VDDC}
N 1300 -650 1300 -700 {lab=VDDC}
N 1540 -620 1540 -650 {lab=VDDC}
N 1540 -650 1540 -700 {lab=VDDC}
N 220 -200 220 -170 {lab=VSS}
N 220 -170 220 -100 {lab=VSS}
N 420 -200 420 -170 {lab=VSS}
N 420 -170 420 -100 {lab=VSS}
N 660 -200 660 -170 {lab=VSS}
N 660 -170 660 -100 {lab=VSS}
N 1100 -200 1100 -170 {lab=VSS}
N 1100 -170 1100 -100 {lab=VSS}
N 1300 -200 1300 -170 {lab=VSS}
N 1300 -170 1300 -100 {lab=VSS}
N 1540 -200 1540 -170 {lab=VSS}
N 1540 -170 1540 -100 {lab=VSS}
N 0 -700 760 -700 {lab=VDDC}
N 760 -700 1000 -700 {lab=VDDC}
N 1000 -700 1300 -700 {lab=VDDC}
N 1300 -700 1540 -700 {lab=VDDC}
N 0 -100 220 -100 {lab=VSS}
N 220 -100 420 -100 {lab=VSS}
N 420 -100 660 -100 {lab=VSS}
N 660 -100 1100 -100 {lab=VSS}
N 1100 -100 1300 -100 {lab=VSS}
N 1300 -100 1540 -100 {lab=VSS}
C {iopin.sym} 0 -700 0 1 {name=p1 lab=VDDC}
C {iopin.sym} 0 -100 0 1 {name=p2 lab=VSS}
C {ipin.sym} 0 -620 0 0 {name=p3 lab=SELHB}
C {ipin.sym} 0 -520 0 0 {name=p4 lab=PB}
C {ipin.sym} 0 -400 0 0 {name=p5 lab=Y}
C {ipin.sym} 0 -340 0 0 {name=p6 lab=SELH}
C {opin.sym} 1760 -400 0 0 {name=p7 lab=GH}
C {sky130_fd_pr/pfet_01v8.sym} 740 -620 0 0 {name=XTAILSW
L=0.15
W=80
nf=1
mult=1
model=pfet_01v8
spiceprefix=""
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 740 -520 0 0 {name=XTAIL
L=0.5
W=4
nf=2
mult=48
model=pfet_01v8_lvt
spiceprefix=""
}
C {lab_pin.sym} 800 -520 0 1 {name=l1 lab=VDDC}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -400 0 0 {name=XINP
L=0.35
W=40
nf=4
mult=1
model=pfet_01v8_lvt
spiceprefix=""
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1120 -400 0 1 {name=XINN
L=0.35
W=40
nf=4
mult=1
model=pfet_01v8_lvt
spiceprefix=""
}
C {lab_pin.sym} 1140 -400 0 1 {name=l2 lab=GH}
C {sky130_fd_pr/nfet_01v8.sym} 400 -200 0 0 {name=XMIRA
L=0.5
W=10
nf=1
mult=1
model=nfet_01v8
spiceprefix=""
}
C {sky130_fd_pr/nfet_01v8.sym} 200 -200 0 0 {name=XOFFA
L=0.15
W=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=""
}
C {sky130_fd_pr/nfet_01v8.sym} 640 -200 0 0 {name=XOFFB
L=0.15
W=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=""
}
C {sky130_fd_pr/nfet_01v8.sym} 1120 -200 0 1 {name=XMIRB
L=0.5
W=10
nf=1
mult=1
model=nfet_01v8
spiceprefix=""
}
C {sky130_fd_pr/nfet_01v8.sym} 1280 -200 0 0 {name=XMIRC
L=0.5
W=10
nf=1
mult=1
model=nfet_01v8
spiceprefix=""
}
C {sky130_fd_pr/nfet_01v8.sym} 1520 -200 0 0 {name=XDOWN
L=0.5
W=20
nf=2
mult=2
model=nfet_01v8
spiceprefix=""
}
C {lab_pin.sym} 160 -250 0 0 {name=l3 lab=OUT_A}
C {lab_pin.sym} 180 -200 0 0 {name=l4 lab=SELHB}
C {lab_pin.sym} 620 -200 0 0 {name=l5 lab=SELHB}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1320 -620 0 1 {name=XMIRD
L=0.35
W=10
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=""
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1520 -620 0 0 {name=XUP
L=0.35
W=20
nf=2
mult=2
model=pfet_01v8_lvt
spiceprefix=""
}
C {sky130_fd_pr/pfet_01v8.sym} 980 -620 0 0 {name=XOFFC
L=0.15
W=1
nf=1
mult=1
model=pfet_01v8
spiceprefix=""
}
C {lab_pin.sym} 960 -620 0 0 {name=l6 lab=SELH}
C {lab_pin.sym} 1500 -200 0 0 {name=l7 lab=OUT_A}
