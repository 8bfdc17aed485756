v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 220 110 200 110 {lab=VSS}
N 220 190 200 190 {lab=VSS}
N 220 270 200 270 {lab=VSS}
N 220 350 200 350 {lab=VSS}
N 200 110 200 190 {lab=VSS}
N 200 190 200 270 {lab=VSS}
N 200 270 200 350 {lab=VSS}
N 200 350 200 390 {lab=VSS}
N 240 60 240 80 {lab=VCORE}
N 240 140 240 160 {lab=LO_1}
N 240 220 240 240 {lab=LO_2}
N 240 300 240 320 {lab=LO_3}
N 240 380 240 400 {lab=SLO}
N 240 400 240 420 {lab=SLO}
N 240 450 360 450 {lab=SLO}
N 360 450 360 400 {lab=SLO}
N 360 400 240 400 {lab=SLO}
N 240 620 280 620 {lab=VSS}
N 240 480 240 530 {lab=DLO}
N 240 530 240 590 {lab=DLO}
N 240 650 240 700 {lab=VSS}
N 500 70 540 70 {lab=VDDC}
N 500 200 540 200 {lab=VDDC}
N 500 400 540 400 {lab=VSS}
N 500 0 500 40 {lab=VDDC}
N 500 100 500 170 {lab=SRCLO}
N 500 230 500 300 {lab=OLO}
N 500 300 500 370 {lab=OLO}
N 500 430 500 530 {lab=DLO}
N 500 530 240 530 {lab=DLO}
N 720 620 760 620 {lab=VSS}
N 500 300 720 300 {lab=OLO}
N 720 300 720 590 {lab=OLO}
N 720 650 720 700 {lab=VSS}
N 100 60 240 60 {lab=VCORE}
N 100 450 200 450 {lab=VRAMP}
N 100 620 200 620 {lab=NS}
N 720 300 800 300 {lab=OLO}
N 1020 110 1000 110 {lab=VSS}
N 1020 190 1000 190 {lab=VSS}
N 1020 270 1000 270 {lab=VSS}
N 1020 350 1000 350 {lab=VSS}
N 1000 110 1000 190 {lab=VSS}
N 1000 190 1000 270 {lab=VSS}
N 1000 270 1000 350 {lab=VSS}
N 1000 350 1000 390 {lab=VSS}
N 1040 60 1040 80 {lab=VCORE}
N 1040 140 1040 160 {lab=HI_1}
N 1040 220 1040 240 {lab=HI_2}
N 1040 300 1040 320 {lab=HI_3}
N 1040 380 1040 400 {lab=SHI}
N 1040 400 1040 420 {lab=SHI}
N 1040 450 1160 450 {lab=SHI}
N 1160 450 1160 400 {lab=SHI}
N 1160 400 1040 400 {lab=SHI}
N 1040 620 1080 620 {lab=VSS}
N 1040 480 1040 530 {lab=DHI}
N 1040 530 1040 590 {lab=DHI}
N 1040 650 1040 700 {lab=VSS}
N 1300 70 1340 70 {lab=VDDC}
N 1300 200 1340 200 {lab=VDDC}
N 1300 400 1340 400 {lab=VSS}
N 1300 0 1300 40 {lab=VDDC}
N 1300 100 1300 170 {lab=SRCHI}
N 1300 230 1300 300 {lab=OHI}
N 1300 300 1300 370 {lab=OHI}
N 1300 430 1300 530 {lab=DHI}
N 1300 530 1040 530 {lab=DHI}
N 1520 620 1560 620 {lab=VSS}
N 1300 300 1520 300 {lab=OHI}
N 1520 300 1520 590 {lab=OHI}
N 1520 650 1520 700 {lab=VSS}
N 980 60 1040 60 {lab=VCORE}
N 40 0 500 0 {lab=VDDC}
N 500 0 1300 0 {lab=VDDC}
N 1300 0 1660 0 {lab=VDDC}
N 40 700 240 700 {lab=VSS}
N 240 700 500 700 {lab=VSS}
N 500 700 720 700 {lab=VSS}
N 720 700 1040 700 {lab=VSS}
N 1040 700 1300 700 {lab=VSS}
N 1300 700 1520 700 {lab=VSS}
N 1520 700 1660 700 {lab=VSS}
N 1520 300 1720 300 {lab=OHI}
C {sky130_fd_pr/res_high_po_1p41.sym} 240 110 0 0 {name=RLO1
L=3.1
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} 240 190 0 0 {name=RLO2
L=3.1
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} 240 270 0 0 {name=RLO3
L=3.1
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} 240 350 0 0 {name=RLO4
L=2.68
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 200 390 0 0 {name=l1 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 220 450 0 0 {name=XREPLO
L=0.35
W=20
nf=2
mult=1
model=pfet_01v8_lvt
spiceprefix=""
}
C {sky130_fd_pr/nfet_01v8.sym} 220 620 0 0 {name=XSINKLO
L=1
W=4
nf=2
mult=10
model=nfet_01v8
spiceprefix=""
}
C {lab_pin.sym} 280 620 0 1 {name=l2 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 480 70 0 0 {name=XSRCSWLO
L=0.15
W=6
nf=1
mult=1
model=pfet_01v8
spiceprefix=""
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 480 200 0 0 {name=XSRCLO
L=0.5
W=4
nf=2
mult=2
model=pfet_01v8_lvt
spiceprefix=""
}
C {sky130_fd_pr/nfet_01v8.sym} 480 400 0 0 {name=XCGLO
L=0.5
W=1.5
nf=1
mult=1
model=nfet_01v8
spiceprefix=""
}
C {lab_pin.sym} 540 70 0 1 {name=l3 lab=VDDC}
C {lab_pin.sym} 540 200 0 1 {name=l4 lab=VDDC}
C {lab_pin.sym} 540 400 0 1 {name=l5 lab=VSS}
C {lab_pin.sym} 460 70 0 0 {name=l6 lab=ENB}
C {lab_pin.sym} 460 200 0 0 {name=l7 lab=PB}
C {lab_pin.sym} 460 400 0 0 {name=l8 lab=VCG}
C {sky130_fd_pr/nfet_01v8.sym} 700 620 0 0 {name=XOFFLO
L=0.15
W=0.5
nf=1
mult=1
model=nfet_01v8
spiceprefix=""
}
C {lab_pin.sym} 760 620 0 1 {name=l9 lab=VSS}
C {lab_pin.sym} 680 620 0 0 {name=l10 lab=ENB}
C {ipin.sym} 100 60 0 0 {name=p11 lab=VCORE}
C {ipin.sym} 100 450 0 0 {name=p12 lab=VRAMP}
C {ipin.sym} 100 620 0 0 {name=p13 lab=NS}
C {lab_pin.sym} 800 300 0 1 {name=l14 lab=OLO}
C {sky130_fd_pr/res_high_po_1p41.sym} 1040 110 0 0 {name=RHI1
L=3.1
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} 1040 190 0 0 {name=RHI2
L=3.1
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} 1040 270 0 0 {name=RHI3
L=3.1
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} 1040 350 0 0 {name=RHI4
L=5.11
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 1000 390 0 0 {name=l15 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1020 450 0 0 {name=XREPHI
L=0.35
W=20
nf=2
mult=1
model=pfet_01v8_lvt
spiceprefix=""
}
C {sky130_fd_pr/nfet_01v8.sym} 1020 620 0 0 {name=XSINKHI
L=1
W=4
nf=2
mult=10
model=nfet_01v8
spiceprefix=""
}
C {lab_pin.sym} 1080 620 0 1 {name=l16 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1280 70 0 0 {name=XSRCSWHI
L=0.15
W=6
nf=1
mult=1
model=pfet_01v8
spiceprefix=""
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1280 200 0 0 {name=XSRCHI
L=0.5
W=4
nf=2
mult=2
model=pfet_01v8_lvt
spiceprefix=""
}
C {sky130_fd_pr/nfet_01v8.sym} 1280 400 0 0 {name=XCGHI
L=0.5
W=1.5
nf=1
mult=1
model=nfet_01v8
spiceprefix=""
}
C {lab_pin.sym} 1340 70 0 1 {name=l17 lab=VDDC}
C {lab_pin.sym} 1340 200 0 1 {name=l18 lab=VDDC}
C {lab_pin.sym} 1340 400 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 1260 70 0 0 {name=l20 lab=ENB}
C {lab_pin.sym} 1260 200 0 0 {name=l21 lab=PB}
C {lab_pin.sym} 1260 400 0 0 {name=l22 lab=VCG}
C {sky130_fd_pr/nfet_01v8.sym} 1500 620 0 0 {name=XOFFHI
L=0.15
W=0.5
nf=1
mult=1
model=nfet_01v8
spiceprefix=""
}
C {lab_pin.sym} 1560 620 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 1480 620 0 0 {name=l24 lab=ENB}
C {lab_pin.sym} 980 60 0 0 {name=l25 lab=VCORE}
C {lab_pin.sym} 1000 450 0 0 {name=l26 lab=VRAMP}
C {lab_pin.sym} 1000 620 0 0 {name=l27 lab=NS}
C {iopin.sym} 40 0 0 1 {name=p28 lab=VDDC}
C {iopin.sym} 40 700 0 1 {name=p29 lab=VSS}
C {ipin.sym} 100 500 0 0 {name=p30 lab=ENB}
C {ipin.sym} 100 540 0 0 {name=p31 lab=PB}
C {ipin.sym} 100 580 0 0 {name=p32 lab=VCG}
C {opin.sym} 1720 260 0 0 {name=p33 lab=OLO}
C {opin.sym} 1720 300 0 0 {name=p34 lab=OHI}
T {lower edge} 180 -90 0 0 0.4 0.4 {}
T {upper edge} 980 -90 0 0 0.4 0.4 {}
