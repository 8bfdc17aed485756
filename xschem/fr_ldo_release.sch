v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 0 0 2080 0 {lab=VM}
N 2080 0 2080 780 {lab=VM}
N 2080 780 1680 780 {lab=VM}
N 0 40 2040 40 {lab=VH}
N 2040 40 2040 740 {lab=VH}
N 2040 740 1720 740 {lab=VH}
N 0 80 1680 80 {lab=VL}
N 0 120 2000 120 {lab=VDDC}
N 2000 120 2000 700 {lab=VDDC}
N 2000 700 1280 700 {lab=VDDC}
N 0 1160 1680 1160 {lab=VSS}
N 40 1160 40 600 {lab=VSS}
N 40 600 1680 600 {lab=VSS}
N 340 500 380 500 {lab=VSS}
N 160 450 340 450 {lab=IBN}
N 340 470 340 450 {lab=IBN}
N 300 500 280 500 {lab=IBN}
N 280 500 280 450 {lab=IBN}
N 340 530 340 600 {lab=VSS}
N 580 200 620 200 {lab=VDDC}
N 580 320 620 320 {lab=VSS}
N 580 170 580 120 {lab=VDDC}
N 580 350 580 600 {lab=VSS}
N 580 230 580 290 {lab=RELB}
N 460 200 540 200 {lab=REL}
N 460 200 460 320 {lab=REL}
N 460 320 540 320 {lab=REL}
N 580 260 660 260 {lab=RELB}
N 160 260 460 260 {lab=REL}
N 920 320 960 320 {lab=VDDC}
N 920 440 960 440 {lab=VSS}
N 920 290 920 120 {lab=VDDC}
N 920 470 920 600 {lab=VSS}
N 920 350 920 410 {lab=SMB}
N 800 320 880 320 {lab=SM}
N 800 320 800 440 {lab=SM}
N 800 440 880 440 {lab=SM}
N 920 380 1180 380 {lab=SMB}
N 160 380 800 380 {lab=SM}
N 1280 300 1280 120 {lab=VDDC}
N 1640 300 1640 120 {lab=VDDC}
N 1680 300 1680 80 {lab=VL}
N 1720 300 1720 40 {lab=VH}
N 1280 540 1280 600 {lab=VSS}
N 1680 540 1680 600 {lab=VSS}
N 1380 360 1580 360 {lab=SEL_L}
N 1380 380 1580 380 {lab=BIAS_L}
N 1380 400 1580 400 {lab=HOLD_L}
N 1380 420 1580 420 {lab=HOLDB_L}
N 1380 440 1580 440 {lab=ACT_L}
N 1380 460 1580 460 {lab=ACTB_L}
N 1380 480 1580 480 {lab=OFFB_L}
N 1140 360 1180 360 {lab=EN}
N 1140 400 1180 400 {lab=REL}
N 1140 420 1180 420 {lab=RELB}
N 1140 440 1180 440 {lab=SOFF}
N 1140 460 1180 460 {lab=IBN}
N 1780 360 1880 360 {lab=GL}
N 1280 860 1280 700 {lab=VDDC}
N 1640 860 1640 700 {lab=VDDC}
N 1680 860 1680 780 {lab=VM}
N 1720 860 1720 740 {lab=VH}
N 1280 1100 1280 1160 {lab=VSS}
N 1680 1100 1680 1160 {lab=VSS}
N 1380 920 1580 920 {lab=SEL_M}
N 1380 940 1580 940 {lab=BIAS_M}
N 1380 960 1580 960 {lab=HOLD_M}
N 1380 980 1580 980 {lab=HOLDB_M}
N 1380 1000 1580 1000 {lab=ACT_M}
N 1380 1020 1580 1020 {lab=ACTB_M}
N 1380 1040 1580 1040 {lab=OFFB_M}
N 1140 920 1180 920 {lab=EN}
N 1140 940 1180 940 {lab=SM}
N 1140 960 1180 960 {lab=REL}
N 1140 980 1180 980 {lab=RELB}
N 1140 1000 1180 1000 {lab=SOFF}
N 1140 1020 1180 1020 {lab=IBN}
N 1780 920 1880 920 {lab=GM}
C {iopin.sym} 0 0 0 1 {name=p1 lab=VM}
C {iopin.sym} 0 40 0 1 {name=p2 lab=VH}
C {iopin.sym} 0 80 0 1 {name=p3 lab=VL}
C {iopin.sym} 0 120 0 1 {name=p4 lab=VDDC}
C {iopin.sym} 0 1160 0 1 {name=p5 lab=VSS}
C {ipin.sym} 160 180 0 0 {name=p6 lab=EN}
C {ipin.sym} 160 220 0 0 {name=p7 lab=SOFF}
C {ipin.sym} 160 260 0 0 {name=p8 lab=REL}
C {ipin.sym} 160 380 0 0 {name=p9 lab=SM}
C {ipin.sym} 160 450 0 0 {name=p10 lab=IBN}
C {sky130_fd_pr/nfet_01v8.sym} 320 500 0 0 {name=XBIAS
L=2
W=2
nf=1
mult=10
model=nfet_01v8
spiceprefix=""
}
C {lab_pin.sym} 380 500 0 1 {name=l1 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 560 200 0 0 {name=XREL_INV_P
L=0.25
W=1
nf=1
mult=1
model=pfet_01v8
spiceprefix=""
}
C {lab_pin.sym} 620 200 0 1 {name=l2 lab=VDDC}
C {sky130_fd_pr/nfet_01v8.sym} 560 320 0 0 {name=XREL_INV_N
L=0.25
W=0.5
nf=1
mult=1
model=nfet_01v8
spiceprefix=""
}
C {lab_pin.sym} 620 320 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 660 260 0 1 {name=l4 lab=RELB}
C {sky130_fd_pr/pfet_01v8.sym} 900 320 0 0 {name=XSM_INV_P
L=0.25
W=1
nf=1
mult=1
model=pfet_01v8
spiceprefix=""
}
C {lab_pin.sym} 960 320 0 1 {name=l5 lab=VDDC}
C {sky130_fd_pr/nfet_01v8.sym} 900 440 0 0 {name=XSM_INV_N
L=0.25
W=0.5
nf=1
mult=1
model=nfet_01v8
spiceprefix=""
}
C {lab_pin.sym} 960 440 0 1 {name=l6 lab=VSS}
C {lab_wire.sym} 1040 380 0 0 {name=l7 lab=SMB}
C {fr_ldo_release_logic.sym} 1280 420 0 0 {name=xlogic_vl}
C {fr_ldo_release_vl.sym} 1680 420 0 0 {name=xramp_vl}
C {lab_wire.sym} 1500 360 0 0 {name=l8 lab=SEL_L}
C {lab_wire.sym} 1500 380 0 0 {name=l9 lab=BIAS_L}
C {lab_wire.sym} 1500 400 0 0 {name=l10 lab=HOLD_L}
C {lab_wire.sym} 1500 420 0 0 {name=l11 lab=HOLDB_L}
C {lab_wire.sym} 1500 440 0 0 {name=l12 lab=ACT_L}
C {lab_wire.sym} 1500 460 0 0 {name=l13 lab=ACTB_L}
C {lab_wire.sym} 1500 480 0 0 {name=l14 lab=OFFB_L}
C {lab_pin.sym} 1140 360 0 0 {name=l15 lab=EN}
C {lab_pin.sym} 1140 400 0 0 {name=l16 lab=REL}
C {lab_pin.sym} 1140 420 0 0 {name=l17 lab=RELB}
C {lab_pin.sym} 1140 440 0 0 {name=l18 lab=SOFF}
C {lab_pin.sym} 1140 460 0 0 {name=l19 lab=IBN}
C {opin.sym} 1880 360 0 0 {name=p11 lab=GL}
C {fr_ldo_release_logic.sym} 1280 980 0 0 {name=xlogic_vm}
C {fr_ldo_release_vm.sym} 1680 980 0 0 {name=xramp_vm}
C {lab_wire.sym} 1500 920 0 0 {name=l20 lab=SEL_M}
C {lab_wire.sym} 1500 940 0 0 {name=l21 lab=BIAS_M}
C {lab_wire.sym} 1500 960 0 0 {name=l22 lab=HOLD_M}
C {lab_wire.sym} 1500 980 0 0 {name=l23 lab=HOLDB_M}
C {lab_wire.sym} 1500 1000 0 0 {name=l24 lab=ACT_M}
C {lab_wire.sym} 1500 1020 0 0 {name=l25 lab=ACTB_M}
C {lab_wire.sym} 1500 1040 0 0 {name=l26 lab=OFFB_M}
C {lab_pin.sym} 1140 920 0 0 {name=l27 lab=EN}
C {lab_pin.sym} 1140 940 0 0 {name=l28 lab=SM}
C {lab_pin.sym} 1140 960 0 0 {name=l29 lab=REL}
C {lab_pin.sym} 1140 980 0 0 {name=l30 lab=RELB}
C {lab_pin.sym} 1140 1000 0 0 {name=l31 lab=SOFF}
C {lab_pin.sym} 1140 1020 0 0 {name=l32 lab=IBN}
C {iopin.sym} 1880 920 0 0 {name=p12 lab=GM}
T {bias} 200 140 0 0 0.4 0.4 {}
T {vl array} 1360 150 0 0 0.4 0.4 {}
T {vm array} 1360 730 0 0 0.4 0.4 {}
