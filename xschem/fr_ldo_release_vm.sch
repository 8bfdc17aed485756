v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 100 -760 640 -760 {lab=VM}
N 860 -820 2360 -820 {lab=VDDC}
N 100 0 2240 0 {lab=VSS}
N 200 -700 240 -700 {lab=VH}
N 200 -580 240 -580 {lab=VH}
N 200 -460 240 -460 {lab=VH}
N 200 -340 240 -340 {lab=VH}
N 200 -730 200 -760 {lab=VM}
N 200 -670 200 -610 {lab=REPLICA1}
N 200 -550 200 -490 {lab=REPLICA2}
N 200 -430 200 -370 {lab=REPLICA3}
N 200 -310 200 -250 {lab=REPLICA}
N 40 -220 160 -220 {lab=SEL}
N 200 -220 240 -220 {lab=VSS}
N 200 -190 200 -130 {lab=SINK}
N 200 -70 200 0 {lab=VSS}
N 200 -100 160 -100 {lab=VSS}
N 420 -700 460 -700 {lab=VH}
N 420 -730 420 -760 {lab=VM}
N 420 -670 420 -130 {lab=SENSE}
N 420 -70 420 0 {lab=VSS}
N 420 -100 460 -100 {lab=VSS}
N 640 -700 680 -700 {lab=VH}
N 640 -580 680 -580 {lab=VH}
N 640 -460 680 -460 {lab=VH}
N 640 -730 640 -760 {lab=VM}
N 640 -670 640 -610 {lab=REF1}
N 640 -550 640 -490 {lab=REF2}
N 640 -430 640 -130 {lab=REF}
N 640 -70 640 0 {lab=VSS}
N 640 -100 680 -100 {lab=VSS}
N 240 -100 380 -100 {lab=SINK}
N 260 -100 260 -160 {lab=SINK}
N 200 -160 580 -160 {lab=SINK}
N 580 -160 580 -100 {lab=SINK}
N 580 -100 600 -100 {lab=SINK}
N 860 -790 860 -820 {lab=VDDC}
N 1100 -790 1100 -820 {lab=VDDC}
N 860 -760 820 -760 {lab=VDDC}
N 1100 -760 1140 -760 {lab=VDDC}
N 900 -760 1060 -760 {lab=LOAD}
N 920 -760 920 -690 {lab=LOAD}
N 920 -690 860 -690 {lab=LOAD}
N 860 -730 860 -330 {lab=LOAD}
N 1100 -730 1100 -330 {lab=DRIVE}
N 980 -560 1020 -560 {lab=VDDC}
N 860 -590 980 -590 {lab=LOAD}
N 980 -530 1100 -530 {lab=DRIVE}
N 860 -300 900 -300 {lab=VSS}
N 1100 -300 1060 -300 {lab=VSS}
N 640 -300 820 -300 {lab=REF}
N 420 -200 1180 -200 {lab=SENSE}
N 1180 -200 1180 -300 {lab=SENSE}
N 1180 -300 1140 -300 {lab=SENSE}
N 860 -270 860 -240 {lab=TAIL}
N 1100 -270 1100 -240 {lab=TAIL}
N 860 -240 1100 -240 {lab=TAIL}
N 980 -130 980 -240 {lab=TAIL}
N 980 -70 980 0 {lab=VSS}
N 980 -100 1020 -100 {lab=VSS}
N 1300 -790 1300 -820 {lab=VDDC}
N 1300 -760 1340 -760 {lab=VDDC}
N 1300 -730 1300 -640 {lab=DRIVE}
N 1100 -640 1300 -640 {lab=DRIVE}
N 1300 -640 1380 -640 {lab=DRIVE}
N 1380 -640 1460 -640 {lab=DRIVE}
N 1460 -640 1880 -640 {lab=DRIVE}
N 1520 -790 1520 -820 {lab=VDDC}
N 1520 -760 1560 -760 {lab=VDDC}
N 1480 -760 1460 -760 {lab=DRIVE}
N 1460 -760 1460 -640 {lab=DRIVE}
N 1520 -730 1520 -130 {lab=LEVEL}
N 1380 -580 1520 -580 {lab=LEVEL}
N 1520 -400 1480 -400 {lab=LEVEL}
N 1520 -70 1520 0 {lab=VSS}
N 1500 -100 1460 -100 {lab=VSS}
N 1920 -790 1920 -820 {lab=VDDC}
N 1920 -760 1960 -760 {lab=VDDC}
N 1920 -730 1920 -670 {lab=RAMP_SUPPLY}
N 1920 -640 1960 -640 {lab=VDDC}
N 1920 -610 1920 -560 {lab=RAMP_TAIL}
N 1800 -560 2040 -560 {lab=RAMP_TAIL}
N 1800 -500 1840 -500 {lab=VDDC}
N 2040 -500 2000 -500 {lab=VDDC}
N 1800 -560 1800 -530 {lab=RAMP_TAIL}
N 2040 -560 2040 -530 {lab=RAMP_TAIL}
N 1520 -500 1760 -500 {lab=LEVEL}
N 1800 -470 1800 -130 {lab=MIRROR}
N 2040 -380 2080 -380 {lab=VSS}
N 2040 -470 2040 -410 {lab=RAMP_OUT}
N 2040 -350 2040 -130 {lab=GM}
N 1800 -70 1800 0 {lab=VSS}
N 2040 -70 2040 0 {lab=VSS}
N 1800 -100 1760 -100 {lab=VSS}
N 2040 -100 2080 -100 {lab=VSS}
N 1840 -100 2000 -100 {lab=MIRROR}
N 1860 -100 1860 -160 {lab=MIRROR}
N 1860 -160 1800 -160 {lab=MIRROR}
N 1680 -250 1720 -250 {lab=VSS}
N 1680 -280 1680 -320 {lab=MIRROR}
N 1680 -320 1800 -320 {lab=MIRROR}
N 1680 -220 1680 0 {lab=VSS}
N 2040 -300 2240 -300 {lab=GM}
N 2080 -500 2180 -500 {lab=GM}
N 2180 -500 2180 -300 {lab=GM}
N 2240 -790 2240 -820 {lab=VDDC}
N 2240 -760 2280 -760 {lab=VDDC}
N 2240 -730 2240 -130 {lab=GM}
N 2240 -300 2360 -300 {lab=GM}
N 2240 -70 2240 0 {lab=VSS}
N 2240 -100 2280 -100 {lab=VSS}
C {iopin.sym} 100 -820 0 1 {name=p1 lab=VH}
C {iopin.sym} 100 -760 0 1 {name=p2 lab=VM}
C {iopin.sym} 100 0 0 1 {name=p3 lab=VSS}
C {iopin.sym} 2360 -820 0 0 {name=p4 lab=VDDC}
C {ipin.sym} 40 -220 0 0 {name=p5 lab=SEL}
C {ipin.sym} 40 -680 0 0 {name=p6 lab=BIAS}
C {ipin.sym} 40 -640 0 0 {name=p7 lab=HOLD}
C {ipin.sym} 40 -600 0 0 {name=p8 lab=HOLDB}
C {ipin.sym} 40 -560 0 0 {name=p9 lab=ACT}
C {ipin.sym} 40 -520 0 0 {name=p10 lab=ACTB}
C {ipin.sym} 40 -480 0 0 {name=p11 lab=OFFB}
C {opin.sym} 2360 -300 0 0 {name=p12 lab=GM}
C {sky130_fd_pr/pfet_01v8.sym} 180 -700 0 0 {name=XREPLICA1
L=0.15
W=1
nf=1
mult=1
model=pfet_01v8
spiceprefix=""
}
C {lab_pin.sym} 160 -700 0 0 {name=l1 lab=VSS}
C {lab_pin.sym} 240 -700 0 1 {name=l2 lab=VH}
C {sky130_fd_pr/pfet_01v8.sym} 180 -580 0 0 {name=XREPLICA2
L=0.15
W=1
nf=1
mult=1
model=pfet_01v8
spiceprefix=""
}
C {lab_pin.sym} 160 -580 0 0 {name=l3 lab=VSS}
C {lab_pin.sym} 240 -580 0 1 {name=l4 lab=VH}
C {sky130_fd_pr/pfet_01v8.sym} 180 -460 0 0 {name=XREPLICA3
L=0.15
W=1
nf=1
mult=1
model=pfet_01v8
spiceprefix=""
}
C {lab_pin.sym} 160 -460 0 0 {name=l5 lab=VSS}
C {lab_pin.sym} 240 -460 0 1 {name=l6 lab=VH}
C {sky130_fd_pr/pfet_01v8.sym} 180 -340 0 0 {name=XREPLICA4
L=0.15
W=1
nf=1
mult=1
model=pfet_01v8
spiceprefix=""
}
C {lab_pin.sym} 160 -340 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 240 -340 0 1 {name=l8 lab=VH}
C {sky130_fd_pr/nfet_01v8.sym} 180 -220 0 0 {name=XREPLICA_ON
L=0.15
W=2
nf=1
mult=1
model=nfet_01v8
spiceprefix=""
}
C {lab_pin.sym} 240 -220 0 1 {name=l9 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 220 -100 0 1 {name=XSINK0
L=2
W=2
nf=1
mult=2
model=nfet_01v8
spiceprefix=""
}
C {lab_pin.sym} 160 -100 0 0 {name=l10 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 400 -700 0 0 {name=XSENSE
L=0.15
W=130
nf=26
mult=1
model=pfet_01v8
spiceprefix=""
}
C {lab_pin.sym} 380 -700 0 0 {name=l11 lab=LEVEL}
C {lab_pin.sym} 460 -700 0 1 {name=l12 lab=VH}
C {sky130_fd_pr/nfet_01v8.sym} 400 -100 0 0 {name=XSINK1
L=2
W=2
nf=1
mult=2
model=nfet_01v8
spiceprefix=""
}
C {lab_pin.sym} 460 -100 0 1 {name=l13 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 620 -700 0 0 {name=XREF1
L=0.15
W=10
nf=2
mult=1
model=pfet_01v8
spiceprefix=""
}
C {lab_pin.sym} 600 -700 0 0 {name=l14 lab=VSS}
C {lab_pin.sym} 680 -700 0 1 {name=l15 lab=VH}
C {sky130_fd_pr/pfet_01v8.sym} 620 -580 0 0 {name=XREF2
L=0.15
W=10
nf=2
mult=1
model=pfet_01v8
spiceprefix=""
}
C {lab_pin.sym} 600 -580 0 0 {name=l16 lab=VSS}
C {lab_pin.sym} 680 -580 0 1 {name=l17 lab=VH}
C {sky130_fd_pr/pfet_01v8.sym} 620 -460 0 0 {name=XREF3
L=0.15
W=10
nf=2
mult=1
model=pfet_01v8
spiceprefix=""
}
C {lab_pin.sym} 600 -460 0 0 {name=l18 lab=VSS}
C {lab_pin.sym} 680 -460 0 1 {name=l19 lab=VH}
C {sky130_fd_pr/nfet_01v8.sym} 620 -100 0 0 {name=XSINK2
L=2
W=2
nf=1
mult=2
model=nfet_01v8
spiceprefix=""
}
C {lab_pin.sym} 680 -100 0 1 {name=l20 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 880 -760 0 1 {name=XLOAD1
L=1
W=16
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=""
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1080 -760 0 0 {name=XLOAD2
L=1
W=16
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=""
}
C {lab_pin.sym} 820 -760 0 0 {name=l21 lab=VDDC}
C {lab_pin.sym} 1140 -760 0 1 {name=l22 lab=VDDC}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 960 -560 0 0 {name=XPRESET
L=0.35
W=2
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=""
}
C {lab_pin.sym} 940 -560 0 0 {name=l23 lab=HOLDB}
C {lab_pin.sym} 1020 -560 0 1 {name=l24 lab=VDDC}
C {sky130_fd_pr/nfet_01v8.sym} 840 -300 0 0 {name=XIN2
L=1
W=16
nf=4
mult=1
model=nfet_01v8
spiceprefix=""
}
C {sky130_fd_pr/nfet_01v8.sym} 1120 -300 0 1 {name=XIN1
L=1
W=16
nf=4
mult=1
model=nfet_01v8
spiceprefix=""
}
C {lab_pin.sym} 900 -300 0 1 {name=l25 lab=VSS}
C {lab_pin.sym} 1060 -300 0 0 {name=l26 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 960 -100 0 0 {name=XTAIL
L=2
W=2
nf=1
mult=4
model=nfet_01v8
spiceprefix=""
}
C {lab_pin.sym} 940 -100 0 0 {name=l27 lab=BIAS}
C {lab_pin.sym} 1020 -100 0 1 {name=l28 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1280 -760 0 0 {name=XDRIVE_OFF
L=0.5
W=1
nf=1
mult=1
model=pfet_01v8
spiceprefix=""
}
C {lab_pin.sym} 1260 -760 0 0 {name=l29 lab=SEL}
C {lab_pin.sym} 1340 -760 0 1 {name=l30 lab=VDDC}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1380 -610 0 0 {name=CCOMP
model=cap_mim_m3_1
W=17
L=17
MF=1
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 -760 0 0 {name=XLEVEL
L=1
W=16
nf=1
mult=2
model=pfet_01v8_lvt
spiceprefix=""
}
C {lab_pin.sym} 1560 -760 0 1 {name=l31 lab=VDDC}
C {lab_pin.sym} 1480 -400 0 0 {name=l32 lab=LEVEL}
C {sky130_fd_pr/res_high_po_0p35.sym} 1520 -100 0 0 {name=RSCALE
L=75
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 1460 -100 0 0 {name=l33 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1900 -760 0 0 {name=XRAMP_ON
L=0.15
W=4
nf=1
mult=1
model=pfet_01v8
spiceprefix=""
}
C {lab_pin.sym} 1880 -760 0 0 {name=l34 lab=ACTB}
C {lab_pin.sym} 1960 -760 0 1 {name=l35 lab=VDDC}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1900 -640 0 0 {name=XRAMP_TAIL
L=1
W=16
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=""
}
C {lab_pin.sym} 1960 -640 0 1 {name=l36 lab=VDDC}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1780 -500 0 0 {name=XRAMP1
L=1
W=80
nf=8
mult=1
model=pfet_01v8_lvt
spiceprefix=""
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2060 -500 0 1 {name=XRAMP2
L=1
W=80
nf=8
mult=1
model=pfet_01v8_lvt
spiceprefix=""
}
C {lab_pin.sym} 1840 -500 0 1 {name=l37 lab=VDDC}
C {lab_pin.sym} 2000 -500 0 0 {name=l38 lab=VDDC}
C {sky130_fd_pr/nfet_01v8.sym} 2020 -380 2 1 {name=XRAMP_OUT
L=0.5
W=4
nf=1
mult=1
model=nfet_01v8
spiceprefix=""
}
C {lab_pin.sym} 2000 -380 0 0 {name=l39 lab=ACT}
C {lab_pin.sym} 2080 -380 0 1 {name=l40 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1820 -100 0 1 {name=XMIRROR1
L=4
W=4
nf=2
mult=1
model=nfet_01v8
spiceprefix=""
}
C {sky130_fd_pr/nfet_01v8.sym} 2020 -100 0 0 {name=XMIRROR2
L=4
W=4
nf=2
mult=1
model=nfet_01v8
spiceprefix=""
}
C {lab_pin.sym} 1760 -100 0 0 {name=l41 lab=VSS}
C {lab_pin.sym} 2080 -100 0 1 {name=l42 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1660 -250 0 0 {name=XMIRROR_OFF
L=0.15
W=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=""
}
C {lab_pin.sym} 1640 -250 0 0 {name=l43 lab=ACTB}
C {lab_pin.sym} 1720 -250 0 1 {name=l44 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2220 -760 0 0 {name=XOFF
L=0.5
W=2
nf=1
mult=1
model=pfet_01v8
spiceprefix=""
}
C {lab_pin.sym} 2200 -760 0 0 {name=l45 lab=OFFB}
C {lab_pin.sym} 2280 -760 0 1 {name=l46 lab=VDDC}
C {sky130_fd_pr/nfet_01v8.sym} 2220 -100 0 0 {name=XHOLD
L=0.5
W=2
nf=1
mult=1
model=nfet_01v8
spiceprefix=""
}
C {lab_pin.sym} 2200 -100 0 0 {name=l47 lab=HOLD}
C {lab_pin.sym} 2280 -100 0 1 {name=l48 lab=VSS}
T {replica bridge} 100 -900 0 0 0.4 0.4 {}
T {servo amplifier and level} 820 -900 0 0 0.4 0.4 {}
T {ramp amplifier} 1740 -900 0 0 0.4 0.4 {}
T {hold and off} 2160 -900 0 0 0.4 0.4 {}
