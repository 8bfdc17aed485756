v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {NB from IBN} 200 -740 0 0 0.4 0.4 {}
T {PB from NB} 560 -740 0 0 0.4 0.4 {}
T {cascode gate VCG} 900 -740 0 0 0.4 0.4 {}
T {cascode gate VCGP} 1380 -740 0 0 0.4 0.4 {}
N 0 -440 420 -440 {lab=IBN}
N 420 -440 420 -410 {lab=IBN}
N 420 -380 540 -380 {lab=VSS}
N 420 -190 420 -120 {lab=VSS}
N 420 -220 420 -190 {lab=VSS}
N 420 -350 420 -250 {lab=NB}
N 220 -190 220 -120 {lab=VSS}
N 220 -220 220 -190 {lab=VSS}
N 220 -300 220 -250 {lab=NB}
N 220 -300 420 -300 {lab=NB}
N 620 -190 620 -120 {lab=VSS}
N 620 -220 620 -190 {lab=VSS}
N 460 -220 580 -220 {lab=NB}
N 420 -280 500 -280 {lab=NB}
N 500 -280 500 -220 {lab=NB}
N 420 -330 460 -330 {lab=NB}
N 620 -680 620 -530 {lab=VDDC}
N 620 -530 620 -500 {lab=VDDC}
N 620 -470 620 -250 {lab=PB}
N 620 -430 700 -430 {lab=PB}
N 700 -500 700 -430 {lab=PB}
N 620 -350 660 -350 {lab=PB}
N 780 -680 780 -630 {lab=VDDC}
N 780 -630 780 -600 {lab=VDDC}
N 780 -570 780 -500 {lab=PB}
N 980 -680 980 -630 {lab=VDDC}
N 980 -630 980 -600 {lab=VDDC}
N 980 -570 980 -530 {lab=#net1}
N 980 -500 1080 -500 {lab=VDDC}
N 1080 -680 1080 -500 {lab=VDDC}
N 660 -500 940 -500 {lab=PB}
N 980 -190 980 -120 {lab=VSS}
N 980 -220 980 -190 {lab=VSS}
N 980 -470 980 -350 {lab=VCG}
N 980 -290 980 -250 {lab=#net2}
N 980 -320 1080 -320 {lab=VSS}
N 1080 -320 1080 -120 {lab=VSS}
N 940 -410 940 -320 {lab=VCG}
N 940 -410 980 -410 {lab=VCG}
N 940 -320 940 -220 {lab=VCG}
N 1220 -190 1220 -120 {lab=VSS}
N 1220 -220 1220 -190 {lab=VSS}
N 980 -390 1260 -390 {lab=VCG}
N 1220 -390 1220 -250 {lab=VCG}
N 1460 -680 1460 -630 {lab=VDDC}
N 1460 -630 1460 -600 {lab=VDDC}
N 1460 -570 1460 -530 {lab=#net3}
N 1460 -500 1560 -500 {lab=VDDC}
N 1560 -680 1560 -500 {lab=VDDC}
N 1460 -190 1460 -120 {lab=VSS}
N 1460 -220 1460 -190 {lab=VSS}
N 1460 -470 1460 -350 {lab=VCGP}
N 1460 -290 1460 -250 {lab=#net4}
N 1460 -320 1560 -320 {lab=VSS}
N 1560 -320 1560 -120 {lab=VSS}
N 1420 -410 1420 -320 {lab=VCGP}
N 1420 -410 1460 -410 {lab=VCGP}
N 1420 -320 1420 -220 {lab=VCGP}
N 1700 -190 1700 -120 {lab=VSS}
N 1700 -220 1700 -190 {lab=VSS}
N 1460 -390 1740 -390 {lab=VCGP}
N 1700 -390 1700 -250 {lab=VCGP}
N -40 -680 1820 -680 {lab=VDDC}
N -40 -120 1820 -120 {lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 -380 0 0 {name=XBIASSW
L=0.15
W=4
nf=1
mult=1
model=nfet_01v8
spiceprefix=""
}
C {ipin.sym} 0 -440 0 0 {name=p1 lab=IBN}
C {lab_pin.sym} 380 -380 0 0 {name=l2 lab=EN}
C {lab_pin.sym} 540 -380 0 1 {name=l3 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 440 -220 0 1 {name=XBIAS
L=1
W=4
nf=2
mult=4
model=nfet_01v8
spiceprefix=""
}
C {sky130_fd_pr/nfet_01v8.sym} 200 -220 0 0 {name=XBIASOFF
L=0.15
W=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=""
}
C {lab_pin.sym} 180 -220 0 0 {name=l4 lab=ENB}
C {sky130_fd_pr/nfet_01v8.sym} 600 -220 0 0 {name=XPBLEG
L=1
W=4
nf=2
mult=4
model=nfet_01v8
spiceprefix=""
}
C {lab_pin.sym} 460 -330 0 1 {name=l5 lab=NB}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 640 -500 0 1 {name=XPBREF
L=0.5
W=4
nf=2
mult=4
model=pfet_01v8_lvt
spiceprefix=""
}
C {lab_pin.sym} 660 -350 0 1 {name=l6 lab=PB}
C {sky130_fd_pr/pfet_01v8.sym} 760 -600 0 0 {name=XPBOFF
L=0.15
W=1
nf=1
mult=1
model=pfet_01v8
spiceprefix=""
}
C {lab_pin.sym} 740 -600 0 0 {name=l7 lab=EN}
C {sky130_fd_pr/pfet_01v8.sym} 960 -600 0 0 {name=XCGSW
L=0.15
W=4
nf=1
mult=1
model=pfet_01v8
spiceprefix=""
}
C {lab_pin.sym} 940 -600 0 0 {name=l8 lab=RUNB}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 960 -500 0 0 {name=XCGSRC
L=0.5
W=4
nf=2
mult=4
model=pfet_01v8_lvt
spiceprefix=""
}
C {sky130_fd_pr/nfet_01v8.sym} 960 -320 0 0 {name=XCGTOP
L=0.5
W=3
nf=1
mult=1
model=nfet_01v8
spiceprefix=""
}
C {sky130_fd_pr/nfet_01v8.sym} 960 -220 0 0 {name=XCGBOT
L=0.5
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=""
}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -220 0 0 {name=XCGOFF
L=0.15
W=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=""
}
C {lab_pin.sym} 1180 -220 0 0 {name=l9 lab=RUNB}
C {lab_pin.sym} 1260 -390 0 1 {name=l10 lab=VCG}
C {sky130_fd_pr/pfet_01v8.sym} 1440 -600 0 0 {name=XCGPSW
L=0.15
W=4
nf=1
mult=1
model=pfet_01v8
spiceprefix=""
}
C {lab_pin.sym} 1420 -600 0 0 {name=l11 lab=PRONB}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1440 -500 0 0 {name=XCGPSRC
L=0.5
W=4
nf=2
mult=4
model=pfet_01v8_lvt
spiceprefix=""
}
C {lab_pin.sym} 1420 -500 0 0 {name=l12 lab=PB}
C {sky130_fd_pr/nfet_01v8.sym} 1440 -320 0 0 {name=XCGPTOP
L=0.5
W=3
nf=1
mult=1
model=nfet_01v8
spiceprefix=""
}
C {sky130_fd_pr/nfet_01v8.sym} 1440 -220 0 0 {name=XCGPBOT
L=0.5
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=""
}
C {sky130_fd_pr/nfet_01v8.sym} 1680 -220 0 0 {name=XCGPOFF
L=0.15
W=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=""
}
C {lab_pin.sym} 1660 -220 0 0 {name=l13 lab=PRONB}
C {lab_pin.sym} 1740 -390 0 1 {name=l14 lab=VCGP}
C {iopin.sym} -40 -680 0 1 {name=p15 lab=VDDC}
C {iopin.sym} -40 -120 0 1 {name=p16 lab=VSS}
C {ipin.sym} 0 -400 0 0 {name=p17 lab=EN}
C {ipin.sym} 0 -360 0 0 {name=p18 lab=ENB}
C {ipin.sym} 0 -320 0 0 {name=p19 lab=RUNB}
C {ipin.sym} 0 -280 0 0 {name=p20 lab=PRONB}
C {opin.sym} 1900 -500 0 0 {name=p21 lab=NB}
C {opin.sym} 1900 -460 0 0 {name=p22 lab=PB}
C {opin.sym} 1900 -420 0 0 {name=p23 lab=VCG}
C {opin.sym} 1900 -380 0 0 {name=p24 lab=VCGP}
