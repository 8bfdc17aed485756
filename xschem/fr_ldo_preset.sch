v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dh inverter} 180 -1080 0 0 0.4 0.4 {}
T {vm replica and level shift} 480 -1080 0 0 0.4 0.4 {}
T {vh replica} 1320 -1080 0 0 0.4 0.4 {}
T {selection by dh} 1540 -1080 0 0 0.4 0.4 {}
T {YP is a fixed level and does not yet follow the present current of S.} 480 -440 0 0 0.3 0.3 {}
N 100 -1000 820 -1000 {lab=VDDC}
N 440 -920 580 -920 {lab=VM}
N 1340 -920 1440 -920 {lab=VH}
N 100 -500 1440 -500 {lab=VSS}
N 280 -890 280 -1000 {lab=VDDC}
N 280 -860 320 -860 {lab=VDDC}
N 240 -860 240 -740 {lab=DH}
N 100 -800 240 -800 {lab=DH}
N 280 -830 280 -770 {lab=YP_DHB}
N 280 -800 340 -800 {lab=YP_DHB}
N 280 -740 320 -740 {lab=VSS}
N 280 -710 280 -500 {lab=VSS}
N 580 -890 580 -920 {lab=VM}
N 580 -860 620 -860 {lab=VH}
N 540 -860 540 -800 {lab=YP_G}
N 540 -800 580 -800 {lab=YP_G}
N 580 -830 580 -630 {lab=YP_G}
N 580 -720 820 -720 {lab=YP_G}
N 580 -600 620 -600 {lab=VSS}
N 580 -570 580 -500 {lab=VSS}
N 820 -950 820 -1000 {lab=VDDC}
N 820 -920 860 -920 {lab=VDDC}
N 820 -890 820 -810 {lab=YP_F}
N 780 -780 780 -840 {lab=YP_F}
N 780 -840 820 -840 {lab=YP_F}
N 820 -780 860 -780 {lab=VSS}
N 820 -750 820 -720 {lab=YP_G}
N 820 -870 1200 -870 {lab=YP_F}
N 1080 -850 1080 -870 {lab=YP_F}
N 1080 -820 1200 -820 {lab=YP_F}
N 1200 -820 1200 -870 {lab=YP_F}
N 1040 -820 1040 -760 {lab=YP_M}
N 1040 -760 1080 -760 {lab=YP_M}
N 1080 -790 1080 -630 {lab=YP_M}
N 1080 -600 1120 -600 {lab=VSS}
N 1080 -570 1080 -500 {lab=VSS}
N 1080 -700 1260 -700 {lab=YP_M}
N 1260 -700 1260 -980 {lab=YP_M}
N 1260 -980 2070 -980 {lab=YP_M}
N 2070 -980 2070 -720 {lab=YP_M}
N 1440 -890 1440 -920 {lab=VH}
N 1440 -860 1480 -860 {lab=VH}
N 1400 -860 1400 -800 {lab=YP_H}
N 1400 -800 1440 -800 {lab=YP_H}
N 1440 -830 1440 -630 {lab=YP_H}
N 1440 -600 1480 -600 {lab=VSS}
N 1440 -570 1440 -500 {lab=VSS}
N 1440 -720 1800 -720 {lab=YP_H}
N 1580 -720 1580 -690 {lab=YP_H}
N 1800 -720 1800 -690 {lab=YP_H}
N 1580 -660 1620 -660 {lab=VSS}
N 1800 -660 1760 -660 {lab=VDDC}
N 1840 -660 1840 -760 {lab=YP_DHB}
N 1840 -760 1920 -760 {lab=YP_DHB}
N 1920 -760 1920 -660 {lab=YP_DHB}
N 1960 -720 2180 -720 {lab=YP_M}
N 1960 -720 1960 -690 {lab=YP_M}
N 2180 -720 2180 -690 {lab=YP_M}
N 1960 -660 2000 -660 {lab=VSS}
N 2180 -660 2140 -660 {lab=VDDC}
N 1580 -630 1580 -600 {lab=YP}
N 1800 -630 1800 -600 {lab=YP}
N 1960 -630 1960 -600 {lab=YP}
N 2180 -630 2180 -600 {lab=YP}
N 1580 -600 2180 -600 {lab=YP}
N 2180 -600 2300 -600 {lab=YP}
C {iopin.sym} 100 -1000 0 1 {name=p1 lab=VDDC}
C {iopin.sym} 440 -920 0 1 {name=p2 lab=VM}
C {iopin.sym} 1340 -920 0 1 {name=p3 lab=VH}
C {iopin.sym} 100 -500 0 1 {name=p4 lab=VSS}
C {ipin.sym} 100 -900 0 0 {name=p5 lab=PB}
C {ipin.sym} 100 -800 0 0 {name=p6 lab=DH}
C {ipin.sym} 100 -600 0 0 {name=p7 lab=NB}
C {opin.sym} 2300 -600 0 0 {name=p8 lab=YP}
C {lab_pin.sym} 320 -860 0 1 {name=l1 lab=VDDC}
C {lab_pin.sym} 320 -740 0 1 {name=l2 lab=VSS}
C {lab_pin.sym} 340 -800 0 1 {name=l3 lab=YP_DHB}
C {lab_pin.sym} 620 -860 0 1 {name=l4 lab=VH}
C {lab_pin.sym} 540 -600 0 0 {name=l5 lab=NB}
C {lab_pin.sym} 620 -600 0 1 {name=l6 lab=VSS}
C {lab_pin.sym} 780 -920 0 0 {name=l7 lab=PB}
C {lab_pin.sym} 860 -920 0 1 {name=l8 lab=VDDC}
C {lab_pin.sym} 860 -780 0 1 {name=l9 lab=VSS}
C {lab_pin.sym} 1040 -600 0 0 {name=l10 lab=NB}
C {lab_pin.sym} 1120 -600 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 1480 -860 0 1 {name=l12 lab=VH}
C {lab_pin.sym} 1400 -600 0 0 {name=l13 lab=NB}
C {lab_pin.sym} 1480 -600 0 1 {name=l14 lab=VSS}
C {lab_pin.sym} 1540 -660 0 0 {name=l15 lab=DH}
C {lab_pin.sym} 1620 -660 0 1 {name=l16 lab=VSS}
C {lab_pin.sym} 1760 -660 0 0 {name=l17 lab=VDDC}
C {lab_pin.sym} 1840 -760 0 0 {name=l18 lab=YP_DHB}
C {lab_pin.sym} 2000 -660 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 2140 -660 0 0 {name=l20 lab=VDDC}
C {lab_pin.sym} 2220 -660 0 1 {name=l21 lab=DH}
C {sky130_fd_pr/pfet_01v8.sym} 260 -860 0 0 {name=XSELP
L=0.15
W=1
nf=1
mult=1
model=pfet_01v8
spiceprefix=""
}
C {sky130_fd_pr/nfet_01v8.sym} 260 -740 0 0 {name=XSELN
L=0.15
W=0.5
nf=1
mult=1
model=nfet_01v8
spiceprefix=""
}
C {sky130_fd_pr/pfet_01v8.sym} 560 -860 0 0 {name=XREPM
L=0.15
W=40
nf=8
mult=1
model=pfet_01v8
spiceprefix=""
}
C {sky130_fd_pr/nfet_01v8.sym} 560 -600 0 0 {name=XREPMSINK
L=1
W=4
nf=2
mult=6
model=nfet_01v8
spiceprefix=""
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 -920 0 0 {name=XREPFSRC
L=0.5
W=4
nf=2
mult=6
model=pfet_01v8_lvt
spiceprefix=""
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 -780 0 0 {name=XREPF
L=0.15
W=2.65
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=""
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1060 -820 0 0 {name=XREPS
L=0.35
W=2.5
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=""
}
C {sky130_fd_pr/nfet_01v8.sym} 1060 -600 0 0 {name=XREPSSINK
L=1
W=4
nf=2
mult=1
model=nfet_01v8
spiceprefix=""
}
C {sky130_fd_pr/pfet_01v8.sym} 1420 -860 0 0 {name=XREPH
L=0.15
W=5
nf=1
mult=1
model=pfet_01v8
spiceprefix=""
}
C {sky130_fd_pr/nfet_01v8.sym} 1420 -600 0 0 {name=XREPHSINK
L=1
W=4
nf=2
mult=2
model=nfet_01v8
spiceprefix=""
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1560 -660 0 0 {name=XYPHN
L=0.15
W=1
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=""
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1820 -660 2 0 {name=XYPHP
L=0.35
W=1
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=""
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1940 -660 0 0 {name=XYPMN
L=0.15
W=1
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=""
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2200 -660 2 0 {name=XYPMP
L=0.35
W=1
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=""
}
