v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 200 270 240 270 {lab=VDDC}
N 200 400 240 400 {lab=VSS}
N 200 0 200 240 {lab=VDDC}
N 200 430 200 700 {lab=VSS}
N 200 300 200 340 {lab=ENB}
N 200 340 200 370 {lab=ENB}
N 160 270 160 340 {lab=EN}
N 160 340 160 400 {lab=EN}
N 100 340 160 340 {lab=EN}
N 420 70 460 70 {lab=VDDC}
N 420 620 460 620 {lab=VSS}
N 420 0 420 40 {lab=VDDC}
N 420 650 420 700 {lab=VSS}
N 200 340 340 340 {lab=ENB}
N 340 340 360 340 {lab=ENB}
N 340 340 340 620 {lab=ENB}
N 340 620 380 620 {lab=ENB}
N 640 0 640 40 {lab=VDDC}
N 640 650 640 700 {lab=VSS}
N 640 70 600 70 {lab=VDDC}
N 640 620 680 620 {lab=VSS}
N 640 100 640 150 {lab=PB}
N 640 150 640 170 {lab=PB}
N 640 170 640 340 {lab=PB}
N 640 340 640 590 {lab=PB}
N 420 100 420 170 {lab=PB}
N 420 170 640 170 {lab=PB}
N 640 340 700 340 {lab=PB}
N 420 590 420 540 {lab=NB}
N 420 540 580 540 {lab=NB}
N 580 540 580 620 {lab=NB}
N 580 620 600 620 {lab=NB}
N 880 70 920 70 {lab=VDDC}
N 880 620 920 620 {lab=VSS}
N 880 0 880 40 {lab=VDDC}
N 880 650 880 700 {lab=VSS}
N 680 70 720 70 {lab=PB}
N 720 70 840 70 {lab=PB}
N 720 70 720 150 {lab=PB}
N 720 150 640 150 {lab=PB}
N 880 100 880 340 {lab=NS}
N 880 340 880 540 {lab=NS}
N 880 540 880 590 {lab=NS}
N 840 620 820 620 {lab=NS}
N 820 620 820 540 {lab=NS}
N 820 540 880 540 {lab=NS}
N 880 340 940 340 {lab=NS}
N 1120 70 1160 70 {lab=VDDC}
N 1120 170 1160 170 {lab=VDDC}
N 1120 300 1160 300 {lab=VSS}
N 1120 380 1160 380 {lab=VSS}
N 1120 460 1160 460 {lab=VSS}
N 1120 540 1160 540 {lab=VSS}
N 1120 620 1160 620 {lab=VSS}
N 1120 0 1120 40 {lab=VDDC}
N 1120 100 1120 140 {lab=VCG_S}
N 1120 200 1120 240 {lab=VCG}
N 1120 240 1120 270 {lab=VCG}
N 1120 330 1120 350 {lab=VCG_B}
N 1120 410 1120 430 {lab=VCG_1}
N 1120 490 1120 510 {lab=VCG_2}
N 1120 570 1120 590 {lab=VCG_3}
N 1120 650 1120 700 {lab=VSS}
N 1120 240 1060 240 {lab=VCG}
N 1060 240 1060 300 {lab=VCG}
N 1060 300 1060 380 {lab=VCG}
N 1060 380 1060 460 {lab=VCG}
N 1060 460 1060 540 {lab=VCG}
N 1060 540 1060 620 {lab=VCG}
N 1060 300 1080 300 {lab=VCG}
N 1060 380 1080 380 {lab=VCG}
N 1060 460 1080 460 {lab=VCG}
N 1060 540 1080 540 {lab=VCG}
N 1060 620 1080 620 {lab=VCG}
N 1320 620 1360 620 {lab=VSS}
N 1320 650 1320 700 {lab=VSS}
N 1120 240 1320 240 {lab=VCG}
N 1320 240 1320 590 {lab=VCG}
N 1320 240 1460 240 {lab=VCG}
N 40 0 200 0 {lab=VDDC}
N 200 0 420 0 {lab=VDDC}
N 420 0 640 0 {lab=VDDC}
N 640 0 880 0 {lab=VDDC}
N 880 0 1120 0 {lab=VDDC}
N 1120 0 1420 0 {lab=VDDC}
N 40 700 200 700 {lab=VSS}
N 200 700 420 700 {lab=VSS}
N 420 700 640 700 {lab=VSS}
N 640 700 880 700 {lab=VSS}
N 880 700 1120 700 {lab=VSS}
N 1120 700 1320 700 {lab=VSS}
N 1320 700 1420 700 {lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 180 270 0 0 {name=XPENB
L=0.15
W=1
nf=1
mult=1
model=pfet_01v8
spiceprefix=""
}
C {sky130_fd_pr/nfet_01v8.sym} 180 400 0 0 {name=XNENB
L=0.15
W=0.5
nf=1
mult=1
model=nfet_01v8
spiceprefix=""
}
C {lab_pin.sym} 240 270 0 1 {name=l1 lab=VDDC}
C {lab_pin.sym} 240 400 0 1 {name=l2 lab=VSS}
C {ipin.sym} 100 340 0 0 {name=p3 lab=EN}
C {sky130_fd_pr/pfet_01v8.sym} 400 70 0 0 {name=XPBOFF
L=0.15
W=1
nf=1
mult=1
model=pfet_01v8
spiceprefix=""
}
C {sky130_fd_pr/nfet_01v8.sym} 400 620 0 0 {name=XBIASOFF
L=0.15
W=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=""
}
C {lab_pin.sym} 460 70 0 1 {name=l4 lab=VDDC}
C {lab_pin.sym} 460 620 0 1 {name=l5 lab=VSS}
C {lab_pin.sym} 380 70 0 0 {name=l6 lab=EN}
C {lab_pin.sym} 360 340 0 1 {name=l7 lab=ENB}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 660 70 0 1 {name=XPBREF
L=0.5
W=4
nf=2
mult=1
model=pfet_01v8_lvt
spiceprefix=""
}
C {sky130_fd_pr/nfet_01v8.sym} 620 620 0 0 {name=XPBLEG
L=1
W=4
nf=2
mult=1
model=nfet_01v8
spiceprefix=""
}
C {lab_pin.sym} 600 70 0 0 {name=l8 lab=VDDC}
C {lab_pin.sym} 680 620 0 1 {name=l9 lab=VSS}
C {lab_pin.sym} 700 340 0 1 {name=l10 lab=PB}
C {lab_pin.sym} 420 540 0 0 {name=l11 lab=NB}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 860 70 0 0 {name=XNSSRC
L=0.5
W=4
nf=2
mult=1
model=pfet_01v8_lvt
spiceprefix=""
}
C {sky130_fd_pr/nfet_01v8.sym} 860 620 0 0 {name=XNSDIODE
L=1
W=4
nf=2
mult=1
model=nfet_01v8
spiceprefix=""
}
C {lab_pin.sym} 920 70 0 1 {name=l12 lab=VDDC}
C {lab_pin.sym} 920 620 0 1 {name=l13 lab=VSS}
C {lab_pin.sym} 940 340 0 1 {name=l14 lab=NS}
C {sky130_fd_pr/pfet_01v8.sym} 1100 70 0 0 {name=XCGSW
L=0.15
W=1
nf=1
mult=1
model=pfet_01v8
spiceprefix=""
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 170 0 0 {name=XCGSRC
L=0.5
W=4
nf=2
mult=1
model=pfet_01v8_lvt
spiceprefix=""
}
C {sky130_fd_pr/nfet_01v8.sym} 1100 300 0 0 {name=XCGTOP
L=0.5
W=0.75
nf=1
mult=1
model=nfet_01v8
spiceprefix=""
}
C {sky130_fd_pr/nfet_01v8.sym} 1100 380 0 0 {name=XCGBOT1
L=0.5
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=""
}
C {sky130_fd_pr/nfet_01v8.sym} 1100 460 0 0 {name=XCGBOT2
L=0.5
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=""
}
C {sky130_fd_pr/nfet_01v8.sym} 1100 540 0 0 {name=XCGBOT3
L=0.5
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=""
}
C {sky130_fd_pr/nfet_01v8.sym} 1100 620 0 0 {name=XCGBOT4
L=0.5
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=""
}
C {lab_pin.sym} 1160 70 0 1 {name=l15 lab=VDDC}
C {lab_pin.sym} 1160 170 0 1 {name=l16 lab=VDDC}
C {lab_pin.sym} 1160 300 0 1 {name=l17 lab=VSS}
C {lab_pin.sym} 1160 380 0 1 {name=l18 lab=VSS}
C {lab_pin.sym} 1160 460 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 1160 540 0 1 {name=l20 lab=VSS}
C {lab_pin.sym} 1160 620 0 1 {name=l21 lab=VSS}
C {lab_pin.sym} 1080 70 0 0 {name=l22 lab=ENB}
C {lab_pin.sym} 1080 170 0 0 {name=l23 lab=PB}
C {sky130_fd_pr/nfet_01v8.sym} 1300 620 0 0 {name=XCGOFF
L=0.15
W=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=""
}
C {lab_pin.sym} 1360 620 0 1 {name=l24 lab=VSS}
C {lab_pin.sym} 1280 620 0 0 {name=l25 lab=ENB}
C {opin.sym} 1460 240 0 0 {name=p26 lab=VCG}
C {iopin.sym} 40 0 0 1 {name=p27 lab=VDDC}
C {iopin.sym} 40 700 0 1 {name=p28 lab=VSS}
C {ipin.sym} 100 540 0 0 {name=p29 lab=NB}
C {opin.sym} 1460 120 0 0 {name=p30 lab=ENB}
C {opin.sym} 1460 160 0 0 {name=p31 lab=PB}
C {opin.sym} 1460 200 0 0 {name=p32 lab=NS}
T {enable} 140 -90 0 0 0.4 0.4 {}
T {bias mirror} 580 -90 0 0 0.4 0.4 {}
T {cascode gate} 1060 -90 0 0 0.4 0.4 {}
