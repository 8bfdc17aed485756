v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pull-down path} 180 -450 0 0 0.4 0.4 {}
T {preset} 680 -360 0 0 0.4 0.4 {}
T {loop} 1120 -870 0 0 0.4 0.4 {}
T {release of S's gate} 1720 -850 0 0 0.4 0.4 {}
T {settling} 2260 -540 0 0 0.4 0.4 {}
T {XRELBIAS is three quarters of XPBREF for about
20 uA into the release's diode, because PB carries
21 uA at tt and this drain sits at a higher voltage.} 1180 -560 0 0 0.25 0.25 {}
N 100 -900 2240 -900 {lab=VDDC}
N 100 -100 2240 -100 {lab=VSS}
N 100 -750 1000 -750 {lab=VRAMP}
N 100 -730 1000 -730 {lab=IBN}
N 100 -710 1000 -710 {lab=EN}
N 100 -690 1000 -690 {lab=DH}
N 100 -670 1000 -670 {lab=PRE}
N 100 -650 1000 -650 {lab=PSET}
N 760 -480 960 -480 {lab=YP}
N 960 -480 960 -630 {lab=YP}
N 960 -630 1000 -630 {lab=YP}
N 660 -380 660 -100 {lab=VSS}
N 620 -540 620 -620 {lab=VDDC}
N 620 -620 760 -620 {lab=VDDC}
N 660 -540 660 -600 {lab=VM}
N 660 -600 760 -600 {lab=VM}
N 700 -540 700 -580 {lab=VH}
N 700 -580 760 -580 {lab=VH}
N 100 -280 250 -280 {lab=VCORE}
N 250 -360 230 -360 {lab=PD_D}
N 230 -360 230 -400 {lab=PD_D}
N 230 -400 500 -400 {lab=PD_D}
N 500 -400 500 -290 {lab=PD_D}
N 250 -240 230 -240 {lab=VSS}
N 230 -240 230 -100 {lab=VSS}
N 500 -260 540 -260 {lab=VSS}
N 500 -230 500 -160 {lab=VSSB}
N 500 -160 420 -160 {lab=VSSB}
N 1100 -830 1100 -900 {lab=VDDC}
N 1100 -570 1100 -100 {lab=VSS}
N 1200 -710 1400 -710 {lab=PB}
N 1440 -740 1440 -900 {lab=VDDC}
N 1440 -710 1480 -710 {lab=VDDC}
N 1440 -680 1440 -620 {lab=REL_BIAS}
N 1440 -620 1640 -620 {lab=REL_BIAS}
N 1700 -680 1700 -900 {lab=VDDC}
N 1740 -680 1740 -760 {lab=VL}
N 1740 -760 1960 -760 {lab=VL}
N 1780 -680 1780 -740 {lab=VM}
N 1780 -740 1960 -740 {lab=VM}
N 1820 -680 1820 -720 {lab=VH}
N 1820 -720 1960 -720 {lab=VH}
N 1760 -480 1760 -100 {lab=VSS}
N 2240 -470 2240 -900 {lab=VDDC}
N 2240 -290 2240 -100 {lab=VSS}
N 2340 -410 2500 -410 {lab=RDY}
C {iopin.sym} 100 -900 0 1 {name=p1 lab=VDDC}
C {iopin.sym} 100 -100 0 1 {name=p2 lab=VSS}
C {iopin.sym} 420 -160 0 1 {name=p3 lab=VSSB}
C {iopin.sym} 100 -280 0 1 {name=p4 lab=VCORE}
C {iopin.sym} 100 -750 0 1 {name=p5 lab=VRAMP}
C {iopin.sym} 1960 -760 0 0 {name=p6 lab=VL}
C {iopin.sym} 1960 -740 0 0 {name=p7 lab=VM}
C {iopin.sym} 1960 -720 0 0 {name=p8 lab=VH}
C {iopin.sym} 2500 -820 0 0 {name=p9 lab=GL}
C {iopin.sym} 2500 -790 0 0 {name=p10 lab=GM}
C {iopin.sym} 2500 -760 0 0 {name=p11 lab=GH}
C {iopin.sym} 100 -730 0 1 {name=p12 lab=IBN}
C {iopin.sym} 100 -710 0 1 {name=p13 lab=EN}
C {iopin.sym} 100 -690 0 1 {name=p14 lab=DH}
C {iopin.sym} 100 -580 0 1 {name=p15 lab=SM}
C {iopin.sym} 100 -670 0 1 {name=p16 lab=PRE}
C {iopin.sym} 100 -650 0 1 {name=p17 lab=PSET}
C {iopin.sym} 100 -550 0 1 {name=p18 lab=REL}
C {iopin.sym} 100 -520 0 1 {name=p19 lab=SOFF}
C {iopin.sym} 2500 -410 0 0 {name=p20 lab=RDY}
C {fr_ldo_preset.sym} 660 -460 0 0 {name=xpreset}
C {lab_pin.sym} 760 -620 0 1 {name=l1 lab=VDDC}
C {lab_pin.sym} 760 -600 0 1 {name=l2 lab=VM}
C {lab_pin.sym} 760 -580 0 1 {name=l3 lab=VH}
C {lab_pin.sym} 560 -480 0 0 {name=l4 lab=NB}
C {lab_pin.sym} 560 -460 0 0 {name=l5 lab=PB}
C {lab_pin.sym} 560 -440 0 0 {name=l6 lab=DH}
C {fr_rladder_pd.sym} 330 -300 0 0 {name=xpulldown}
C {noconn.sym} 250 -320 0 0 {name=l7}
C {lab_pin.sym} 460 -260 0 0 {name=l8 lab=EN}
C {lab_pin.sym} 540 -260 0 1 {name=l9 lab=VSS}
C {fr_ldo_loop.sym} 1100 -700 0 0 {name=xloop}
C {lab_pin.sym} 1000 -770 0 0 {name=l10 lab=VCORE}
C {lab_pin.sym} 1200 -770 0 1 {name=l11 lab=GM}
C {lab_pin.sym} 1200 -750 0 1 {name=l12 lab=GH}
C {lab_pin.sym} 1200 -730 0 1 {name=l13 lab=NB}
C {lab_pin.sym} 1200 -710 0 1 {name=l25 lab=PB}
C {lab_pin.sym} 1480 -710 0 1 {name=l14 lab=VDDC}
C {fr_ldo_release.sym} 1760 -580 0 0 {name=xrelease}
C {lab_pin.sym} 1640 -600 0 0 {name=l15 lab=EN}
C {lab_pin.sym} 1640 -580 0 0 {name=l16 lab=SM}
C {lab_pin.sym} 1640 -560 0 0 {name=l17 lab=REL}
C {lab_pin.sym} 1640 -540 0 0 {name=l18 lab=SOFF}
C {lab_pin.sym} 1880 -620 0 1 {name=l19 lab=GL}
C {lab_pin.sym} 1880 -600 0 1 {name=l20 lab=GM}
C {fr_ldo_settle.sym} 2240 -380 0 0 {name=xsettle}
C {lab_pin.sym} 2140 -410 0 0 {name=l21 lab=VCORE}
C {lab_pin.sym} 2140 -390 0 0 {name=l22 lab=VRAMP}
C {lab_pin.sym} 2140 -370 0 0 {name=l23 lab=NB}
C {lab_pin.sym} 2140 -350 0 0 {name=l24 lab=EN}
C {sky130_fd_pr/nfet_01v8.sym} 480 -260 0 0 {name=XPD
L=0.15
W=23
nf=4
mult=1
model=nfet_01v8
spiceprefix=""
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1420 -710 0 0 {name=XRELBIAS
L=0.5
W=4
nf=2
mult=3
model=pfet_01v8_lvt
spiceprefix=""
}
