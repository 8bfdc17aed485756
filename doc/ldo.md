# fr_ldo

fr_ldo drives the pass gate of the VM or the VH switch array during a move,
so that VCORE follows the target T = VRAMP + VSG of the super source follower
M_SSF, and takes the island over from the rail being left (S). It is drawn as
a schematic only, and its rows are judged on that schematic with the switch
arrays' own extraction (`make extract`, capacitance only, parallel devices
merged).

## Blocks

The schematic is drawn in subcells of at most 40 devices, each one function.

| Cell | Devices | Function |
| --- | --- | --- |
| fr_ldo | 2, and 5 cells | the pull-down path (fr_rladder_pd with the nfet_01v8 switch XPD, on while EN is high, from VCORE to VSSB) and the release's bias XRELBIAS |
| fr_ldo_loop | 6 cells | the loop, from the six cells below |
| fr_ldo_logic | 40 | ENB, DHB and the enables of each phase from EN, DH, PRE and PSET (precharge, preset, hold, run, and the VM or VH buffer) |
| fr_ldo_bias | 16 | NB and PB from IBN, and the cascode gate levels VCG (run) and VCGP (precharge) |
| fr_ldo_gain | 13 | M_SSF (pfet_01v8_lvt, its well at its source) with a source resistor and bypass capacitor, the folded-cascode gain stage into node Y, and an integrating RC path for each array, switched by DH |
| fr_ldo_clamp | 15 | the precharge of VRAMP through M_SSF as a diode (PRE), the preset switch between Y and YP (PSET), and the clamp that keeps Y on its preset side |
| fr_ldo_buffer_vm | 7 | the VM gate buffer, a level shift and an nfet follower |
| fr_ldo_buffer_vh | 13 | the VH gate buffer, a unity-gain OTA |
| fr_ldo_preset | 14 | the preset level YP from fixed replicas of the VM and VH arrays, chosen by DH |
| fr_ldo_release | 5, and 4 cells | for the array of S (SM selects VM, otherwise VL): holds the gate at VSS, raises it over about 400 ns to an end level taken from a replica of S once REL rises, and pulls it to VDDC once SOFF rises |
| fr_ldo_release_logic | 28 | the select, hold, active and off gates of one array, and its bias switch |
| fr_ldo_release_vl, fr_ldo_release_vm | 32 each | the replica bridge, the servo amplifier that sets the end level, and the ramp amplifier with the hold and off devices on GL or GM |
| fr_ldo_settle | 3 cells | from the three cells below, meant to raise RDY once the loop's error has settled; RDY does not rise (below) |
| fr_ldo_settle_bias | 16 | the enable inverter, PB and NS from NB, and the cascode gate level |
| fr_ldo_settle_edges | 20 | the window's two edges, each a replica of M_SSF under VRAMP with a resistor offset from VCORE; both lie above the level at which the loop settles |
| fr_ldo_settle_window | 20 | the window gate and the delay before RDY |

The preset level YP comes from fixed replicas of the VM and VH arrays. It
does not yet follow the present current of S.

RDY does not rise, so a sequencer must not wait for it. Both edges of the
settling window lie above the level at which the loop settles, because
their replicas of M_SSF under VRAMP do not sit where M_SSF settles. With D
regulating and S off, RDY stayed low over the whole regulating range of
VRAMP at all seven corners, at 0 and 10 mA, for the moves from VL to VM,
from VM to VH and from VL to VH. It also stayed low through up moves with the
bias already running. With EN rising at the start of prepare it rose only
briefly during the approach of the moves from VM to VH, while VCORE passed
through the window, and never once the error had settled. With VCORE forced
inside the window RDY does rise, so the window gate works and the edges are
at fault. These runs were made outside the project's benches; no row and no
bench of the project reads RDY.

## Pins

| Pin | Function |
| --- | --- |
| VDDC, VSS, VSSB | control supply, ground, return of the pull-down path |
| VCORE, VRAMP | island supply, ramp voltage |
| VL, VM, VH | rail pins, read by the replicas |
| GL, GM, GH | gates of the three arrays |
| IBN | bias current in, 20 uA from the bench until the bias block exists |
| EN | high during a move; it must rise before the gates are handed to fr_ldo (below) |
| DH | high when D is the VH array, low for the VM array |
| SM | high when S is the VM array, low for the VL array |
| PRE, PSET | precharge of VRAMP, preset of Y |
| REL, SOFF | start of the release of S, and S's gate to VDDC |
| RDY | meant to say that the loop's error has settled; it does not rise (Blocks), and a sequencer must not wait for it |

