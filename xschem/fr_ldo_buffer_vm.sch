v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {level shift} 140 -680 0 0 0.4 0.4 {}
T {nfet follower} 480 -680 0 0 0.4 0.4 {}
N 0 -520 220 -520 {lab=SELMB}
N 0 -420 220 -420 {lab=PB}
N 0 -300 220 -300 {lab=Y}
N 260 -550 260 -600 {lab=VDDC}
N 260 -520 260 -550 {lab=VDDC}
N 260 -490 260 -450 {}
N 260 -420 300 -420 {lab=VDDC}
N 260 -390 260 -330 {}
N 260 -300 260 -330 {}
N 260 -270 260 0 {lab=VSS}
N 560 -490 560 -600 {lab=VDDC}
N 560 -460 560 -490 {lab=VDDC}
N 560 -430 560 -390 {}
N 260 -360 520 -360 {}
N 560 -360 600 -360 {lab=VSS}
N 560 -330 560 -270 {lab=GM}
N 560 -300 780 -300 {lab=GM}
N 560 -240 600 -240 {lab=VSS}
N 560 -210 560 -170 {}
N 560 -140 560 -110 {lab=VSS}
N 560 -110 560 0 {lab=VSS}
N 0 -600 260 -600 {lab=VDDC}
N 260 -600 560 -600 {lab=VDDC}
N 0 0 260 0 {lab=VSS}
N 260 0 560 0 {lab=VSS}
C {iopin.sym} 0 -600 0 1 {name=p1 lab=VDDC}
C {iopin.sym} 0 0 0 1 {name=p2 lab=VSS}
C {ipin.sym} 0 -520 0 0 {name=p3 lab=SELMB}
C {ipin.sym} 0 -420 0 0 {name=p4 lab=PB}
C {ipin.sym} 0 -300 0 0 {name=p5 lab=Y}
C {ipin.sym} 0 -220 0 0 {name=p6 lab=NB}
C {ipin.sym} 0 -190 0 0 {name=p7 lab=SELM}
C {opin.sym} 780 -300 0 0 {name=p8 lab=GM}
C {sky130_fd_pr/pfet_01v8.sym} 240 -520 0 0 {name=XSHIFTSW
L=0.15
W=4
nf=1
mult=1
model=pfet_01v8
spiceprefix=""
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 240 -420 0 0 {name=XSHIFTSRC
L=0.5
W=4
nf=2
mult=4
model=pfet_01v8_lvt
spiceprefix=""
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 240 -300 0 0 {name=XSHIFT
L=0.35
W=10
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=""
}
C {lab_pin.sym} 300 -420 0 1 {name=l1 lab=VDDC}
C {sky130_fd_pr/pfet_01v8.sym} 540 -460 0 0 {name=XFOLSW
L=0.15
W=40
nf=1
mult=1
model=pfet_01v8
spiceprefix=""
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 540 -360 0 0 {name=XFOL
L=0.15
W=40
nf=4
mult=1
model=nfet_01v8_lvt
spiceprefix=""
}
C {sky130_fd_pr/nfet_01v8.sym} 540 -240 0 0 {name=XFOLSINK
L=1
W=20
nf=2
mult=15
model=nfet_01v8
spiceprefix=""
}
C {sky130_fd_pr/nfet_01v8.sym} 540 -140 0 0 {name=XFOLSINKSW
L=0.15
W=40
nf=1
mult=1
model=nfet_01v8
spiceprefix=""
}
C {lab_pin.sym} 520 -460 0 0 {name=l2 lab=SELMB}
C {lab_pin.sym} 600 -360 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 600 -240 0 1 {name=l4 lab=VSS}
C {lab_pin.sym} 520 -240 0 0 {name=l5 lab=NB}
C {lab_pin.sym} 520 -140 0 0 {name=l6 lab=SELM}
