v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 460 -550 460 -520 {lab=CAS}
N 460 -460 460 -400 {lab=B1}
N 460 -340 460 -310 {lab=0}
N 380 -490 420 -490 {lab=CAS}
N 460 -490 500 -490 {lab=0}
N 380 -370 420 -370 {lab=CAS}
N 460 -370 500 -370 {lab=0}
C {vsource.sym} 100 -300 0 0 {name=Vddc value=\{vdd\}}
C {lab_pin.sym} 100 -330 0 0 {name=p1 lab=VDDC}
C {gnd.sym} 100 -270 0 0 {name=l1 lab=0}
C {isource.sym} 200 -300 0 0 {name=Iin value=5u}
C {lab_pin.sym} 200 -330 0 0 {name=p2 lab=VDDC}
C {lab_pin.sym} 200 -270 0 0 {name=p3 lab=IN}
C {isource.sym} 300 -300 0 0 {name=Icas value=5u}
C {lab_pin.sym} 300 -330 0 0 {name=p4 lab=VDDC}
C {lab_pin.sym} 300 -270 0 0 {name=p5 lab=CAS}
C {sky130_fd_pr/nfet_01v8.sym} 440 -490 0 0 {name=XB1
L=1
W=10
nf=2
mult=1
model=nfet_01v8
spiceprefix=""
}
C {sky130_fd_pr/nfet_01v8.sym} 440 -370 0 0 {name=XB0
L=4
W=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=""
}
C {lab_pin.sym} 460 -550 0 1 {name=p6 lab=CAS}
C {lab_pin.sym} 380 -490 0 0 {name=p7 lab=CAS}
C {lab_pin.sym} 380 -370 0 0 {name=p8 lab=CAS}
C {lab_pin.sym} 460 -430 0 1 {name=p9 lab=B1}
C {gnd.sym} 500 -490 0 0 {name=l2 lab=0}
C {gnd.sym} 500 -370 0 0 {name=l3 lab=0}
C {gnd.sym} 460 -310 0 0 {name=l4 lab=0}
C {fr_mirror.sym} 740 -460 0 0 {name=Xdut}
C {lab_pin.sym} 660 -500 0 0 {name=p10 lab=IN}
C {lab_pin.sym} 660 -460 0 0 {name=p11 lab=CAS}
C {gnd.sym} 660 -420 0 0 {name=l5 lab=0}
C {lab_pin.sym} 820 -500 0 1 {name=p12 lab=OUT}
C {vsource.sym} 900 -300 0 0 {name=Vout value=\{vdd\}}
C {lab_pin.sym} 900 -330 0 0 {name=p13 lab=OUT}
C {gnd.sym} 900 -270 0 0 {name=l6 lab=0}
C {code_shown.sym} 100 -160 0 0 {name=control only_toplevel=false value="
.control
op
let top = v(VDDC)
dc Vout 0.45 $&top 0.005
let err = (-i(Vout) / (4 * 5e-6) - 1) * 100
* meas to /dev/null, so that ratio_err_pct is the only figure
meas dc err_max max err > /dev/null
meas dc err_min min err > /dev/null
if abs(err_max) > abs(err_min)
  let ratio_err_pct = err_max
else
  let ratio_err_pct = err_min
end
print ratio_err_pct
.endc
"}
