v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {input inverters} 100 -660 0 0 0.4 0.4 {}
T {PRON = EN and PRE} 880 -660 0 0 0.4 0.4 {}
T {PSN = PRE nor PSET} 1600 -660 0 0 0.4 0.4 {}
T {HOLD = EN and not PSN} 2060 -660 0 0 0.4 0.4 {}
T {RUN = EN and not HOLD} 2780 -660 0 0 0.4 0.4 {}
T {SELM = EN and not DH} 3500 -660 0 0 0.4 0.4 {}
T {SELH = EN and DH} 4220 -660 0 0 0.4 0.4 {}
N 220 -600 220 -570 {lab=VDDC}
N 220 -570 220 -540 {lab=VDDC}
N 220 -230 220 -180 {lab=VSS}
N 220 -260 220 -230 {lab=VSS}
N 180 -540 180 -260 {lab=EN}
N 220 -510 220 -290 {lab=ENB}
N 0 -370 180 -370 {lab=EN}
N 220 -370 280 -370 {lab=ENB}
N 480 -600 480 -570 {lab=VDDC}
N 480 -570 480 -540 {lab=VDDC}
N 480 -230 480 -180 {lab=VSS}
N 480 -260 480 -230 {lab=VSS}
N 440 -540 440 -260 {lab=DH}
N 480 -510 480 -290 {lab=DHB}
N 400 -370 440 -370 {lab=DH}
N 480 -370 540 -370 {lab=DHB}
N 740 -600 740 -570 {lab=VDDC}
N 740 -570 740 -540 {lab=VDDC}
N 740 -230 740 -180 {lab=VSS}
N 740 -260 740 -230 {lab=VSS}
N 700 -540 700 -260 {lab=PRE}
N 740 -510 740 -290 {lab=#net1}
N 660 -370 700 -370 {lab=PRE}
N 1100 -600 1100 -570 {lab=VDDC}
N 1100 -570 1100 -540 {lab=VDDC}
N 1100 -460 1200 -460 {lab=VDDC}
N 1200 -600 1200 -460 {lab=VDDC}
N 1100 -230 1100 -180 {lab=VSS}
N 1100 -260 1100 -230 {lab=VSS}
N 920 -230 920 -180 {lab=VSS}
N 920 -260 920 -230 {lab=VSS}
N 1100 -510 1100 -490 {lab=#net2}
N 1100 -430 1100 -290 {lab=#net3}
N 920 -290 1100 -290 {lab=#net3}
N 880 -460 1060 -460 {lab=#net1}
N 880 -460 880 -260 {lab=#net1}
N 740 -370 880 -370 {lab=#net1}
N 1300 -600 1300 -570 {lab=VDDC}
N 1300 -570 1300 -540 {lab=VDDC}
N 1300 -230 1300 -180 {lab=VSS}
N 1300 -260 1300 -230 {lab=VSS}
N 1260 -540 1260 -260 {lab=#net3}
N 1300 -510 1300 -290 {lab=PRONB}
N 1100 -370 1260 -370 {lab=#net3}
N 1300 -370 1360 -370 {lab=PRONB}
N 1820 -600 1820 -570 {lab=VDDC}
N 1820 -570 1820 -540 {lab=VDDC}
N 1820 -460 1920 -460 {lab=VDDC}
N 1920 -600 1920 -460 {lab=VDDC}
N 1820 -230 1820 -180 {lab=VSS}
N 1820 -260 1820 -230 {lab=VSS}
N 1640 -230 1640 -180 {lab=VSS}
N 1640 -260 1640 -230 {lab=VSS}
N 1820 -510 1820 -490 {lab=#net4}
N 1820 -430 1820 -290 {lab=#net5}
N 1640 -290 1820 -290 {lab=#net5}
N 1600 -460 1780 -460 {lab=PSET}
N 1600 -460 1600 -260 {lab=PSET}
N 1560 -370 1600 -370 {lab=PSET}
N 2280 -600 2280 -570 {lab=VDDC}
N 2280 -570 2280 -540 {lab=VDDC}
N 2280 -460 2380 -460 {lab=VDDC}
N 2380 -600 2380 -460 {lab=VDDC}
N 2280 -230 2280 -180 {lab=VSS}
N 2280 -260 2280 -230 {lab=VSS}
N 2100 -230 2100 -180 {lab=VSS}
N 2100 -260 2100 -230 {lab=VSS}
N 2280 -510 2280 -490 {lab=#net6}
N 2280 -430 2280 -290 {lab=HOLD}
N 2100 -290 2280 -290 {lab=HOLD}
N 2060 -460 2240 -460 {lab=#net5}
N 2060 -460 2060 -260 {lab=#net5}
N 1820 -370 2060 -370 {lab=#net5}
N 2480 -600 2480 -570 {lab=VDDC}
N 2480 -570 2480 -540 {lab=VDDC}
N 2480 -230 2480 -180 {lab=VSS}
N 2480 -260 2480 -230 {lab=VSS}
N 2440 -540 2440 -260 {lab=HOLD}
N 2480 -510 2480 -290 {lab=HOLDB}
N 2280 -370 2440 -370 {lab=HOLD}
N 2480 -370 2540 -370 {lab=HOLDB}
N 2340 -410 2340 -370 {lab=HOLD}
N 3000 -600 3000 -570 {lab=VDDC}
N 3000 -570 3000 -540 {lab=VDDC}
N 3000 -460 3100 -460 {lab=VDDC}
N 3100 -600 3100 -460 {lab=VDDC}
N 3000 -230 3000 -180 {lab=VSS}
N 3000 -260 3000 -230 {lab=VSS}
N 2820 -230 2820 -180 {lab=VSS}
N 2820 -260 2820 -230 {lab=VSS}
N 3000 -510 3000 -490 {lab=#net7}
N 3000 -430 3000 -290 {lab=#net8}
N 2820 -290 3000 -290 {lab=#net8}
N 2780 -460 2960 -460 {lab=HOLD}
N 2780 -460 2780 -260 {lab=HOLD}
N 2740 -370 2780 -370 {lab=HOLD}
N 3200 -600 3200 -570 {lab=VDDC}
N 3200 -570 3200 -540 {lab=VDDC}
N 3200 -230 3200 -180 {lab=VSS}
N 3200 -260 3200 -230 {lab=VSS}
N 3160 -540 3160 -260 {lab=#net8}
N 3200 -510 3200 -290 {lab=RUNB}
N 3000 -370 3160 -370 {lab=#net8}
N 3200 -370 3260 -370 {lab=RUNB}
N 3720 -600 3720 -570 {lab=VDDC}
N 3720 -570 3720 -540 {lab=VDDC}
N 3720 -460 3820 -460 {lab=VDDC}
N 3820 -600 3820 -460 {lab=VDDC}
N 3720 -230 3720 -180 {lab=VSS}
N 3720 -260 3720 -230 {lab=VSS}
N 3540 -230 3540 -180 {lab=VSS}
N 3540 -260 3540 -230 {lab=VSS}
N 3720 -510 3720 -490 {lab=#net9}
N 3720 -430 3720 -290 {lab=SELM}
N 3540 -290 3720 -290 {lab=SELM}
N 3500 -460 3680 -460 {lab=DH}
N 3500 -460 3500 -260 {lab=DH}
N 3460 -370 3500 -370 {lab=DH}
N 3920 -600 3920 -570 {lab=VDDC}
N 3920 -570 3920 -540 {lab=VDDC}
N 3920 -230 3920 -180 {lab=VSS}
N 3920 -260 3920 -230 {lab=VSS}
N 3880 -540 3880 -260 {lab=SELM}
N 3920 -510 3920 -290 {lab=SELMB}
N 3720 -370 3880 -370 {lab=SELM}
N 3920 -370 3980 -370 {lab=SELMB}
N 3780 -410 3780 -370 {lab=SELM}
N 4440 -600 4440 -570 {lab=VDDC}
N 4440 -570 4440 -540 {lab=VDDC}
N 4440 -460 4540 -460 {lab=VDDC}
N 4540 -600 4540 -460 {lab=VDDC}
N 4440 -230 4440 -180 {lab=VSS}
N 4440 -260 4440 -230 {lab=VSS}
N 4260 -230 4260 -180 {lab=VSS}
N 4260 -260 4260 -230 {lab=VSS}
N 4440 -510 4440 -490 {lab=#net10}
N 4440 -430 4440 -290 {lab=SELH}
N 4260 -290 4440 -290 {lab=SELH}
N 4220 -460 4400 -460 {lab=DHB}
N 4220 -460 4220 -260 {lab=DHB}
N 4180 -370 4220 -370 {lab=DHB}
N 4640 -600 4640 -570 {lab=VDDC}
N 4640 -570 4640 -540 {lab=VDDC}
N 4640 -230 4640 -180 {lab=VSS}
N 4640 -260 4640 -230 {lab=VSS}
N 4600 -540 4600 -260 {lab=SELH}
N 4640 -510 4640 -290 {lab=SELHB}
N 4440 -370 4600 -370 {lab=SELH}
N 4640 -370 4700 -370 {lab=SELHB}
N 4500 -410 4500 -370 {lab=SELH}
N -40 -600 4740 -600 {lab=VDDC}
N -40 -180 4740 -180 {lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 200 -540 0 0 {name=XPENB
L=0.15
W=1
nf=1
mult=1
model=pfet_01v8
spiceprefix=""
}
C {sky130_fd_pr/nfet_01v8.sym} 200 -260 0 0 {name=XNENB
L=0.15
W=0.5
nf=1
mult=1
model=nfet_01v8
spiceprefix=""
}
C {ipin.sym} 0 -370 0 0 {name=p1 lab=EN}
C {lab_pin.sym} 280 -370 0 1 {name=l2 lab=ENB}
C {sky130_fd_pr/pfet_01v8.sym} 460 -540 0 0 {name=XPDHB
L=0.15
W=1
nf=1
mult=1
model=pfet_01v8
spiceprefix=""
}
C {sky130_fd_pr/nfet_01v8.sym} 460 -260 0 0 {name=XNDHB
L=0.15
W=0.5
nf=1
mult=1
model=nfet_01v8
spiceprefix=""
}
C {lab_pin.sym} 400 -370 0 0 {name=l3 lab=DH}
C {lab_pin.sym} 540 -370 0 1 {name=l4 lab=DHB}
C {sky130_fd_pr/pfet_01v8.sym} 720 -540 0 0 {name=XPPREB
L=0.15
W=1
nf=1
mult=1
model=pfet_01v8
spiceprefix=""
}
C {sky130_fd_pr/nfet_01v8.sym} 720 -260 0 0 {name=XNPREB
L=0.15
W=0.5
nf=1
mult=1
model=nfet_01v8
spiceprefix=""
}
C {lab_pin.sym} 660 -370 0 0 {name=l5 lab=PRE}
C {sky130_fd_pr/pfet_01v8.sym} 1080 -540 0 0 {name=XPAPRON
L=0.15
W=2
nf=1
mult=1
model=pfet_01v8
spiceprefix=""
}
C {sky130_fd_pr/pfet_01v8.sym} 1080 -460 0 0 {name=XPBPRON
L=0.15
W=2
nf=1
mult=1
model=pfet_01v8
spiceprefix=""
}
C {sky130_fd_pr/nfet_01v8.sym} 1080 -260 0 0 {name=XNAPRON
L=0.15
W=0.5
nf=1
mult=1
model=nfet_01v8
spiceprefix=""
}
C {sky130_fd_pr/nfet_01v8.sym} 900 -260 0 0 {name=XNBPRON
L=0.15
W=0.5
nf=1
mult=1
model=nfet_01v8
spiceprefix=""
}
C {lab_pin.sym} 1060 -540 0 0 {name=l6 lab=ENB}
C {lab_pin.sym} 1060 -260 0 0 {name=l7 lab=ENB}
C {sky130_fd_pr/pfet_01v8.sym} 1280 -540 0 0 {name=XPPRONB
L=0.15
W=1
nf=1
mult=1
model=pfet_01v8
spiceprefix=""
}
C {sky130_fd_pr/nfet_01v8.sym} 1280 -260 0 0 {name=XNPRONB
L=0.15
W=0.5
nf=1
mult=1
model=nfet_01v8
spiceprefix=""
}
C {lab_pin.sym} 1360 -370 0 1 {name=l8 lab=PRONB}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -540 0 0 {name=XPAPSN
L=0.15
W=2
nf=1
mult=1
model=pfet_01v8
spiceprefix=""
}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -460 0 0 {name=XPBPSN
L=0.15
W=2
nf=1
mult=1
model=pfet_01v8
spiceprefix=""
}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -260 0 0 {name=XNAPSN
L=0.15
W=0.5
nf=1
mult=1
model=nfet_01v8
spiceprefix=""
}
C {sky130_fd_pr/nfet_01v8.sym} 1620 -260 0 0 {name=XNBPSN
L=0.15
W=0.5
nf=1
mult=1
model=nfet_01v8
spiceprefix=""
}
C {lab_pin.sym} 1780 -540 0 0 {name=l9 lab=PRE}
C {lab_pin.sym} 1780 -260 0 0 {name=l10 lab=PRE}
C {lab_pin.sym} 1560 -370 0 0 {name=l11 lab=PSET}
C {sky130_fd_pr/pfet_01v8.sym} 2260 -540 0 0 {name=XPAHOLD
L=0.15
W=2
nf=1
mult=1
model=pfet_01v8
spiceprefix=""
}
C {sky130_fd_pr/pfet_01v8.sym} 2260 -460 0 0 {name=XPBHOLD
L=0.15
W=2
nf=1
mult=1
model=pfet_01v8
spiceprefix=""
}
C {sky130_fd_pr/nfet_01v8.sym} 2260 -260 0 0 {name=XNAHOLD
L=0.15
W=0.5
nf=1
mult=1
model=nfet_01v8
spiceprefix=""
}
C {sky130_fd_pr/nfet_01v8.sym} 2080 -260 0 0 {name=XNBHOLD
L=0.15
W=0.5
nf=1
mult=1
model=nfet_01v8
spiceprefix=""
}
C {lab_pin.sym} 2240 -540 0 0 {name=l12 lab=ENB}
C {lab_pin.sym} 2240 -260 0 0 {name=l13 lab=ENB}
C {sky130_fd_pr/pfet_01v8.sym} 2460 -540 0 0 {name=XPHOLDB
L=0.15
W=1
nf=1
mult=1
model=pfet_01v8
spiceprefix=""
}
C {sky130_fd_pr/nfet_01v8.sym} 2460 -260 0 0 {name=XNHOLDB
L=0.15
W=0.5
nf=1
mult=1
model=nfet_01v8
spiceprefix=""
}
C {lab_pin.sym} 2540 -370 0 1 {name=l14 lab=HOLDB}
C {lab_pin.sym} 2340 -410 0 1 {name=l15 lab=HOLD}
C {sky130_fd_pr/pfet_01v8.sym} 2980 -540 0 0 {name=XPARUN
L=0.15
W=2
nf=1
mult=1
model=pfet_01v8
spiceprefix=""
}
C {sky130_fd_pr/pfet_01v8.sym} 2980 -460 0 0 {name=XPBRUN
L=0.15
W=2
nf=1
mult=1
model=pfet_01v8
spiceprefix=""
}
C {sky130_fd_pr/nfet_01v8.sym} 2980 -260 0 0 {name=XNARUN
L=0.15
W=0.5
nf=1
mult=1
model=nfet_01v8
spiceprefix=""
}
C {sky130_fd_pr/nfet_01v8.sym} 2800 -260 0 0 {name=XNBRUN
L=0.15
W=0.5
nf=1
mult=1
model=nfet_01v8
spiceprefix=""
}
C {lab_pin.sym} 2960 -540 0 0 {name=l16 lab=ENB}
C {lab_pin.sym} 2960 -260 0 0 {name=l17 lab=ENB}
C {lab_pin.sym} 2740 -370 0 0 {name=l18 lab=HOLD}
C {sky130_fd_pr/pfet_01v8.sym} 3180 -540 0 0 {name=XPRUNB
L=0.15
W=1
nf=1
mult=1
model=pfet_01v8
spiceprefix=""
}
C {sky130_fd_pr/nfet_01v8.sym} 3180 -260 0 0 {name=XNRUNB
L=0.15
W=0.5
nf=1
mult=1
model=nfet_01v8
spiceprefix=""
}
C {lab_pin.sym} 3260 -370 0 1 {name=l19 lab=RUNB}
C {sky130_fd_pr/pfet_01v8.sym} 3700 -540 0 0 {name=XPASELM
L=0.15
W=2
nf=1
mult=1
model=pfet_01v8
spiceprefix=""
}
C {sky130_fd_pr/pfet_01v8.sym} 3700 -460 0 0 {name=XPBSELM
L=0.15
W=2
nf=1
mult=1
model=pfet_01v8
spiceprefix=""
}
C {sky130_fd_pr/nfet_01v8.sym} 3700 -260 0 0 {name=XNASELM
L=0.15
W=0.5
nf=1
mult=1
model=nfet_01v8
spiceprefix=""
}
C {sky130_fd_pr/nfet_01v8.sym} 3520 -260 0 0 {name=XNBSELM
L=0.15
W=0.5
nf=1
mult=1
model=nfet_01v8
spiceprefix=""
}
C {lab_pin.sym} 3680 -540 0 0 {name=l20 lab=ENB}
C {lab_pin.sym} 3680 -260 0 0 {name=l21 lab=ENB}
C {lab_pin.sym} 3460 -370 0 0 {name=l22 lab=DH}
C {sky130_fd_pr/pfet_01v8.sym} 3900 -540 0 0 {name=XPSELMB
L=0.15
W=1
nf=1
mult=1
model=pfet_01v8
spiceprefix=""
}
C {sky130_fd_pr/nfet_01v8.sym} 3900 -260 0 0 {name=XNSELMB
L=0.15
W=0.5
nf=1
mult=1
model=nfet_01v8
spiceprefix=""
}
C {lab_pin.sym} 3980 -370 0 1 {name=l23 lab=SELMB}
C {lab_pin.sym} 3780 -410 0 1 {name=l24 lab=SELM}
C {sky130_fd_pr/pfet_01v8.sym} 4420 -540 0 0 {name=XPASELH
L=0.15
W=2
nf=1
mult=1
model=pfet_01v8
spiceprefix=""
}
C {sky130_fd_pr/pfet_01v8.sym} 4420 -460 0 0 {name=XPBSELH
L=0.15
W=2
nf=1
mult=1
model=pfet_01v8
spiceprefix=""
}
C {sky130_fd_pr/nfet_01v8.sym} 4420 -260 0 0 {name=XNASELH
L=0.15
W=0.5
nf=1
mult=1
model=nfet_01v8
spiceprefix=""
}
C {sky130_fd_pr/nfet_01v8.sym} 4240 -260 0 0 {name=XNBSELH
L=0.15
W=0.5
nf=1
mult=1
model=nfet_01v8
spiceprefix=""
}
C {lab_pin.sym} 4400 -540 0 0 {name=l25 lab=ENB}
C {lab_pin.sym} 4400 -260 0 0 {name=l26 lab=ENB}
C {lab_pin.sym} 4180 -370 0 0 {name=l27 lab=DHB}
C {sky130_fd_pr/pfet_01v8.sym} 4620 -540 0 0 {name=XPSELHB
L=0.15
W=1
nf=1
mult=1
model=pfet_01v8
spiceprefix=""
}
C {sky130_fd_pr/nfet_01v8.sym} 4620 -260 0 0 {name=XNSELHB
L=0.15
W=0.5
nf=1
mult=1
model=nfet_01v8
spiceprefix=""
}
C {lab_pin.sym} 4700 -370 0 1 {name=l28 lab=SELHB}
C {lab_pin.sym} 4500 -410 0 1 {name=l29 lab=SELH}
C {iopin.sym} -40 -600 0 1 {name=p30 lab=VDDC}
C {iopin.sym} -40 -180 0 1 {name=p31 lab=VSS}
C {ipin.sym} 0 -330 0 0 {name=p32 lab=DH}
C {ipin.sym} 0 -290 0 0 {name=p33 lab=PRE}
C {ipin.sym} 0 -250 0 0 {name=p34 lab=PSET}
C {opin.sym} 4820 -540 0 0 {name=p35 lab=ENB}
C {opin.sym} 4820 -510 0 0 {name=p36 lab=DHB}
C {opin.sym} 4820 -480 0 0 {name=p37 lab=PRONB}
C {opin.sym} 4820 -450 0 0 {name=p38 lab=HOLD}
C {opin.sym} 4820 -420 0 0 {name=p39 lab=HOLDB}
C {opin.sym} 4820 -390 0 0 {name=p40 lab=RUNB}
C {opin.sym} 4820 -360 0 0 {name=p41 lab=SELM}
C {opin.sym} 4820 -330 0 0 {name=p42 lab=SELMB}
C {opin.sym} 4820 -300 0 0 {name=p43 lab=SELH}
C {opin.sym} 4820 -270 0 0 {name=p44 lab=SELHB}