EN must rise while the static gate drivers still hold S on and D off, and
the gates of S and D may be handed to fr_ldo only once its bias currents NB
and PB have settled, because fr_ldo drives D's gate low while its bias
starts. A sequencer that raises EN, PRE and PSET at the start of a 100 ns
prepare and hands the gates over at the same moment lets D and S conduct
together. On the move from VL to VM the current back into VL then fails the
reverse row by a wide margin at tt and ss_cold at 0 and 10 mA, and at ss_hot
with no load, and the dip row is missed at ss_cold with no load; every move
still lands. With EN, PRE and PSET raised well before the hand-over, while
the static drivers still hold S on and D off, the same moves stayed well
within the reverse row at tt, ss_hot, ff_hot and ff_cold. These runs were
made outside the project's benches. No bench of the project has measured
how long NB and PB take to settle.

## Benches

tb_loop measures the loop gain by Tian's injection at the pass gate, with
the pull-down path on, VCORE at the hand-over level of each up move, and
prints phase_margin_deg and crossover_mhz for each array.

tb_handover runs both up moves (VL to VM, VM to VH) with each rail behind
0.2 ohm and 0.5 nH with 1 nF at its pin, 100 pF and a current sink on VCORE,
and the ramp as 1.65 pF charged at 2 mV/ns. An ideal comparator stands in for
fr_comparator. It trips when VRAMP plus the follower's source-gate voltage
(read from an operating point with S off and D regulating) reaches VS less
12 mV plus {pause_mv}, and the ramp pauses 2 ns later. Prepare lasts 100 ns,
the release 450 ns before SOFF, and the ramp to D resumes 500 ns after the
pause. A move whose VCORE never comes within 130 mV of VD prints nothing.
The bench starts from an operating point with EN, PRE and PSET high and
fr_ldo already driving the gates of S and D, so fr_ldo's bias never starts
during its moves, and it cannot see the order of EN given under Pins.

| Figure | Meaning |
| --- | --- |
| handover_dip_mv | VCORE below its value at the end of prepare, lowest point of the move |
| handover_reverse_ma | peak current into S, 0 where it never reverses |
| handover_reverse_fault_ma | the same with the pause 20 mV late, printed only at the nominal pause and read by no row |

The transients run with ngspice's reltol at 1e-5 and a largest time step of
{step_ns}, 1 ns unless a run sets it (`--at step_ns=0.5`).

## Results

The loop figures come from `signoff sim signoff/selector.toml loop -j 7` at
commit faf7c79, over all seven corners. The hand-over figures come from
`signoff sim signoff/selector.toml handover -j 7` at commit 3b410f2, over the
rows' three corners, both loads and the three pause levels. Both runs were
made outside CI.

| Row | Limit | Worst | Where |
| --- | --- | --- | --- |
| phase_margin | at least 45 deg | 55.89 deg | ss_cold, 10 mA |
| ldo_crossover | at least 80 MHz | 87.82 MHz | ff_hot, 10 mA |
| handover_dip | at most 30 mV | 17.16 mV | ff_cold, no load |
| handover_reverse | at most 2 mA | 2.03 mA (missed) | ss_hot, no load |
| handover_dip_early | at most 30 mV | 23.36 mV | ff_cold, no load |
| handover_reverse_early | at most 2 mA | 1.28 mA | ss_hot, no load |
| handover_dip_late | at most 30 mV | 8.82 mV | ff_cold, no load |
| handover_reverse_late | at most 2 mA | 3.00 mA (missed) | tt, no load |

handover_reverse_late is missed at 6 of its 12 points, every one on the move
from VM to VH. handover_reverse_fault_ma lies between 1.73 and 7.48 mA, the
largest at ff_cold with no load.

On the move from VM to VH the fixed preset leaves D nearly off at the end of
prepare, so the integrator winds up during the approach and drives VCORE
above the target at the pause. A preset that follows S's present current is
the planned cure. The dip of that move falls 2 to 3 ns after PSET opens,
before any pause, so it is the same at every pause level. At ss_hot with no
load, the trip condition of the move from VL to VM already holds at the end
of prepare for all three pause levels, so the ramp pauses at once and the
early and late cases give the nominal figures there.

A loop run takes about 25 s at one corner, and a hand-over run (two
operating points and four transients) about 25 s under signoff with 7 runs
side by side.

## Convergence

Every figure of tb_handover moves by less than 0.01 mV or 0.002 mA when the
largest time step is halved twice, against 2 % or 0.2 mV and 0.05 mA,
whichever is larger. The table comes from `signoff sim signoff/selector.toml
handover --corner tt,ss_hot --at iload=0,0.01 --at pause_mv=-5,0,5 --at
step_ns=1,0.5,0.25 -j 7` at commit 3b410f2. Each cell gives the figure at a
largest step of 1, 0.5 and 0.25 ns.

