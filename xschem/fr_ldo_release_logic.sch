v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 320 260 360 260 {lab=VDDC}
N 560 260 600 260 {lab=VDDC}
N 320 430 360 430 {lab=VSS}
N 320 520 360 520 {lab=VSS}
N 320 230 320 0 {lab=VDDC}
N 560 230 560 0 {lab=VDDC}
N 320 290 320 400 {lab=SELB}
N 560 290 560 360 {lab=SELB}
N 320 360 700 360 {lab=SELB}
N 320 460 320 490 {lab=#net1}
N 320 550 320 620 {lab=VSS}
N 180 260 280 260 {lab=EN}
N 180 260 180 430 {lab=EN}
N 180 430 280 430 {lab=EN}
N 100 520 280 520 {lab=PICK}
N 100 520 100 320 {lab=PICK}
N 100 320 440 320 {lab=PICK}
N 440 320 440 260 {lab=PICK}
N 440 260 520 260 {lab=PICK}
N 0 260 180 260 {lab=EN}
N 0 520 100 520 {lab=PICK}
N 820 300 860 300 {lab=VDDC}
N 820 420 860 420 {lab=VSS}
N 820 270 820 0 {lab=VDDC}
N 820 450 820 620 {lab=VSS}
N 820 330 820 390 {lab=SEL}
N 700 300 780 300 {lab=SELB}
N 700 300 700 420 {lab=SELB}
N 700 420 780 420 {lab=SELB}
N 820 360 980 360 {lab=SEL}
N 1020 360 1060 360 {lab=VSS}
N 1260 480 1300 480 {lab=VSS}
N 1020 330 1020 280 {lab=BIAS}
N 1020 280 1320 280 {lab=BIAS}
N 1260 450 1260 280 {lab=BIAS}
N 1020 390 1020 440 {lab=IBN}
N 1020 440 960 440 {lab=IBN}
N 1140 480 1220 480 {lab=SELB}
N 1260 510 1260 620 {lab=VSS}
N 1700 100 1740 100 {lab=VDDC}
N 1700 200 1740 200 {lab=VDDC}
N 1700 300 1740 300 {lab=VDDC}
N 1700 480 1740 480 {lab=VSS}
N 1940 480 1980 480 {lab=VSS}
N 2180 480 2220 480 {lab=VSS}
N 1700 70 1700 0 {lab=VDDC}
N 1700 130 1700 170 {lab=#net2}
N 1700 230 1700 270 {lab=#net3}
N 1700 330 1700 450 {lab=HOLD}
N 1700 360 2300 360 {lab=HOLD}
N 1940 450 1940 360 {lab=HOLD}
N 2180 450 2180 360 {lab=HOLD}
N 1700 510 1700 620 {lab=VSS}
N 1940 510 1940 620 {lab=VSS}
N 2180 510 2180 620 {lab=VSS}
N 1400 100 1660 100 {lab=SELB}
N 1400 100 1400 480 {lab=SELB}
N 1400 480 1660 480 {lab=SELB}
N 1480 200 1660 200 {lab=REL}
N 1480 200 1480 420 {lab=REL}
N 1480 420 1820 420 {lab=REL}
N 1820 420 1820 480 {lab=REL}
N 1820 480 1900 480 {lab=REL}
N 1560 300 1660 300 {lab=SOFF}
N 1560 300 1560 400 {lab=SOFF}
N 1560 400 2060 400 {lab=SOFF}
N 2060 400 2060 480 {lab=SOFF}
N 2060 480 2140 480 {lab=SOFF}
N 2420 300 2460 300 {lab=VDDC}
N 2420 420 2460 420 {lab=VSS}
N 2420 270 2420 0 {lab=VDDC}
N 2420 450 2420 620 {lab=VSS}
N 2420 330 2420 390 {lab=HOLDB}
N 2300 300 2380 300 {lab=HOLD}
N 2300 300 2300 420 {lab=HOLD}
N 2300 420 2380 420 {lab=HOLD}
N 2420 360 2480 360 {lab=HOLDB}
N 2940 100 2980 100 {lab=VDDC}
N 2940 200 2980 200 {lab=VDDC}
N 2940 300 2980 300 {lab=VDDC}
N 2940 480 2980 480 {lab=VSS}
N 3180 480 3220 480 {lab=VSS}
N 3420 480 3460 480 {lab=VSS}
N 2940 70 2940 0 {lab=VDDC}
N 2940 130 2940 170 {lab=#net4}
N 2940 230 2940 270 {lab=#net5}
N 2940 330 2940 450 {lab=ACT}
N 2940 360 3540 360 {lab=ACT}
N 3180 450 3180 360 {lab=ACT}
N 3420 450 3420 360 {lab=ACT}
N 2940 510 2940 620 {lab=VSS}
N 3180 510 3180 620 {lab=VSS}
N 3420 510 3420 620 {lab=VSS}
N 2640 100 2900 100 {lab=SELB}
N 2640 100 2640 480 {lab=SELB}
N 2640 480 2900 480 {lab=SELB}
N 2720 200 2900 200 {lab=RELB}
N 2720 200 2720 420 {lab=RELB}
N 2720 420 3060 420 {lab=RELB}
N 3060 420 3060 480 {lab=RELB}
N 3060 480 3140 480 {lab=RELB}
N 2800 300 2900 300 {lab=SOFF}
N 2800 300 2800 400 {lab=SOFF}
N 2800 400 3300 400 {lab=SOFF}
N 3300 400 3300 480 {lab=SOFF}
N 3300 480 3380 480 {lab=SOFF}
N 3660 300 3700 300 {lab=VDDC}
N 3660 420 3700 420 {lab=VSS}
N 3660 270 3660 0 {lab=VDDC}
N 3660 450 3660 620 {lab=VSS}
N 3660 330 3660 390 {lab=ACTB}
N 3540 300 3620 300 {lab=ACT}
N 3540 300 3540 420 {lab=ACT}
N 3540 420 3620 420 {lab=ACT}
N 3660 360 3720 360 {lab=ACTB}
N 4060 260 4100 260 {lab=VDDC}
N 4300 260 4340 260 {lab=VDDC}
N 4060 430 4100 430 {lab=VSS}
N 4060 520 4100 520 {lab=VSS}
N 4060 230 4060 0 {lab=VDDC}
N 4300 230 4300 0 {lab=VDDC}
N 4060 290 4060 400 {lab=OFFB}
N 4300 290 4300 360 {lab=OFFB}
N 4060 360 4520 360 {lab=OFFB}
N 4060 460 4060 490 {lab=#net6}
N 4060 550 4060 620 {lab=VSS}
N 3920 260 4020 260 {lab=SEL}
N 3920 260 3920 430 {lab=SEL}
N 3920 430 4020 430 {lab=SEL}
N 3840 520 4020 520 {lab=SOFF}
N 3840 520 3840 320 {lab=SOFF}
N 3840 320 4180 320 {lab=SOFF}
N 4180 320 4180 260 {lab=SOFF}
N 4180 260 4260 260 {lab=SOFF}
N -40 0 4520 0 {lab=VDDC}
N -40 620 4520 620 {lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 300 260 0 0 {name=XSELECT_PA
L=0.25
W=1
nf=1
mult=1
model=pfet_01v8
spiceprefix=""
}
C {lab_pin.sym} 360 260 0 1 {name=l1 lab=VDDC}
C {sky130_fd_pr/pfet_01v8.sym} 540 260 0 0 {name=XSELECT_PB
L=0.25
W=1
nf=1
mult=1
model=pfet_01v8
spiceprefix=""
}
C {lab_pin.sym} 600 260 0 1 {name=l2 lab=VDDC}
C {sky130_fd_pr/nfet_01v8.sym} 300 430 0 0 {name=XSELECT_NA
L=0.25
W=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=""
}
C {lab_pin.sym} 360 430 0 1 {name=l3 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 520 0 0 {name=XSELECT_NB
L=0.25
W=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=""
}
C {lab_pin.sym} 360 520 0 1 {name=l4 lab=VSS}
C {ipin.sym} 0 260 0 0 {name=p1 lab=EN}
C {ipin.sym} 0 520 0 0 {name=p2 lab=PICK}
C {ipin.sym} 0 340 0 0 {name=p3 lab=REL}
C {ipin.sym} 0 380 0 0 {name=p4 lab=RELB}
C {ipin.sym} 0 420 0 0 {name=p5 lab=SOFF}
C {ipin.sym} 0 460 0 0 {name=p6 lab=IBN}
C {lab_wire.sym} 660 360 0 0 {name=l5 lab=SELB}
C {sky130_fd_pr/pfet_01v8.sym} 800 300 0 0 {name=XSELECT_INV_P
L=0.25
W=1
nf=1
mult=1
model=pfet_01v8
spiceprefix=""
}
C {lab_pin.sym} 860 300 0 1 {name=l6 lab=VDDC}
C {sky130_fd_pr/nfet_01v8.sym} 800 420 0 0 {name=XSELECT_INV_N
L=0.25
W=0.5
nf=1
mult=1
model=nfet_01v8
spiceprefix=""
}
C {lab_pin.sym} 860 420 0 1 {name=l7 lab=VSS}
C {lab_wire.sym} 920 360 0 0 {name=l8 lab=SEL}
C {sky130_fd_pr/nfet_01v8.sym} 1000 360 0 0 {name=XBIAS_ON
L=0.15
W=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=""
}
C {lab_pin.sym} 1060 360 0 1 {name=l9 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1240 480 0 0 {name=XBIAS_OFF
L=0.15
W=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=""
}
C {lab_pin.sym} 1300 480 0 1 {name=l10 lab=VSS}
C {lab_pin.sym} 1320 280 0 1 {name=l11 lab=BIAS}
C {lab_pin.sym} 960 440 0 0 {name=l12 lab=IBN}
C {lab_pin.sym} 1140 480 0 0 {name=l13 lab=SELB}
C {sky130_fd_pr/pfet_01v8.sym} 1680 100 0 0 {name=XHOLD_GATE_PA
L=0.25
W=2
nf=1
mult=1
model=pfet_01v8
spiceprefix=""
}
C {lab_pin.sym} 1740 100 0 1 {name=l14 lab=VDDC}
C {sky130_fd_pr/pfet_01v8.sym} 1680 200 0 0 {name=XHOLD_GATE_PB
L=0.25
W=2
nf=1
mult=1
model=pfet_01v8
spiceprefix=""
}
C {lab_pin.sym} 1740 200 0 1 {name=l15 lab=VDDC}
C {sky130_fd_pr/pfet_01v8.sym} 1680 300 0 0 {name=XHOLD_GATE_PC
L=0.25
W=2
nf=1
mult=1
model=pfet_01v8
spiceprefix=""
}
C {lab_pin.sym} 1740 300 0 1 {name=l16 lab=VDDC}
C {sky130_fd_pr/nfet_01v8.sym} 1680 480 0 0 {name=XHOLD_GATE_NA
L=0.25
W=0.5
nf=1
mult=1
model=nfet_01v8
spiceprefix=""
}
C {lab_pin.sym} 1740 480 0 1 {name=l17 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1920 480 0 0 {name=XHOLD_GATE_NB
L=0.25
W=0.5
nf=1
mult=1
model=nfet_01v8
spiceprefix=""
}
C {lab_pin.sym} 1980 480 0 1 {name=l18 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2160 480 0 0 {name=XHOLD_GATE_NC
L=0.25
W=0.5
nf=1
mult=1
model=nfet_01v8
spiceprefix=""
}
C {lab_pin.sym} 2220 480 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 1400 100 0 0 {name=l20 lab=SELB}
C {lab_pin.sym} 1480 200 0 0 {name=l21 lab=REL}
C {lab_pin.sym} 1560 300 0 0 {name=l22 lab=SOFF}
C {lab_wire.sym} 2260 360 0 0 {name=l23 lab=HOLD}
C {sky130_fd_pr/pfet_01v8.sym} 2400 300 0 0 {name=XHOLD_INV_P
L=0.25
W=1
nf=1
mult=1
model=pfet_01v8
spiceprefix=""
}
C {lab_pin.sym} 2460 300 0 1 {name=l24 lab=VDDC}
C {sky130_fd_pr/nfet_01v8.sym} 2400 420 0 0 {name=XHOLD_INV_N
L=0.25
W=0.5
nf=1
mult=1
model=nfet_01v8
spiceprefix=""
}
C {lab_pin.sym} 2460 420 0 1 {name=l25 lab=VSS}
C {lab_pin.sym} 2480 360 0 1 {name=l26 lab=HOLDB}
C {sky130_fd_pr/pfet_01v8.sym} 2920 100 0 0 {name=XACTIVE_GATE_PA
L=0.25
W=2
nf=1
mult=1
model=pfet_01v8
spiceprefix=""
}
C {lab_pin.sym} 2980 100 0 1 {name=l27 lab=VDDC}
C {sky130_fd_pr/pfet_01v8.sym} 2920 200 0 0 {name=XACTIVE_GATE_PB
L=0.25
W=2
nf=1
mult=1
model=pfet_01v8
spiceprefix=""
}
C {lab_pin.sym} 2980 200 0 1 {name=l28 lab=VDDC}
C {sky130_fd_pr/pfet_01v8.sym} 2920 300 0 0 {name=XACTIVE_GATE_PC
L=0.25
W=2
nf=1
mult=1
model=pfet_01v8
spiceprefix=""
}
C {lab_pin.sym} 2980 300 0 1 {name=l29 lab=VDDC}
C {sky130_fd_pr/nfet_01v8.sym} 2920 480 0 0 {name=XACTIVE_GATE_NA
L=0.25
W=0.5
nf=1
mult=1
model=nfet_01v8
spiceprefix=""
}
C {lab_pin.sym} 2980 480 0 1 {name=l30 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3160 480 0 0 {name=XACTIVE_GATE_NB
L=0.25
W=0.5
nf=1
mult=1
model=nfet_01v8
spiceprefix=""
}
C {lab_pin.sym} 3220 480 0 1 {name=l31 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3400 480 0 0 {name=XACTIVE_GATE_NC
L=0.25
W=0.5
nf=1
mult=1
model=nfet_01v8
spiceprefix=""
}
C {lab_pin.sym} 3460 480 0 1 {name=l32 lab=VSS}
C {lab_pin.sym} 2640 100 0 0 {name=l33 lab=SELB}
C {lab_pin.sym} 2720 200 0 0 {name=l34 lab=RELB}
C {lab_pin.sym} 2800 300 0 0 {name=l35 lab=SOFF}
C {lab_wire.sym} 3500 360 0 0 {name=l36 lab=ACT}
C {sky130_fd_pr/pfet_01v8.sym} 3640 300 0 0 {name=XACTIVE_INV_P
L=0.25
W=1
nf=1
mult=1
model=pfet_01v8
spiceprefix=""
}
C {lab_pin.sym} 3700 300 0 1 {name=l37 lab=VDDC}
C {sky130_fd_pr/nfet_01v8.sym} 3640 420 0 0 {name=XACTIVE_INV_N
L=0.25
W=0.5
nf=1
mult=1
model=nfet_01v8
spiceprefix=""
}
C {lab_pin.sym} 3700 420 0 1 {name=l38 lab=VSS}
C {lab_pin.sym} 3720 360 0 1 {name=l39 lab=ACTB}
C {sky130_fd_pr/pfet_01v8.sym} 4040 260 0 0 {name=XOFF_GATE_PA
L=0.25
W=1
nf=1
mult=1
model=pfet_01v8
spiceprefix=""
}
C {lab_pin.sym} 4100 260 0 1 {name=l40 lab=VDDC}
C {sky130_fd_pr/pfet_01v8.sym} 4280 260 0 0 {name=XOFF_GATE_PB
L=0.25
W=1
nf=1
mult=1
model=pfet_01v8
spiceprefix=""
}
C {lab_pin.sym} 4340 260 0 1 {name=l41 lab=VDDC}
C {sky130_fd_pr/nfet_01v8.sym} 4040 430 0 0 {name=XOFF_GATE_NA
L=0.25
W=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=""
}
C {lab_pin.sym} 4100 430 0 1 {name=l42 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 4040 520 0 0 {name=XOFF_GATE_NB
L=0.25
W=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=""
}
C {lab_pin.sym} 4100 520 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 3920 260 0 0 {name=l44 lab=SEL}
C {lab_pin.sym} 3840 520 0 0 {name=l45 lab=SOFF}
C {opin.sym} 4520 120 0 0 {name=p7 lab=SEL}
C {opin.sym} 4520 160 0 0 {name=p8 lab=BIAS}
C {opin.sym} 4520 200 0 0 {name=p9 lab=HOLD}
C {opin.sym} 4520 240 0 0 {name=p10 lab=HOLDB}
C {opin.sym} 4520 280 0 0 {name=p11 lab=ACT}
C {opin.sym} 4520 320 0 0 {name=p12 lab=ACTB}
C {opin.sym} 4520 360 0 0 {name=p13 lab=OFFB}
C {iopin.sym} -40 0 0 1 {name=p14 lab=VDDC}
C {iopin.sym} -40 620 0 1 {name=p15 lab=VSS}
T {select: SEL = EN & PICK} 160 -80 0 0 0.4 0.4 {}
T {bias switch: SEL ? IBN : VSS} 960 -80 0 0 0.4 0.4 {}
T {hold: HOLD = SEL & !REL & !SOFF} 1380 -80 0 0 0.4 0.4 {}
T {active: ACT = SEL & REL & !SOFF} 2620 -80 0 0 0.4 0.4 {}
T {off: OFFB = !(SEL & SOFF)} 3820 -80 0 0 0.4 0.4 {}
