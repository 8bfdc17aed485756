v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {rails: ideal source, 0.2 ohm and 0.5 nH, 1 nF at the pin; VDDC is the VH pin} 60 -1160 0 0 0.4 0.4 {}
C {vsource.sym} 100 -1000 0 0 {name=Vsupply_vl value=\{vl\}}
C {lab_pin.sym} 100 -1030 0 1 {name=l1 lab=VL_SRC}
C {lab_pin.sym} 100 -970 0 1 {name=l2 lab=0}
C {res.sym} 180 -1050 0 0 {name=RVL value=0.2}
C {lab_pin.sym} 180 -1080 0 1 {name=l3 lab=VL_SRC}
C {lab_pin.sym} 180 -1020 0 1 {name=l4 lab=VL_L}
C {ind.sym} 180 -950 0 0 {name=LVL value=0.5n}
C {lab_pin.sym} 180 -980 0 1 {name=l5 lab=VL_L}
C {lab_pin.sym} 180 -920 0 1 {name=l6 lab=VL}
C {capa.sym} 260 -1000 0 0 {name=CVL value=1n}
C {lab_pin.sym} 260 -1030 0 1 {name=l7 lab=VL}
C {lab_pin.sym} 260 -970 0 1 {name=l8 lab=0}
C {vsource.sym} 360 -1000 0 0 {name=Vsupply_vm value=\{vm\}}
C {lab_pin.sym} 360 -1030 0 1 {name=l9 lab=VM_SRC}
C {lab_pin.sym} 360 -970 0 1 {name=l10 lab=0}
C {res.sym} 440 -1050 0 0 {name=RVM value=0.2}
C {lab_pin.sym} 440 -1080 0 1 {name=l11 lab=VM_SRC}
C {lab_pin.sym} 440 -1020 0 1 {name=l12 lab=VM_L}
C {ind.sym} 440 -950 0 0 {name=LVM value=0.5n}
C {lab_pin.sym} 440 -980 0 1 {name=l13 lab=VM_L}
C {lab_pin.sym} 440 -920 0 1 {name=l14 lab=VM}
C {capa.sym} 520 -1000 0 0 {name=CVM value=1n}
C {lab_pin.sym} 520 -1030 0 1 {name=l15 lab=VM}
C {lab_pin.sym} 520 -970 0 1 {name=l16 lab=0}
C {vsource.sym} 620 -1000 0 0 {name=Vsupply_vh value=\{vdd\}}
C {lab_pin.sym} 620 -1030 0 1 {name=l17 lab=VH_SRC}
C {lab_pin.sym} 620 -970 0 1 {name=l18 lab=0}
C {res.sym} 700 -1050 0 0 {name=RVH value=0.2}
C {lab_pin.sym} 700 -1080 0 1 {name=l19 lab=VH_SRC}
C {lab_pin.sym} 700 -1020 0 1 {name=l20 lab=VH_L}
C {ind.sym} 700 -950 0 0 {name=LVH value=0.5n}
C {lab_pin.sym} 700 -980 0 1 {name=l21 lab=VH_L}
C {lab_pin.sym} 700 -920 0 1 {name=l22 lab=VH}
C {capa.sym} 780 -1000 0 0 {name=CVH value=1n}
C {lab_pin.sym} 780 -1030 0 1 {name=l23 lab=VH}
C {lab_pin.sym} 780 -970 0 1 {name=l24 lab=0}
T {switch arrays, wells on VH; the sources of S are read through 0 V sources} 60 -820 0 0 0.4 0.4 {}
C {vsource.sym} 100 -560 0 0 {name=Vsense_vl value=0}
C {lab_pin.sym} 100 -590 0 1 {name=l100 lab=VL}
C {lab_pin.sym} 100 -530 0 1 {name=l101 lab=VL_A}
C {fr_pswitch_vl.sym} 200 -700 0 0 {name=xswitch_vl}
C {lab_pin.sym} 120 -740 0 0 {name=l25 lab=VL_A}
C {lab_pin.sym} 120 -700 0 0 {name=l26 lab=GL}
C {lab_pin.sym} 120 -660 0 0 {name=l27 lab=0}
C {lab_pin.sym} 280 -740 0 1 {name=l28 lab=VCORE}
C {lab_pin.sym} 280 -700 0 1 {name=l29 lab=VH}
C {vsource.sym} 430 -560 0 0 {name=Vsense_vm value=0}
C {lab_pin.sym} 430 -590 0 1 {name=l102 lab=VM}
C {lab_pin.sym} 430 -530 0 1 {name=l103 lab=VM_A}
C {fr_pswitch_vm.sym} 530 -700 0 0 {name=xswitch_vm}
C {lab_pin.sym} 450 -740 0 0 {name=l30 lab=VM_A}
C {lab_pin.sym} 450 -700 0 0 {name=l31 lab=GM}
C {lab_pin.sym} 450 -660 0 0 {name=l32 lab=0}
C {lab_pin.sym} 610 -740 0 1 {name=l33 lab=VCORE}
C {lab_pin.sym} 610 -700 0 1 {name=l34 lab=VH}
C {fr_pswitch_vh.sym} 860 -700 0 0 {name=xswitch_vh}
C {lab_pin.sym} 780 -740 0 0 {name=l35 lab=VH}
C {lab_pin.sym} 780 -700 0 0 {name=l36 lab=GH}
C {lab_pin.sym} 780 -660 0 0 {name=l37 lab=0}
C {lab_pin.sym} 940 -740 0 1 {name=l38 lab=VCORE}
C {lab_pin.sym} 940 -700 0 1 {name=l39 lab=VH}
T {island} 1100 -820 0 0 0.4 0.4 {}
C {capa.sym} 1150 -700 0 0 {name=Cisland value=100p}
C {lab_pin.sym} 1150 -730 0 1 {name=l40 lab=VCORE}
C {lab_pin.sym} 1150 -670 0 1 {name=l41 lab=0}
C {isource.sym} 1250 -700 0 0 {name=Iisland value=\{iload\}}
C {lab_pin.sym} 1250 -730 0 1 {name=l42 lab=VCORE}
C {lab_pin.sym} 1250 -670 0 1 {name=l43 lab=0}
C {fr_ldo.sym} 500 -250 0 0 {name=xldo}
C {lab_pin.sym} 400 -400 0 0 {name=l44 lab=VH}
C {lab_pin.sym} 400 -380 0 0 {name=l45 lab=0}
C {lab_pin.sym} 400 -360 0 0 {name=l46 lab=0}
C {lab_pin.sym} 400 -340 0 0 {name=l47 lab=VCORE}
C {lab_pin.sym} 400 -320 0 0 {name=l48 lab=VRAMP}
C {lab_pin.sym} 400 -300 0 0 {name=l49 lab=VL}
C {lab_pin.sym} 400 -280 0 0 {name=l50 lab=VM}
C {lab_pin.sym} 400 -260 0 0 {name=l51 lab=VH}
C {lab_pin.sym} 400 -240 0 0 {name=l52 lab=IBN}
C {lab_pin.sym} 400 -220 0 0 {name=l53 lab=EN}
C {lab_pin.sym} 400 -200 0 0 {name=l54 lab=DH}
C {lab_pin.sym} 400 -180 0 0 {name=l55 lab=SM}
C {lab_pin.sym} 400 -160 0 0 {name=l56 lab=PRE}
C {lab_pin.sym} 400 -140 0 0 {name=l57 lab=PSET}
C {lab_pin.sym} 400 -120 0 0 {name=l58 lab=REL}
C {lab_pin.sym} 400 -100 0 0 {name=l59 lab=SOFF}
C {lab_pin.sym} 600 -400 0 1 {name=l60 lab=GL}
C {lab_pin.sym} 600 -380 0 1 {name=l61 lab=GM}
C {lab_pin.sym} 600 -360 0 1 {name=l62 lab=GH}
C {lab_pin.sym} 600 -340 0 1 {name=l63 lab=RDY}
T {ramp: the ramp capacitor with a switched current, 2 mV/ns; a calibration source forces VRAMP through Rcal} 1100 -450 0 0 0.4 0.4 {}
C {capa.sym} 1150 -300 0 0 {name=Cramp value=1.65p}
C {lab_pin.sym} 1150 -330 0 1 {name=l104 lab=VRAMP}
C {lab_pin.sym} 1150 -270 0 1 {name=l105 lab=0}
C {isource.sym} 1250 -300 0 0 {name=Iramp value="pwl(0 0 1 0)"}
C {lab_pin.sym} 1250 -330 0 1 {name=l106 lab=0}
C {lab_pin.sym} 1250 -270 0 1 {name=l107 lab=VRAMP}
C {res.sym} 1350 -300 0 0 {name=Rcal value=1e12}
C {lab_pin.sym} 1350 -330 0 1 {name=l108 lab=VRAMP}
C {lab_pin.sym} 1350 -270 0 1 {name=l109 lab=VCAL}
C {vsource.sym} 1450 -300 0 0 {name=Vcal value=0}
C {lab_pin.sym} 1450 -330 0 1 {name=l110 lab=VCAL}
C {lab_pin.sym} 1450 -270 0 1 {name=l111 lab=0}
C {vsource.sym} 1550 -300 0 0 {name=Vpause value=\{pause_mv\}}
C {lab_pin.sym} 1550 -330 0 1 {name=l112 lab=PAUSE}
C {lab_pin.sym} 1550 -270 0 1 {name=l113 lab=0}
T {gate holds of the arrays that the gate drivers keep off} 1100 -200 0 0 0.4 0.4 {}
C {res.sym} 1150 -100 0 0 {name=Rholdl value=1e12}
C {lab_pin.sym} 1150 -130 0 1 {name=l114 lab=GL}
C {lab_pin.sym} 1150 -70 0 1 {name=l115 lab=VH}
C {res.sym} 1250 -100 0 0 {name=Rholdh value=1e12}
C {lab_pin.sym} 1250 -130 0 1 {name=l116 lab=GH}
C {lab_pin.sym} 1250 -70 0 1 {name=l117 lab=VH}
T {controls, set for each move by the control code} 60 -50 0 0 0.4 0.4 {}
C {vsource.sym} 100 60 0 0 {name=Ven value=\{vdd\}}
C {lab_pin.sym} 100 30 0 1 {name=l64 lab=EN}
C {lab_pin.sym} 100 90 0 1 {name=l65 lab=0}
C {vsource.sym} 210 60 0 0 {name=Vdh value=0}
C {lab_pin.sym} 210 30 0 1 {name=l66 lab=DH}
C {lab_pin.sym} 210 90 0 1 {name=l67 lab=0}
C {vsource.sym} 320 60 0 0 {name=Vsm value=0}
C {lab_pin.sym} 320 30 0 1 {name=l68 lab=SM}
C {lab_pin.sym} 320 90 0 1 {name=l69 lab=0}
C {vsource.sym} 430 60 0 0 {name=Vpre value="pwl(0 0 1 0)"}
C {lab_pin.sym} 430 30 0 1 {name=l70 lab=PRE}
C {lab_pin.sym} 430 90 0 1 {name=l71 lab=0}
C {vsource.sym} 540 60 0 0 {name=Vpset value="pwl(0 0 1 0)"}
C {lab_pin.sym} 540 30 0 1 {name=l72 lab=PSET}
C {lab_pin.sym} 540 90 0 1 {name=l73 lab=0}
C {vsource.sym} 650 60 0 0 {name=Vrel value="pwl(0 0 1 0)"}
C {lab_pin.sym} 650 30 0 1 {name=l74 lab=REL}
C {lab_pin.sym} 650 90 0 1 {name=l75 lab=0}
C {vsource.sym} 760 60 0 0 {name=Vsoff value="pwl(0 0 1 0)"}
C {lab_pin.sym} 760 30 0 1 {name=l76 lab=SOFF}
C {lab_pin.sym} 760 90 0 1 {name=l77 lab=0}
C {isource.sym} 1000 60 0 0 {name=Ibn value=20u}
C {lab_pin.sym} 1000 30 0 1 {name=l80 lab=VH}
C {lab_pin.sym} 1000 90 0 1 {name=l81 lab=IBN}
C {code_shown.sym} 60 300 0 0 {name=control only_toplevel=false value="
* the figures are a few mV on rails of 1.2 to 1.8 V, far finer than the
* default reltol of 1e-3 of a node voltage, so the solver runs at 1e-5; step_ns
* is the largest time step, which the convergence runs halve
.option reltol=1e-5
.param step_ns=1
.csparam step_ns=\{step_ns\}
.control
* each up move: the source-gate voltage of the follower with S off and VRAMP
* forced, a run to the trip of an ideal comparator on VRAMP plus that voltage,
* then the hand-over with the pause 2 ns after the trip; a move that never
* trips or never comes within delta of D prints nothing
op
let level = v(VL_SRC)
set vl_nom = $&level
let level = v(VM_SRC)
set vm_nom = $&level
let level = v(VH_SRC)
set hi = $&level
let level = 0.012 - v(PAUSE) / 1000
set margin = $&level
let level = v(PAUSE)
set pause_mv = $&level
let level = 2e6 * 1.65e-12
set iramp_level = $&level
let level = step_ns * 1e-9
set tmax = $&level

foreach move 1 2
  if $move = 1
    set vs_nom = $vl_nom
    set vd_nom = $vm_nom
    set sense = vsense_vl
    set rail = VL
    alter vdh dc = 0
    alter vsm dc = 0
    alter rholdl = 1e12
    alter rholdh = 1e-3
  else
    set vs_nom = $vm_nom
    set vd_nom = $hi
    set sense = vsense_vm
    set rail = VM
    alter vdh dc = $hi
    alter vsm dc = $hi
    alter rholdl = 1e-3
    alter rholdh = 1e12
  end

* source-gate voltage with D regulating and S off
  alter @vpre[pwl] = [ 0 0 1 0 ]
  alter @vpset[pwl] = [ 0 0 1 0 ]
  alter @vrel[pwl] = [ 0 $hi 1 $hi ]
  alter @vsoff[pwl] = [ 0 $hi 1 $hi ]
  alter @iramp[pwl] = [ 0 0 1 0 ]
  let level = $vs_nom - 0.6
  set cal = $&level
  alter vcal dc = $cal
  alter rcal = 1
  op
  let level = v(VCORE) - v(VRAMP)
  set vsg = $&level
  let level = (v(VCORE) - v(VRAMP) gt 0.2) and (v(VCORE) - v(VRAMP) lt 1.2)
  set calibrated = $&level
  alter rcal = 1e12

* prepare, then the approach until the trip
  alter @vpre[pwl] = [ 0 $hi 80e-9 $hi 81e-9 0 ]
  alter @vpset[pwl] = [ 0 $hi 100e-9 $hi 101e-9 0 ]
  alter @vrel[pwl] = [ 0 0 1 0 ]
  alter @vsoff[pwl] = [ 0 0 1 0 ]
  alter @iramp[pwl] = [ 0 0 100e-9 0 100.5e-9 $iramp_level ]
  tran $tmax 300n 0 $tmax
  let t = time
  let c = v(VRAMP) + $vsg - v($rail) + ($margin)
  let fault = v(VRAMP) + $vsg - v($rail) + (-0.008)
  let count = length(t)
  let k = 1
  let found = 0
  let found_fault = 0
  let trip = 0
  let trip_fault = 0
  while k lt count
    if t[k] ge 100e-9
      if (found = 0) and (c[k] ge 0)
        let trip = t[k]
        if c[k - 1] lt 0
          let trip = t[k - 1] + (t[k] - t[k - 1]) * c[k - 1] / (c[k - 1] - c[k])
        end
        let found = 1
      end
      if (found_fault = 0) and (fault[k] ge 0)
        let trip_fault = t[k]
        if fault[k - 1] lt 0
          let trip_fault = t[k - 1] + (t[k] - t[k - 1]) * fault[k - 1] / (fault[k - 1] - fault[k])
        end
        let found_fault = 1
      end
    end
    let k = k + 1
  end
  let trip = trip * (trip ge 100e-9) + 100e-9 * (trip lt 100e-9)
  let trip_fault = trip_fault * (trip_fault ge 100e-9) + 100e-9 * (trip_fault lt 100e-9)
  set found = $&found
  set found_fault = $&found_fault
  set trip = $&trip
  set trip_fault = $&trip_fault

* the hand-over at the nominal pause, and 20 mV late where the pause is nominal
  foreach case 0 1
    let level = ($case = 0) and ($found = 1) and ($calibrated = 1)
    if $case = 1
      let level = ($pause_mv = 0) and ($found_fault = 1) and ($calibrated = 1)
      set trip = $trip_fault
    end
    set run = $&level
    if $run = 1
      let level = $trip + 2e-9
      set pause = $&level
      let level = $trip + 2.5e-9
      set pause_end = $&level
      let level = $trip + 3e-9
      set rel_end = $&level
      let level = $trip + 452e-9
      set soff = $&level
      let level = $trip + 453e-9
      set soff_end = $&level
      let level = $trip + 502e-9
      set resume = $&level
      let level = $trip + 502.5e-9
      set resume_end = $&level
      let level = $trip + 502e-9 + ($vd_nom - $vs_nom) / 2e6 + 120e-9
      set stop = $&level
      alter @iramp[pwl] = [ 0 0 100e-9 0 100.5e-9 $iramp_level $pause $iramp_level $pause_end 0 $resume 0 $resume_end $iramp_level ]
      alter @vrel[pwl] = [ 0 0 $pause 0 $rel_end $hi ]
      alter @vsoff[pwl] = [ 0 0 $soff 0 $soff_end $hi ]
      tran $tmax $stop 0 $tmax
      meas tran vstart find v(VCORE) at=100e-9
      meas tran vlow min v(VCORE) from=100e-9 to=$stop
      meas tran vhigh max v(VCORE) from=100e-9 to=$stop
      meas tran ilow min i($sense) from=100e-9 to=$stop
      let landed = vhigh ge $vd_nom - 0.13
      if landed
        let handover_reverse_ma = -1000 * ilow
        if handover_reverse_ma lt 0
          let handover_reverse_ma = 0
        end
        if $case = 0
          let handover_dip_mv = 1000 * (vstart - vlow)
          print handover_dip_mv
          print handover_reverse_ma
        else
          let handover_reverse_fault_ma = handover_reverse_ma
          print handover_reverse_fault_ma
        end
      end
    end
  end
end
.endc
"}
