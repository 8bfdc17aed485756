v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 420 270 660 270 {lab=ENB}
N 420 290 540 290 {lab=PB}
N 540 290 660 290 {lab=PB}
N 540 290 540 320 {lab=PB}
N 420 310 480 310 {lab=NS}
N 480 310 480 350 {lab=NS}
N 480 350 600 350 {lab=NS}
N 600 350 600 310 {lab=NS}
N 600 310 660 310 {lab=NS}
N 420 330 460 330 {lab=VCG}
N 460 330 460 370 {lab=VCG}
N 460 370 620 370 {lab=VCG}
N 620 370 620 330 {lab=VCG}
N 620 330 660 330 {lab=VCG}
N 860 230 1100 230 {lab=OLO}
N 860 250 1100 250 {lab=OHI}
N 320 210 400 210 {lab=VDDC}
N 400 210 400 60 {lab=VDDC}
N 320 390 400 390 {lab=VSS}
N 400 390 400 480 {lab=VSS}
N 760 170 840 170 {lab=VDDC}
N 840 170 840 60 {lab=VDDC}
N 760 390 840 390 {lab=VSS}
N 840 390 840 480 {lab=VSS}
N 1200 150 1280 150 {lab=VDDC}
N 1280 150 1280 60 {lab=VDDC}
N 1200 330 1280 330 {lab=VSS}
N 1280 330 1280 480 {lab=VSS}
N 100 270 220 270 {lab=EN}
N 100 320 160 320 {lab=NB}
N 160 320 160 290 {lab=NB}
N 160 290 220 290 {lab=NB}
N 620 230 660 230 {lab=VCORE}
N 620 250 660 250 {lab=VRAMP}
N 1060 210 1100 210 {lab=EN}
N 1060 270 1100 270 {lab=PB}
N 1300 210 1400 210 {lab=RDY}
N 40 60 400 60 {lab=VDDC}
N 400 60 840 60 {lab=VDDC}
N 840 60 1280 60 {lab=VDDC}
N 1280 60 1360 60 {lab=VDDC}
N 40 480 400 480 {lab=VSS}
N 400 480 840 480 {lab=VSS}
N 840 480 1280 480 {lab=VSS}
N 1280 480 1360 480 {lab=VSS}
C {fr_ldo_settle_bias.sym} 320 300 0 0 {name=xbias}
C {fr_ldo_settle_edges.sym} 760 280 0 0 {name=xedges}
C {fr_ldo_settle_window.sym} 1200 240 0 0 {name=xwindow}
C {lab_pin.sym} 540 320 0 1 {name=l1 lab=PB}
C {ipin.sym} 100 160 0 0 {name=p2 lab=VCORE}
C {ipin.sym} 100 200 0 0 {name=p3 lab=VRAMP}
C {ipin.sym} 100 270 0 0 {name=p4 lab=EN}
C {ipin.sym} 100 320 0 0 {name=p5 lab=NB}
C {lab_pin.sym} 620 230 0 0 {name=l6 lab=VCORE}
C {lab_pin.sym} 620 250 0 0 {name=l7 lab=VRAMP}
C {lab_pin.sym} 1060 210 0 0 {name=l8 lab=EN}
C {lab_pin.sym} 1060 270 0 0 {name=l9 lab=PB}
C {opin.sym} 1400 210 0 0 {name=p10 lab=RDY}
C {iopin.sym} 40 60 0 1 {name=p11 lab=VDDC}
C {iopin.sym} 40 480 0 1 {name=p12 lab=VSS}
