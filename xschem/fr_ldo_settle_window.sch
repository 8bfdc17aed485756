v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 200 170 240 170 {lab=VDDC}
N 200 300 240 300 {lab=VSS}
N 200 0 200 140 {lab=VDDC}
N 200 330 200 500 {lab=VSS}
N 200 200 200 240 {lab=BELOW}
N 200 240 200 270 {lab=BELOW}
N 160 170 160 240 {lab=OHI}
N 160 240 160 300 {lab=OHI}
N 100 240 160 240 {lab=OHI}
N 200 240 260 240 {lab=BELOW}
N 500 170 540 170 {lab=VDDC}
N 500 300 540 300 {lab=VSS}
N 500 0 500 140 {lab=VDDC}
N 500 330 500 500 {lab=VSS}
N 500 200 500 240 {lab=ABOVE_B}
N 500 240 500 270 {lab=ABOVE_B}
N 460 170 460 240 {lab=OLO}
N 460 240 460 300 {lab=OLO}
N 420 240 460 240 {lab=OLO}
N 680 170 720 170 {lab=VDDC}
N 680 300 720 300 {lab=VSS}
N 680 0 680 140 {lab=VDDC}
N 680 330 680 500 {lab=VSS}
N 680 200 680 240 {lab=ABOVE}
N 680 240 680 270 {lab=ABOVE}
N 640 170 640 240 {lab=ABOVE_B}
N 640 240 640 300 {lab=ABOVE_B}
N 500 240 640 240 {lab=ABOVE_B}
N 920 70 960 70 {lab=VDDC}
N 920 0 920 40 {lab=VDDC}
N 1180 70 1220 70 {lab=VDDC}
N 1180 0 1180 40 {lab=VDDC}
N 1400 70 1440 70 {lab=VDDC}
N 1400 0 1400 40 {lab=VDDC}
N 920 220 960 220 {lab=VSS}
N 920 300 960 300 {lab=VSS}
N 920 380 960 380 {lab=VSS}
N 920 100 920 150 {lab=OUT}
N 920 150 920 190 {lab=OUT}
N 1180 100 1180 150 {lab=OUT}
N 1400 100 1400 150 {lab=OUT}
N 920 250 920 270 {lab=OUT_1}
N 920 330 920 350 {lab=OUT_2}
N 920 410 920 500 {lab=VSS}
N 680 240 860 240 {lab=ABOVE}
N 860 240 860 220 {lab=ABOVE}
N 860 220 860 70 {lab=ABOVE}
N 860 70 880 70 {lab=ABOVE}
N 860 220 880 220 {lab=ABOVE}
N 1660 70 1700 70 {lab=VDDC}
N 1660 170 1700 170 {lab=VDDC}
N 1660 310 1700 310 {lab=VSS}
N 1660 0 1660 40 {lab=VDDC}
N 1660 100 1660 140 {lab=DELAY_S}
N 1660 200 1660 240 {lab=DELAY}
N 1660 240 1660 280 {lab=DELAY}
N 1660 340 1660 500 {lab=VSS}
N 920 150 1180 150 {lab=OUT}
N 1180 150 1400 150 {lab=OUT}
N 1400 150 1560 150 {lab=OUT}
N 1560 150 1560 170 {lab=OUT}
N 1560 170 1560 310 {lab=OUT}
N 1560 310 1620 310 {lab=OUT}
N 1560 170 1620 170 {lab=OUT}
N 1860 330 1860 500 {lab=VSS}
N 2060 170 2100 170 {lab=VDDC}
N 2060 300 2100 300 {lab=VSS}
N 2060 0 2060 140 {lab=VDDC}
N 2060 330 2060 500 {lab=VSS}
N 2060 200 2060 240 {lab=DELAY_B}
N 2060 240 2060 270 {lab=DELAY_B}
N 2020 170 2020 240 {lab=DELAY}
N 2020 240 2020 300 {lab=DELAY}
N 1660 240 1860 240 {lab=DELAY}
N 1860 240 1860 270 {lab=DELAY}
N 1860 240 2020 240 {lab=DELAY}
N 2240 170 2280 170 {lab=VDDC}
N 2240 300 2280 300 {lab=VSS}
N 2240 0 2240 140 {lab=VDDC}
N 2240 330 2240 500 {lab=VSS}
N 2240 200 2240 240 {lab=RDY}
N 2240 240 2240 270 {lab=RDY}
N 2200 170 2200 240 {lab=DELAY_B}
N 2200 240 2200 300 {lab=DELAY_B}
N 2060 240 2200 240 {lab=DELAY_B}
N 2240 240 2400 240 {lab=RDY}
N 40 0 200 0 {lab=VDDC}
N 200 0 500 0 {lab=VDDC}
N 500 0 680 0 {lab=VDDC}
N 680 0 920 0 {lab=VDDC}
N 920 0 1180 0 {lab=VDDC}
N 1180 0 1400 0 {lab=VDDC}
N 1400 0 1660 0 {lab=VDDC}
N 1660 0 2060 0 {lab=VDDC}
N 2060 0 2240 0 {lab=VDDC}
N 2240 0 2340 0 {lab=VDDC}
N 40 500 200 500 {lab=VSS}
N 200 500 500 500 {lab=VSS}
N 500 500 680 500 {lab=VSS}
N 680 500 920 500 {lab=VSS}
N 920 500 1660 500 {lab=VSS}
N 1660 500 1860 500 {lab=VSS}
N 1860 500 2060 500 {lab=VSS}
N 2060 500 2240 500 {lab=VSS}
N 2240 500 2340 500 {lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 180 170 0 0 {name=XPBELOW
L=0.15
W=1
nf=1
mult=1
model=pfet_01v8
spiceprefix=""
}
C {sky130_fd_pr/nfet_01v8.sym} 180 300 0 0 {name=XNBELOW
L=0.15
W=0.5
nf=1
mult=1
model=nfet_01v8
spiceprefix=""
}
C {lab_pin.sym} 240 170 0 1 {name=l1 lab=VDDC}
C {lab_pin.sym} 240 300 0 1 {name=l2 lab=VSS}
C {ipin.sym} 100 240 0 0 {name=p3 lab=OHI}
C {lab_pin.sym} 260 240 0 1 {name=l4 lab=BELOW}
C {sky130_fd_pr/pfet_01v8.sym} 480 170 0 0 {name=XPABOVEB
L=0.15
W=1
nf=1
mult=1
model=pfet_01v8
spiceprefix=""
}
C {sky130_fd_pr/nfet_01v8.sym} 480 300 0 0 {name=XNABOVEB
L=0.15
W=0.5
nf=1
mult=1
model=nfet_01v8
spiceprefix=""
}
C {lab_pin.sym} 540 170 0 1 {name=l5 lab=VDDC}
C {lab_pin.sym} 540 300 0 1 {name=l6 lab=VSS}
C {lab_pin.sym} 420 240 0 0 {name=l7 lab=OLO}
C {sky130_fd_pr/pfet_01v8.sym} 660 170 0 0 {name=XPABOVE
L=0.15
W=1
nf=1
mult=1
model=pfet_01v8
spiceprefix=""
}
C {sky130_fd_pr/nfet_01v8.sym} 660 300 0 0 {name=XNABOVE
L=0.15
W=0.5
nf=1
mult=1
model=nfet_01v8
spiceprefix=""
}
C {lab_pin.sym} 720 170 0 1 {name=l8 lab=VDDC}
C {lab_pin.sym} 720 300 0 1 {name=l9 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 900 70 0 0 {name=XPOUT1
L=0.15
W=1
nf=1
mult=1
model=pfet_01v8
spiceprefix=""
}
C {sky130_fd_pr/pfet_01v8.sym} 1160 70 0 0 {name=XPOUT2
L=0.15
W=1
nf=1
mult=1
model=pfet_01v8
spiceprefix=""
}
C {sky130_fd_pr/pfet_01v8.sym} 1380 70 0 0 {name=XPOUT3
L=0.15
W=1
nf=1
mult=1
model=pfet_01v8
spiceprefix=""
}
C {sky130_fd_pr/nfet_01v8.sym} 900 220 0 0 {name=XNOUT1
L=0.15
W=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=""
}
C {sky130_fd_pr/nfet_01v8.sym} 900 300 0 0 {name=XNOUT2
L=0.15
W=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=""
}
C {sky130_fd_pr/nfet_01v8.sym} 900 380 0 0 {name=XNOUT3
L=0.15
W=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=""
}
C {lab_pin.sym} 960 70 0 1 {name=l10 lab=VDDC}
C {lab_pin.sym} 1220 70 0 1 {name=l11 lab=VDDC}
C {lab_pin.sym} 1440 70 0 1 {name=l12 lab=VDDC}
C {lab_pin.sym} 960 220 0 1 {name=l13 lab=VSS}
C {lab_pin.sym} 960 300 0 1 {name=l14 lab=VSS}
C {lab_pin.sym} 960 380 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 1140 70 0 0 {name=l16 lab=BELOW}
C {lab_pin.sym} 1360 70 0 0 {name=l17 lab=EN}
C {lab_pin.sym} 880 300 0 0 {name=l18 lab=BELOW}
C {lab_pin.sym} 880 380 0 0 {name=l19 lab=EN}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1640 70 0 0 {name=XDELAYSRC
L=0.5
W=4
nf=2
mult=1
model=pfet_01v8_lvt
spiceprefix=""
}
C {sky130_fd_pr/pfet_01v8.sym} 1640 170 0 0 {name=XDELAYSW
L=0.15
W=1
nf=1
mult=1
model=pfet_01v8
spiceprefix=""
}
C {sky130_fd_pr/nfet_01v8.sym} 1640 310 0 0 {name=XDELAYCLR
L=0.15
W=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=""
}
C {lab_pin.sym} 1700 70 0 1 {name=l20 lab=VDDC}
C {lab_pin.sym} 1700 170 0 1 {name=l21 lab=VDDC}
C {lab_pin.sym} 1700 310 0 1 {name=l22 lab=VSS}
C {lab_pin.sym} 1620 70 0 0 {name=l23 lab=PB}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1860 300 0 0 {name=CDELAY
model=cap_mim_m3_1
W=5.4
L=5.4
MF=1
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 2040 170 0 0 {name=XPDELAYB
L=0.15
W=1
nf=1
mult=1
model=pfet_01v8
spiceprefix=""
}
C {sky130_fd_pr/nfet_01v8.sym} 2040 300 0 0 {name=XNDELAYB
L=0.15
W=0.5
nf=1
mult=1
model=nfet_01v8
spiceprefix=""
}
C {lab_pin.sym} 2100 170 0 1 {name=l24 lab=VDDC}
C {lab_pin.sym} 2100 300 0 1 {name=l25 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2220 170 0 0 {name=XPRDY
L=0.15
W=2
nf=1
mult=1
model=pfet_01v8
spiceprefix=""
}
C {sky130_fd_pr/nfet_01v8.sym} 2220 300 0 0 {name=XNRDY
L=0.15
W=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=""
}
C {lab_pin.sym} 2280 170 0 1 {name=l26 lab=VDDC}
C {lab_pin.sym} 2280 300 0 1 {name=l27 lab=VSS}
C {opin.sym} 2400 240 0 0 {name=p28 lab=RDY}
C {iopin.sym} 40 0 0 1 {name=p29 lab=VDDC}
C {iopin.sym} 40 500 0 1 {name=p30 lab=VSS}
C {ipin.sym} 100 80 0 0 {name=p31 lab=EN}
C {ipin.sym} 100 120 0 0 {name=p32 lab=OLO}
C {ipin.sym} 100 400 0 0 {name=p33 lab=PB}
T {window} 140 -90 0 0 0.4 0.4 {}
T {delay} 1600 -90 0 0 0.4 0.4 {}