| Corner | Load | Pause | Move | handover_dip_mv | handover_reverse_ma | handover_reverse_fault_ma |
| --- | --- | --- | --- | --- | --- | --- |
| tt | 0 mA | -5 mV | VL to VM | 16.136, 16.136, 16.137 | 0.075, 0.075, 0.075 |  |
| tt | 0 mA | -5 mV | VM to VH | 5.337, 5.337, 5.337 | 0.750, 0.750, 0.750 |  |
| tt | 0 mA | nominal | VL to VM | 14.066, 14.067, 14.068 | 0.076, 0.076, 0.076 | 2.701, 2.700, 2.700 |
| tt | 0 mA | nominal | VM to VH | 1.940, 1.940, 1.941 | 1.591, 1.592, 1.591 | 6.776, 6.776, 6.776 |
| tt | 0 mA | +5 mV | VL to VM | 5.575, 5.579, 5.575 | 0.086, 0.086, 0.086 |  |
| tt | 0 mA | +5 mV | VM to VH | 1.940, 1.940, 1.941 | 3.000, 3.000, 3.000 |  |
| tt | 10 mA | -5 mV | VL to VM | 11.577, 11.577, 11.577 | 0.076, 0.076, 0.076 |  |
| tt | 10 mA | -5 mV | VM to VH | 2.148, 2.153, 2.148 | 0.126, 0.126, 0.126 |  |
| tt | 10 mA | nominal | VL to VM | 5.554, 5.554, 5.554 | 0.079, 0.079, 0.079 | 2.149, 2.148, 2.149 |
| tt | 10 mA | nominal | VM to VH | 2.148, 2.153, 2.148 | 1.393, 1.393, 1.393 | 6.311, 6.311, 6.311 |
| tt | 10 mA | +5 mV | VL to VM | 0.686, 0.686, 0.687 | 0.085, 0.085, 0.085 |  |
| tt | 10 mA | +5 mV | VM to VH | 2.148, 2.153, 2.148 | 2.659, 2.659, 2.659 |  |
| ss_hot | 0 mA | -5 mV | VL to VM | 2.301, 2.308, 2.308 | 0.550, 0.550, 0.550 |  |
| ss_hot | 0 mA | -5 mV | VM to VH | 4.792, 4.792, 4.790 | 1.276, 1.276, 1.276 |  |
| ss_hot | 0 mA | nominal | VL to VM | 2.301, 2.308, 2.308 | 0.550, 0.550, 0.550 | 2.556, 2.556, 2.555 |
| ss_hot | 0 mA | nominal | VM to VH | 3.469, 3.469, 3.468 | 2.030, 2.031, 2.031 | 6.008, 6.008, 6.008 |
| ss_hot | 0 mA | +5 mV | VL to VM | 2.301, 2.308, 2.308 | 0.550, 0.550, 0.550 |  |
| ss_hot | 0 mA | +5 mV | VM to VH | 3.469, 3.469, 3.468 | 2.913, 2.913, 2.913 |  |
| ss_hot | 10 mA | -5 mV | VL to VM | 12.615, 12.616, 12.613 | 0.066, 0.066, 0.066 |  |
| ss_hot | 10 mA | -5 mV | VM to VH | 3.761, 3.761, 3.760 | 0.346, 0.346, 0.346 |  |
| ss_hot | 10 mA | nominal | VL to VM | 6.978, 6.975, 6.974 | 0.067, 0.067, 0.067 | 1.728, 1.728, 1.729 |
| ss_hot | 10 mA | nominal | VM to VH | 3.761, 3.761, 3.760 | 1.252, 1.253, 1.252 | 4.702, 4.702, 4.702 |
| ss_hot | 10 mA | +5 mV | VL to VM | 1.016, 1.016, 1.016 | 0.070, 0.070, 0.070 |  |
| ss_hot | 10 mA | +5 mV | VM to VH | 3.761, 3.761, 3.760 | 2.143, 2.143, 2.143 |  |

The spread that the bench showed at first came from the solver's tolerance,
not from the time step. ngspice's default reltol of 1e-3 lets a node near
1.2 V drift by about 1 mV, which is the size of the figures. At the default
reltol, halving the step twice moved 16 of the 56 figures by more than the
tolerance, the largest the dip of VL to VM at ss_hot with no load (0.96, 1.41
and 2.76 mV at 1, 0.5 and 0.25 ns). The trip time moved with it by up to
0.5 ns, and at ss_hot with no load the trip was at the end of prepare at
every step, so neither the trip's resolution nor the pause's edges set the
spread. At reltol 1e-4 no figure moved by more than 0.11 mV or 0.02 mA under
the same halving, but going on to 1e-5 still moved that dip from 2.06 to
2.31 mV. Between 1e-5 and 1e-6 no figure moved by more than 0.03 mV or
0.01 mA, so the bench runs at 1e-5, which costs about 1.8 times the run time
of the default. These comparisons were run outside the project with plain
ngspice, on the deck that signoff wrote for commit c27b2a1, with the largest
step, the print step and reltol changed and the trip time printed, at the 24
points of the table.
