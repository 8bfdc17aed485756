v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 320 -360 320 -330 {lab=OUTP}
N 320 -270 320 -240 {lab=VSS}
N 240 -300 280 -300 {lab=VSS}
N 320 -300 360 -300 {lab=VSS}
N 560 -360 560 -330 {lab=OUTP}
N 560 -270 560 -240 {lab=TAIL}
N 480 -300 520 -300 {lab=INP}
N 560 -300 600 -300 {lab=VSS}
N 800 -360 800 -330 {lab=OUTN}
N 800 -270 800 -240 {lab=TAIL}
N 720 -300 760 -300 {lab=INN}
N 800 -300 840 -300 {lab=VSS}
N 1040 -360 1040 -330 {lab=OUTN}
N 1040 -270 1040 -240 {lab=VSS}
N 960 -300 1000 -300 {lab=VSS}
N 1040 -300 1080 -300 {lab=VSS}
C {iopin.sym} 120 -420 0 1 {name=p1 lab=INP}
C {iopin.sym} 120 -390 0 1 {name=p2 lab=INN}
C {iopin.sym} 120 -360 0 1 {name=p3 lab=OUTP}
C {iopin.sym} 120 -330 0 1 {name=p4 lab=OUTN}
C {iopin.sym} 120 -300 0 1 {name=p5 lab=TAIL}
C {iopin.sym} 120 -270 0 1 {name=p6 lab=VSS}
C {lab_pin.sym} 320 -360 0 1 {name=p7 lab=OUTP}
C {lab_pin.sym} 320 -240 0 1 {name=p8 lab=VSS}
C {lab_pin.sym} 240 -300 0 0 {name=p9 lab=VSS}
C {lab_pin.sym} 360 -300 0 1 {name=p10 lab=VSS}
C {lab_pin.sym} 560 -360 0 1 {name=p11 lab=OUTP}
C {lab_pin.sym} 560 -240 0 1 {name=p12 lab=TAIL}
C {lab_pin.sym} 480 -300 0 0 {name=p13 lab=INP}
C {lab_pin.sym} 600 -300 0 1 {name=p14 lab=VSS}
C {lab_pin.sym} 800 -360 0 1 {name=p15 lab=OUTN}
C {lab_pin.sym} 800 -240 0 1 {name=p16 lab=TAIL}
C {lab_pin.sym} 720 -300 0 0 {name=p17 lab=INN}
C {lab_pin.sym} 840 -300 0 1 {name=p18 lab=VSS}
C {lab_pin.sym} 1040 -360 0 1 {name=p19 lab=OUTN}
C {lab_pin.sym} 1040 -240 0 1 {name=p20 lab=VSS}
C {lab_pin.sym} 960 -300 0 0 {name=p21 lab=VSS}
C {lab_pin.sym} 1080 -300 0 1 {name=p22 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 -300 0 0 {name=XD1
L=2
W=10
nf=2
mult=1
model=nfet_01v8
spiceprefix=""
}
C {sky130_fd_pr/nfet_01v8.sym} 540 -300 0 0 {name=XM1
L=2
W=30
nf=6
mult=1
model=nfet_01v8
spiceprefix=""
}
C {sky130_fd_pr/nfet_01v8.sym} 780 -300 0 0 {name=XM2
L=2
W=30
nf=6
mult=1
model=nfet_01v8
spiceprefix=""
}
C {sky130_fd_pr/nfet_01v8.sym} 1020 -300 0 0 {name=XD2
L=2
W=10
nf=2
mult=1
model=nfet_01v8
spiceprefix=""
}
