v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {gain stage} 40 -780 0 0 0.4 0.4 {}
T {integrating paths} 960 -780 0 0 0.4 0.4 {}
N 0 -430 320 -430 {lab=VCORE}
N 320 -430 520 -430 {lab=VCORE}
N 520 -370 320 -370 {}
N 320 -370 320 -310 {}
N 320 -280 320 -310 {}
N 0 -280 280 -280 {lab=VRAMP}
N 320 -250 320 -190 {lab=X}
N 320 -160 320 -130 {lab=VSS}
N 320 -130 320 -80 {lab=VSS}
N 0 -160 280 -160 {lab=NB}
N 0 -700 780 -700 {lab=VDDC}
N 780 -700 780 -670 {lab=VDDC}
N 780 -640 780 -670 {lab=VDDC}
N 0 -640 740 -640 {lab=RUNB}
N 780 -610 780 -570 {}
N 0 -540 740 -540 {lab=PB}
N 780 -540 820 -540 {lab=VDDC}
N 780 -510 780 -280 {lab=Y}
N 780 -250 820 -250 {lab=VSS}
N 320 -220 780 -220 {lab=X}
N 780 -220 840 -220 {lab=X}
N 780 -400 1060 -400 {lab=Y}
N 1060 -340 1060 -300 {}
N 1060 -240 1060 -200 {}
N 1060 -170 1060 -140 {lab=VSS}
N 1320 -340 1320 -300 {}
N 1320 -240 1320 -200 {}
N 1320 -170 1320 -140 {lab=VSS}
N 1060 -400 1320 -400 {lab=Y}
N 1320 -400 1520 -400 {lab=Y}
N 320 -80 1060 -80 {lab=VSS}
N 1060 -80 1320 -80 {lab=VSS}
N 1060 -140 1060 -80 {lab=VSS}
N 1320 -140 1320 -80 {lab=VSS}
N 0 -80 320 -80 {lab=VSS}
C {iopin.sym} 0 -700 0 1 {name=p1 lab=VDDC}
C {iopin.sym} 0 -80 0 1 {name=p2 lab=VSS}
C {ipin.sym} 0 -640 0 0 {name=p3 lab=RUNB}
C {ipin.sym} 0 -540 0 0 {name=p4 lab=PB}
C {ipin.sym} 0 -430 0 0 {name=p5 lab=VCORE}
C {ipin.sym} 0 -380 0 0 {name=p6 lab=VCG}
C {ipin.sym} 0 -350 0 0 {name=p7 lab=DHB}
C {ipin.sym} 0 -320 0 0 {name=p8 lab=DH}
C {ipin.sym} 0 -280 0 0 {name=p9 lab=VRAMP}
C {ipin.sym} 0 -160 0 0 {name=p10 lab=NB}
C {opin.sym} 1520 -400 0 0 {name=p11 lab=Y}
C {opin.sym} 1520 -360 0 0 {name=p12 lab=X}
C {sky130_fd_pr/res_high_po_1p41.sym} 320 -400 0 0 {name=RSSF
L=3.1
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 -400 0 0 {name=CSSF
model=cap_mim_m3_1
W=11.5
L=11.5
MF=1
spiceprefix=X
}
C {lab_pin.sym} 300 -400 0 0 {name=l1 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -280 0 0 {name=XSSF
L=0.35
W=20
nf=2
mult=4
model=pfet_01v8_lvt
spiceprefix=""
}
C {sky130_fd_pr/nfet_01v8.sym} 300 -160 0 0 {name=XSINK
L=1
W=4
nf=2
mult=40
model=nfet_01v8
spiceprefix=""
}
C {sky130_fd_pr/pfet_01v8.sym} 760 -640 0 0 {name=XSRCSW
L=0.15
W=24
nf=1
mult=1
model=pfet_01v8
spiceprefix=""
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 760 -540 0 0 {name=XSRC
L=0.5
W=4
nf=2
mult=8
model=pfet_01v8_lvt
spiceprefix=""
}
C {sky130_fd_pr/nfet_01v8.sym} 760 -250 0 0 {name=XCG
L=0.5
W=6
nf=2
mult=1
model=nfet_01v8
spiceprefix=""
}
C {lab_pin.sym} 820 -540 0 1 {name=l2 lab=VDDC}
C {lab_pin.sym} 820 -250 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 740 -250 0 0 {name=l4 lab=VCG}
C {lab_pin.sym} 840 -220 0 1 {name=l5 lab=X}
C {sky130_fd_pr/res_high_po_1p41.sym} 1060 -370 0 0 {name=RVM
L=10.4
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1060 -270 0 0 {name=CVM
model=cap_mim_m3_1
W=42.9
L=42.9
MF=1
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1040 -170 0 0 {name=XSWM
L=0.15
W=10
nf=1
mult=1
model=nfet_01v8
spiceprefix=""
}
C {lab_pin.sym} 1040 -370 0 0 {name=l6 lab=VSS}
C {lab_pin.sym} 1020 -170 0 0 {name=l7 lab=DHB}
C {sky130_fd_pr/res_high_po_1p41.sym} 1320 -370 0 0 {name=RVH
L=12.88
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1320 -270 0 0 {name=CVH
model=cap_mim_m3_1
W=39.1
L=39.1
MF=1
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -170 0 0 {name=XSWH
L=0.15
W=10
nf=1
mult=1
model=nfet_01v8
spiceprefix=""
}
C {lab_pin.sym} 1300 -370 0 0 {name=l8 lab=VSS}
C {lab_pin.sym} 1280 -170 0 0 {name=l9 lab=DH}
