v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {preset switch} 140 -880 0 0 0.4 0.4 {}
T {clamp} 620 -880 0 0 0.4 0.4 {}
T {precharge servo} 1620 -880 0 0 0.4 0.4 {}
N 0 -450 180 -450 {lab=HOLD}
N 220 -450 260 -450 {lab=VSS}
N 440 -450 480 -450 {lab=VDDC}
N 220 -500 220 -480 {lab=YP}
N 440 -500 440 -480 {lab=YP}
N 220 -400 220 -420 {lab=Y}
N 440 -400 440 -420 {lab=Y}
N 0 -720 1030 -720 {lab=ENB}
N 0 -620 1030 -620 {lab=PB}
N 1070 -750 1070 -800 {lab=VDDC}
N 1070 -720 1070 -750 {lab=VDDC}
N 1070 -690 1070 -650 {}
N 1070 -620 1110 -620 {lab=VDDC}
N 1070 -590 1070 -560 {}
N 780 -530 780 -560 {}
N 780 -560 1420 -560 {}
N 1420 -560 1420 -530 {}
N 780 -500 780 -530 {}
N 1420 -500 1420 -530 {}
N 0 -500 740 -500 {lab=YP}
N 0 -400 600 -400 {lab=Y}
N 600 -400 600 -330 {lab=Y}
N 780 -470 780 -330 {}
N 1420 -470 1420 -330 {}
N 640 -300 680 -300 {}
N 680 -300 740 -300 {}
N 680 -300 680 -350 {}
N 680 -350 780 -350 {}
N 780 -350 1000 -350 {}
N 1000 -350 1220 -350 {}
N 1220 -350 1220 -330 {}
N 1000 -350 1000 -330 {}
N 1260 -300 1310 -300 {}
N 1310 -300 1380 -300 {}
N 1310 -300 1310 -350 {}
N 1310 -350 1420 -350 {}
N 780 -300 780 -270 {lab=VSS}
N 780 -270 780 -200 {lab=VSS}
N 600 -300 600 -270 {lab=VSS}
N 600 -270 600 -200 {lab=VSS}
N 1000 -300 1000 -270 {lab=VSS}
N 1000 -270 1000 -200 {lab=VSS}
N 1220 -300 1220 -270 {lab=VSS}
N 1220 -270 1220 -200 {lab=VSS}
N 1420 -300 1420 -270 {lab=VSS}
N 1420 -270 1420 -200 {lab=VSS}
N 0 -200 600 -200 {lab=VSS}
N 600 -200 780 -200 {lab=VSS}
N 780 -200 1000 -200 {lab=VSS}
N 1000 -200 1220 -200 {lab=VSS}
N 1220 -200 1420 -200 {lab=VSS}
N 1700 -750 1700 -800 {lab=VDDC}
N 1700 -720 1700 -750 {lab=VDDC}
N 1700 -690 1700 -650 {}
N 1660 -720 1660 -620 {lab=PRONB}
N 1660 -670 1620 -670 {lab=PRONB}
N 1700 -620 1700 -590 {lab=VSS}
N 1700 -590 1700 -200 {lab=VSS}
N 1700 -660 1940 -660 {}
N 1940 -660 1940 -590 {}
N 1940 -560 1980 -560 {lab=VDDC}
N 1940 -530 1940 -430 {lab=VRAMP}
N 1940 -480 2140 -480 {lab=VRAMP}
N 1940 -400 1980 -400 {lab=VSS}
N 1940 -370 1940 -330 {lab=X}
N 0 -800 1070 -800 {lab=VDDC}
N 1070 -800 1700 -800 {lab=VDDC}
N 1420 -200 1700 -200 {lab=VSS}
C {iopin.sym} 0 -800 0 1 {name=p1 lab=VDDC}
C {iopin.sym} 0 -200 0 1 {name=p2 lab=VSS}
C {ipin.sym} 0 -720 0 0 {name=p3 lab=ENB}
C {ipin.sym} 0 -620 0 0 {name=p4 lab=PB}
C {ipin.sym} 0 -500 0 0 {name=p5 lab=YP}
C {ipin.sym} 0 -450 0 0 {name=p6 lab=HOLD}
C {ipin.sym} 0 -400 0 0 {name=p7 lab=Y}
C {ipin.sym} 0 -370 0 0 {name=p8 lab=HOLDB}
C {ipin.sym} 0 -340 0 0 {name=p9 lab=RUNB}
C {ipin.sym} 0 -310 0 0 {name=p10 lab=PRONB}
C {ipin.sym} 0 -280 0 0 {name=p11 lab=VCGP}
C {ipin.sym} 0 -250 0 0 {name=p12 lab=X}
C {opin.sym} 2140 -480 0 0 {name=p13 lab=VRAMP}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 -450 2 1 {name=XHOLDN
L=0.15
W=1
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=""
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 420 -450 0 0 {name=XHOLDP
L=0.35
W=1
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=""
}
C {lab_pin.sym} 400 -450 0 0 {name=l1 lab=HOLDB}
C {lab_pin.sym} 260 -450 0 1 {name=l2 lab=VSS}
C {lab_pin.sym} 480 -450 0 1 {name=l3 lab=VDDC}
C {sky130_fd_pr/pfet_01v8.sym} 1050 -720 0 0 {name=XCLSW
L=0.15
W=8
nf=1
mult=1
model=pfet_01v8
spiceprefix=""
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1050 -620 0 0 {name=XCLTAIL
L=0.5
W=4
nf=2
mult=8
model=pfet_01v8_lvt
spiceprefix=""
}
C {lab_pin.sym} 1110 -620 0 1 {name=l4 lab=VDDC}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 760 -500 0 0 {name=XCLREF
L=0.35
W=20
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=""
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1440 -500 0 1 {name=XCLSENSE
L=0.35
W=20
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=""
}
C {lab_pin.sym} 1460 -500 0 1 {name=l5 lab=Y}
C {sky130_fd_pr/nfet_01v8.sym} 760 -300 0 0 {name=XCLDIODE
L=0.5
W=4
nf=1
mult=1
model=nfet_01v8
spiceprefix=""
}
C {sky130_fd_pr/nfet_01v8.sym} 620 -300 0 1 {name=XCLAMP
L=0.5
W=4
nf=1
mult=4
model=nfet_01v8
spiceprefix=""
}
C {sky130_fd_pr/nfet_01v8.sym} 980 -300 0 0 {name=XCLOFF
L=0.15
W=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=""
}
C {sky130_fd_pr/nfet_01v8.sym} 1240 -300 0 1 {name=XCLBMIR
L=0.5
W=4
nf=1
mult=3
model=nfet_01v8
spiceprefix=""
}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -300 0 0 {name=XCLBDIODE
L=0.5
W=4
nf=1
mult=2
model=nfet_01v8
spiceprefix=""
}
C {lab_pin.sym} 960 -300 0 0 {name=l6 lab=RUNB}
C {sky130_fd_pr/pfet_01v8.sym} 1680 -720 0 0 {name=XPRESRCSW
L=0.25
W=40
nf=1
mult=1
model=pfet_01v8
spiceprefix=""
}
C {sky130_fd_pr/nfet_01v8.sym} 1680 -620 0 0 {name=XPRESRCOFF
L=0.15
W=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=""
}
C {lab_pin.sym} 1620 -670 0 0 {name=l7 lab=PRONB}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1920 -560 0 0 {name=XPRESRC
L=0.5
W=4
nf=2
mult=6
model=pfet_01v8_lvt
spiceprefix=""
}
C {sky130_fd_pr/nfet_01v8.sym} 1920 -400 0 0 {name=XPRECG
L=0.5
W=6
nf=2
mult=1
model=nfet_01v8
spiceprefix=""
}
C {lab_pin.sym} 1980 -560 0 1 {name=l8 lab=VDDC}
C {lab_pin.sym} 1900 -560 0 0 {name=l9 lab=PB}
C {lab_pin.sym} 1900 -400 0 0 {name=l10 lab=VCGP}
C {lab_pin.sym} 1980 -400 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 1940 -330 0 1 {name=l12 lab=X}
