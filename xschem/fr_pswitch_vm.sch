v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 420 -360 420 -330 {lab=VRAIL}
N 420 -270 420 -240 {lab=VCORE}
N 340 -300 380 -300 {lab=G}
N 420 -300 480 -300 {lab=VWELL}
C {iopin.sym} 120 -420 0 1 {name=p1 lab=VRAIL}
C {iopin.sym} 120 -390 0 1 {name=p2 lab=VCORE}
C {iopin.sym} 120 -360 0 1 {name=p3 lab=G}
C {iopin.sym} 120 -330 0 1 {name=p4 lab=VWELL}
C {iopin.sym} 120 -300 0 1 {name=p5 lab=VSS}
C {lab_pin.sym} 420 -360 0 1 {name=p6 lab=VRAIL}
C {lab_pin.sym} 420 -240 0 1 {name=p7 lab=VCORE}
C {lab_pin.sym} 340 -300 0 0 {name=p8 lab=G}
C {lab_pin.sym} 480 -300 0 1 {name=p9 lab=VWELL}
C {sky130_fd_pr/pfet_01v8.sym} 400 -300 0 0 {name=XM[3:0]
L=0.15
W=420
nf=84
mult=1
model=pfet_01v8
spiceprefix=""
}
