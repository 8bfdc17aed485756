v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 320 -460 320 -430 {lab=IN}
N 320 -370 320 -340 {lab=M1}
N 240 -400 280 -400 {lab=CAS}
N 320 -400 360 -400 {lab=VSS}
N 320 -260 320 -230 {lab=M1}
N 320 -170 320 -140 {lab=VSS}
N 240 -200 280 -200 {lab=IN}
N 320 -200 360 -200 {lab=VSS}
N 560 -460 560 -430 {lab=OUT}
N 560 -370 560 -340 {lab=M2}
N 480 -400 520 -400 {lab=CAS}
N 560 -400 600 -400 {lab=VSS}
N 560 -260 560 -230 {lab=M2}
N 560 -170 560 -140 {lab=VSS}
N 480 -200 520 -200 {lab=IN}
N 560 -200 600 -200 {lab=VSS}
C {iopin.sym} 120 -420 0 1 {name=p1 lab=IN}
C {iopin.sym} 120 -390 0 1 {name=p2 lab=OUT}
C {iopin.sym} 120 -360 0 1 {name=p3 lab=CAS}
C {iopin.sym} 120 -330 0 1 {name=p4 lab=VSS}
C {lab_pin.sym} 320 -460 0 1 {name=p5 lab=IN}
C {lab_pin.sym} 320 -340 0 1 {name=p6 lab=M1}
C {lab_pin.sym} 240 -400 0 0 {name=p7 lab=CAS}
C {lab_pin.sym} 360 -400 0 1 {name=p8 lab=VSS}
C {lab_pin.sym} 320 -260 0 1 {name=p9 lab=M1}
C {lab_pin.sym} 320 -140 0 1 {name=p10 lab=VSS}
C {lab_pin.sym} 240 -200 0 0 {name=p11 lab=IN}
C {lab_pin.sym} 360 -200 0 1 {name=p12 lab=VSS}
C {lab_pin.sym} 560 -460 0 1 {name=p13 lab=OUT}
C {lab_pin.sym} 560 -340 0 1 {name=p14 lab=M2}
C {lab_pin.sym} 480 -400 0 0 {name=p15 lab=CAS}
C {lab_pin.sym} 600 -400 0 1 {name=p16 lab=VSS}
C {lab_pin.sym} 560 -260 0 1 {name=p17 lab=M2}
C {lab_pin.sym} 560 -140 0 1 {name=p18 lab=VSS}
C {lab_pin.sym} 480 -200 0 0 {name=p19 lab=IN}
C {lab_pin.sym} 600 -200 0 1 {name=p20 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 -400 0 0 {name=XM3
L=1
W=10
nf=2
mult=1
model=nfet_01v8
spiceprefix=""
}
C {sky130_fd_pr/nfet_01v8.sym} 300 -200 0 0 {name=XM1
L=8
W=6
nf=2
mult=1
model=nfet_01v8
spiceprefix=""
}
C {sky130_fd_pr/nfet_01v8.sym} 540 -400 0 0 {name=XM4[3:0]
L=1
W=10
nf=2
mult=1
model=nfet_01v8
spiceprefix=""
}
C {sky130_fd_pr/nfet_01v8.sym} 540 -200 0 0 {name=XM2[3:0]
L=8
W=6
nf=2
mult=1
model=nfet_01v8
spiceprefix=""
}
