v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 0 -200 460 -200 {lab=VDDC}
N 460 -200 1060 -200 {lab=VDDC}
N 1060 -200 1560 -200 {lab=VDDC}
N 0 680 460 680 {lab=VSS}
N 460 680 1060 680 {lab=VSS}
N 1060 680 1560 680 {lab=VSS}
N 400 -100 460 -100 {lab=VDDC}
N 460 -100 460 -200 {lab=VDDC}
N 1000 -140 1060 -140 {lab=VDDC}
N 1060 -140 1060 -200 {lab=VDDC}
N 1500 -140 1560 -140 {lab=VDDC}
N 1560 -140 1560 -200 {lab=VDDC}
N 400 610 460 610 {lab=VSS}
N 460 610 460 680 {lab=VSS}
N 1000 510 1060 510 {lab=VSS}
N 1060 510 1060 680 {lab=VSS}
N 1500 390 1560 390 {lab=VSS}
N 1560 390 1560 680 {lab=VSS}
N 400 100 460 100 {lab=VSS}
N 400 310 460 310 {lab=VDDC}
N 1000 120 1060 120 {lab=VSS}
N 1000 210 1060 210 {lab=VDDC}
N 1500 60 1560 60 {lab=VSS}
N 1500 210 1560 210 {lab=VDDC}
N 0 -40 300 -40 {lab=IBN}
N 0 -20 160 -20 {lab=EN}
N 160 -20 300 -20 {lab=EN}
N 160 -20 160 370 {lab=EN}
N 160 370 300 370 {lab=EN}
N 0 390 300 390 {lab=DH}
N 0 410 300 410 {lab=PRE}
N 0 430 300 430 {lab=PSET}
N 500 -40 700 -40 {lab=NB}
N 700 -40 900 -40 {lab=NB}
N 500 -20 700 -20 {lab=PB}
N 700 -20 900 -20 {lab=PB}
N 500 0 700 0 {}
N 700 0 900 0 {}
N 500 20 800 20 {}
N 800 20 800 350 {}
N 800 350 900 350 {}
N 500 370 900 370 {}
N 500 410 900 410 {}
N 500 430 900 430 {}
N 500 450 900 450 {}
N 560 370 560 220 {}
N 560 220 200 220 {}
N 200 220 200 0 {}
N 200 0 300 0 {}
N 600 410 600 180 {}
N 600 180 240 180 {}
N 240 180 240 40 {}
N 240 40 300 40 {}
N 1100 -60 1160 -60 {}
N 1160 -60 1160 150 {}
N 1160 150 830 150 {}
N 830 150 830 290 {}
N 830 290 900 290 {}
N 1100 -80 1200 -80 {}
N 1200 -80 1400 -80 {}
N 1200 -80 1200 170 {}
N 1200 170 1200 270 {}
N 1200 270 1400 270 {}
N 1200 170 860 170 {}
N 860 170 860 270 {}
N 860 270 900 270 {}
N 1600 -80 1800 -80 {lab=GM}
N 1600 270 1800 270 {lab=GH}
C {fr_ldo_bias.sym} 400 0 0 0 {name=XBIAS}
C {fr_ldo_logic.sym} 400 460 0 0 {name=XLOGIC}
C {fr_ldo_gain.sym} 1000 -10 0 0 {name=XGAIN}
C {fr_ldo_clamp.sym} 1000 360 0 0 {name=XCLAMP}
C {fr_ldo_buffer_vm.sym} 1500 -40 0 0 {name=XBUFM}
C {fr_ldo_buffer_vh.sym} 1500 300 0 0 {name=XBUFH}
C {iopin.sym} 0 -200 0 1 {name=p1 lab=VDDC}
C {iopin.sym} 0 680 0 1 {name=p2 lab=VSS}
C {ipin.sym} 0 -140 0 0 {name=p3 lab=VCORE}
C {iopin.sym} 0 -110 0 1 {name=p4 lab=VRAMP}
C {ipin.sym} 0 -40 0 0 {name=p5 lab=IBN}
C {ipin.sym} 0 -20 0 0 {name=p6 lab=EN}
C {ipin.sym} 0 390 0 0 {name=p7 lab=DH}
C {ipin.sym} 0 410 0 0 {name=p8 lab=PRE}
C {ipin.sym} 0 430 0 0 {name=p9 lab=PSET}
C {ipin.sym} 0 470 0 0 {name=p10 lab=YP}
C {iopin.sym} 1800 -80 0 0 {name=p11 lab=GM}
C {opin.sym} 1800 270 0 0 {name=p12 lab=GH}
C {opin.sym} 1800 330 0 0 {name=p13 lab=NB}
C {opin.sym} 1800 360 0 0 {name=p14 lab=PB}
C {lab_pin.sym} 460 100 0 1 {name=l1 lab=VSS}
C {lab_pin.sym} 460 310 0 1 {name=l2 lab=VDDC}
C {lab_pin.sym} 1060 120 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 1060 210 0 1 {name=l4 lab=VDDC}
C {lab_pin.sym} 1560 60 0 1 {name=l5 lab=VSS}
C {lab_pin.sym} 1560 210 0 1 {name=l6 lab=VDDC}
C {lab_wire.sym} 700 -40 0 0 {name=l7 lab=NB}
C {lab_wire.sym} 700 -20 0 0 {name=l8 lab=PB}
C {lab_pin.sym} 500 390 0 1 {name=l9 lab=DHB}
C {lab_pin.sym} 500 470 0 1 {name=l10 lab=RUNB}
C {lab_pin.sym} 500 490 0 1 {name=l11 lab=SELM}
C {lab_pin.sym} 500 510 0 1 {name=l12 lab=SELMB}
C {lab_pin.sym} 500 530 0 1 {name=l13 lab=SELH}
C {lab_pin.sym} 500 550 0 1 {name=l14 lab=SELHB}
C {lab_pin.sym} 300 20 0 0 {name=l15 lab=RUNB}
C {lab_pin.sym} 900 20 0 0 {name=l16 lab=RUNB}
C {lab_pin.sym} 900 390 0 0 {name=l17 lab=RUNB}
C {lab_pin.sym} 900 60 0 0 {name=l18 lab=DHB}
C {lab_pin.sym} 900 40 0 0 {name=l19 lab=DH}
C {lab_pin.sym} 900 -80 0 0 {name=l20 lab=VCORE}
C {lab_pin.sym} 900 -60 0 0 {name=l21 lab=VRAMP}
C {lab_pin.sym} 900 310 0 0 {name=l22 lab=YP}
C {lab_pin.sym} 900 330 0 0 {name=l23 lab=PB}
C {lab_pin.sym} 1100 270 0 1 {name=l24 lab=VRAMP}
C {lab_pin.sym} 1400 -60 0 0 {name=l25 lab=NB}
C {lab_pin.sym} 1400 -40 0 0 {name=l26 lab=PB}
C {lab_pin.sym} 1400 -20 0 0 {name=l27 lab=SELM}
C {lab_pin.sym} 1400 0 0 0 {name=l28 lab=SELMB}
C {lab_pin.sym} 1400 290 0 0 {name=l29 lab=PB}
C {lab_pin.sym} 1400 310 0 0 {name=l30 lab=SELH}
C {lab_pin.sym} 1400 330 0 0 {name=l31 lab=SELHB}
