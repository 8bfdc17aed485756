Design review
=============

The plan of fr_selector went through four design reviews and a run-time check
of the CI budget before its blocks were designed. Each review got only the
specification and the plan, and worked concrete cases with single-device
ngspice operating points, hand calculation and behavioural decks of the loop,
the hand-over and the release. The third and fourth reviews modelled the
switch arrays as drawn, and the run-time check timed a transient of the
extracted VL and VM arrays.

Every fix below is in the plan, and no limit was eased. Where a later finding
changed an earlier fix, the table gives the fix as the plan now has it. The
last column names the check that covers the finding, or the row of
signoff/pending under which the part that will cover it is still unbuilt.
Severity is given in the words of the review that found it.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 33 10 32 20

   * - Finding
     - Failing case
     - Severity
     - Fix in the plan
     - Covered by
   * - 1
     - VL to VM at 10 mA, tt. VM's switch drops 40 mV, so VCORE settles at
       1.460 V and never crosses a 90 % level set between the rails
       (1.470 V). Down moves start below their 10 % level. The deck found no
       crossing and printed 0.
     - blocks slope
     - Slope is taken between 20 % and 80 % of the way from VCORE's settled
       value before the move to its settled value after it, at the same load.
       The locked row's text was changed before its first use, and its limits
       were not. A level that is never crossed, or a move that never lands,
       prints no value, so the row fails.
     - ``unbuilt:bench:move``, slope row at 0 and 10 mA
   * - 2
     - Up move at 10 mA, tt. The ramp was to end when D's pass gate fell below
       a logic threshold, but the gate already sits at 0.47 V while the LDO
       regulates, within the 0.44 to 0.88 V spread of a static threshold. The
       move landed in one step, at a few ns/V.
     - blocks slope
     - No logic threshold on D's gate ends the move. After the release the
       comparator works in voltage mode and trips when VCORE comes within
       delta (about 130 mV) of VD. The ramp then runs on for a tail of about
       120 ns, and a move also ends once D's gate has sat at VSS for 50 ns.
     - ``unbuilt:schematic:comparator`` and ``unbuilt:bench:move`` (slope row)
   * - 3
     - Up move at no load, tt. The pass device carries 0.25 mA and VCORE's
       pole is at about 2 MHz. With the 2 pF gate as the dominant pole the
       crossover is about 16 to 20 MHz, which leaves about 6 degrees of phase
       margin.
     - risks overshoot and dip
     - A gate buffer (about 300 ohm on the 3 pF VM gate) puts the gate pole
       above twice the crossover, so VCORE is the dominant pole. The loop is
       of type two, with its zero at a fifth of a crossover of at least
       80 MHz, and the 2 mA bleed of finding 19 gives about 51 degrees at
       both loads. The new binding row phase_margin asks for 45 degrees at 0
       and 10 mA at every corner.
     - ``unbuilt:schematic:ldo`` and ``unbuilt:bench:loop`` (phase_margin
       row). doc/analysis.md, section "LDO loop".
   * - 4
     - VM to VL at no load, tt. S's gate starts at VSS and is pulled up by a
       50 uA source, so it needs 30 to 60 ns to reach its regulating level
       while the ramp runs 60 to 120 mV ahead. The slope is 296 to
       419 ns/V.
     - risks slope
     - In prepare S's gate is handed from its driver to the loop at a level
       preset from a replica of S at its present current, which settles it
       within a few ns, and T is precharged 10 mV below VCORE. Prepare ends
       when the loop's error has settled, with a 200 ns time-out.
     - ``unbuilt:schematic:ldo`` and ``unbuilt:bench:move`` (slope row, down
       moves at no load)
   * - 5
     - VL to VM at 10 mA, ff_cold. VL's switch is 0.9 ohm, so a trip 1 mV
       early hands about 2 mA to an LDO of 32 ohm output impedance (a 35 mV
       dip), and a trip 1 mV late drives over 2 mA back into VL. No trip
       level meets both rows, and the plan's formula had the offset's sign
       wrong.
     - risks reverse and dip
     - The current-mode trip compares T', a replica of the target, with VS
       less V_th (about 12 mV) and pauses the ramp. S is then released over
       about 500 ns while the loop holds VCORE at T_pause, so no current step
       reaches the LDO. The pause margin, V_th less the comparator delay
       times the slope, is about 8 mV, which covers a 5 mV three-sigma
       offset and about 2 mV of overshoot. The planted fault widens by a
       third the input device whose widening delays the trip.
     - ``unbuilt:schematic:comparator``, ``unbuilt:bench:move`` (reverse and
       dip rows), ``unbuilt:bench:offset``, ``unbuilt:cace:selector`` (40
       mismatch samples of the move bench) and
       ``unbuilt:fault:comparator_input_wide``. doc/analysis.md, section
       "Comparator".
   * - 6
     - The move deck at 3 corners and 2 loads, with a 4-move trim search in
       each run and two faults that rerun it, is 18 runs of about 4.5 us of an
       RC-extracted selector. On 2 cores each run must finish in about
       4 minutes, likely ten times too fast, and on 8 cores the budget is
       marginal.
     - blocks the 60-minute CI
     - The trim search runs on the ramp generator's own netlist and costs
       under a fifth of a run. The budget is one move run of about 10 us in
       4 minutes on one core, and finding 21 chooses the extraction that
       meets it.
     - ``unbuilt:bench:move``, whose first extracted run is timed
   * - 7
     - VL array at ss_cold. 9 mm at 40.6 kohm um is 4.51 ohm of channel, so
       pswitch_ron (4.5 ohm) fails before the straps are counted.
     - blocks pswitch_ron
     - Each array is sized at its worst corner and at the split state, with
       0.3 ohm for its own straps and the contact resistance counted. The VL
       array is 12.8 mm and extracts to at most 3.82 ohm pin to pin
       (doc/pswitch.md, signoff in CI on commit c5ce866).
     - ``pswitch_ron`` at the seven corners and the fault
       ``switch_quarter``. doc/analysis.md, section "Switch arrays".
   * - 8
     - VH held at 10 mA, ss_hot. The VH array is worst hot (4.03 kohm um),
       not cold, and at 0.574 mm the drop with straps is 5.2 % of the rail.
     - risks drop
     - Each array is sized at its own worst corner of the seven, which is
       ss_cold for VL and VM and ss_hot for VH, and the drop is measured at
       the selector's rail pin. The VH array is 0.88 mm and extracts to at
       most 5.82 ohm against its 6.8 ohm budget (doc/pswitch.md, the same
       run).
     - ``pswitch_vh_ron`` and ``pswitch_vm_ron`` at the seven corners, and
       ``unbuilt:bench:hold`` (drop row). doc/analysis.md, section "Switch
       arrays".
   * - 9
     - VL and VM up while VH and VDDC are still at 0 V. The p+ sources sit
       over n-wells at 0 V and conduct into VH, and when VDDC rises, latches
       without reset can turn on VL and VH together (67 mA at tt).
     - latch-up and rail short, with no row to catch it
     - A power-on reset on VDDC holds every switch gate at VDDC until VDDC
       is valid, then connects VL. VH and VDDC must come up no later than VL
       and VM. The new binding row powerup allows at most 2 mA of cross-rail
       current.
     - ``unbuilt:schematic:sequencer`` (power-on reset) and
       ``unbuilt:bench:powerup`` (powerup row)
   * - 10
     - EN falls during a VL to VM move at 10 mA, after S is off. The pass
       gate loses its bias, VCORE falls at 100 mV/ns, and BUSY never clears.
     - breaks hot switching
     - EN is sampled only while BUSY is low, so sleep is entered from hold
       only and a move always lands.
     - ``unbuilt:schematic:sequencer`` and ``unbuilt:bench:move`` (EN
       falling during a move)
   * - 11
     - Hold current at ff and 125 C. An off pfet driver 100 um wide leaks
       about 10 uA, half of the 20 uA iq row.
     - risks iq
     - Driver leakage counts in the hold current, and the drivers of the
       large gates use longer channels or stacked devices on the side that is
       off in hold.
     - ``unbuilt:bench:hold`` (iq row at ff_hot). doc/analysis.md, section
       "Hold current".

Second review and behavioural check
-----------------------------------

The second review worked four cases. Its fix of finding 12 was then run in a
behavioural model of the hand-over (an ideal rail and switch, and the loop as
a PI transconductor with its gate pole at twice its crossover), which showed
finding 12a.

.. list-table::
   :header-rows: 1
   :widths: 5 33 10 32 20

   * - Finding
     - Failing case
     - Severity
     - Fix in the plan
     - Covered by
   * - 12
     - Up move from VL at 10 mA, ff_cold. VCORE starts 12 mV below VL, so
       the 15 mV trip is already true, and VL is released carrying 10 mA into
       a loop whose output resistance is 1/(2 pi fc C), 40 ohm at 40 MHz. The
       dip is 400 mV (398 mV in analysis/handover.sp).
     - blocks dip
     - The loop is of type two, with an integrating path whose zero lies at
       a fifth of a crossover of at least 80 MHz, so its steady error is
       zero. S's gate is raised over about 400 ns to the level where S keeps
       a few per cent of its conductance, and only then to VDDC.
     - ``unbuilt:schematic:ldo`` and ``unbuilt:bench:move`` (dip row)
   * - 12a
     - The same move at ss_cold in the split state, S 3.8 ohm. VCORE starts
       38 mV below VS, and to bring it within 15 mV the loop runs its target
       about 100 mV ahead. A trip on VCORE then pauses T 97 mV above VS, and
       the release drives 11 mA back into S. A conductance that falls
       linearly over 400 ns with fc at 40 MHz also gives a 138 mV dip.
     - blocks reverse and dip
     - The current-mode trip compares T', a replica of the target, with VS
       less V_th (about 12 mV), so it watches the target rather than VCORE.
       The pause margin, V_th less the overrun within the comparator delay,
       is about 8 mV.
     - ``unbuilt:schematic:comparator``, ``unbuilt:bench:move`` (reverse and
       dip rows at ss_hot and ff_cold) and ``unbuilt:crossings:selector``
       (ss_cold at the split state). doc/analysis.md, section "Comparator".
   * - 13
     - TR with EN low starts a move with no bias, and BUSY stays high for
       ever. A TR just after EN rises runs on a bias that is still starting.
     - locks the selector
     - TR is ignored while EN is low. BUSY is high from power-on and from
       each rise of EN until the bias reports ready.
     - ``unbuilt:schematic:sequencer`` and ``unbuilt:bench:move`` (sleep,
       TR, wake and move)
   * - 14
     - VL 5 % low with VH 5 % high at ss_cold. The VL well sits 0.75 V above
       its source and the product rises to 49.5 kohm um, so a 9.7 mm array
       has 5.1 ohm of channel and misses 4.5 ohm.
     - blocks drop
     - The arrays are sized at the split state, VL at 12.8 mm and VM at
       1.68 mm, which extract to 3.82 and 4.91 ohm at ss_cold
       (doc/pswitch.md, signoff in CI on commit c5ce866). The hold and
       move benches also run with the rails at independent extremes as
       crossings.
     - ``pswitch_ron_split``, ``pswitch_vm_ron_split`` and
       ``unbuilt:crossings:selector``. doc/analysis.md, section "Switch
       arrays".
   * - 15
     - Move from VM to VH with VH = VDDC. The end trip at T = VH + 20 mV lies
       above every supply, so the move never ends.
     - locks the selector
     - Up moves end in voltage mode when VCORE comes within delta (about
       130 mV) of VD, followed by a tail of about 120 ns. A move also ends
       once D's gate has sat at VSS for 50 ns. No comparison uses T near
       VDDC, and T' only has to reach VS less V_th, at most 1.575 V.
     - ``unbuilt:schematic:comparator`` and ``unbuilt:bench:move`` (every
       move to VH with VH = VDDC)

Third review
------------

The third review worked its cases in ngspice with the switch arrays as
parallel devices of at most 1 mm, the loop as an ideal PI stage with a clamped
integrator, and behavioural models of the release and the pull-down. Its five
findings share one root, the pass device's transconductance, which changes
about 24 times between 0.25 and 10 mA. The bleed of finding 16 raises the
energy of a move to about 3 nJ, so the energy row, a stretch goal of 100 pJ,
is expected to be missed.

.. list-table::
   :header-rows: 1
   :widths: 5 33 10 32 20

   * - Finding
     - Failing case
     - Severity
     - Fix in the plan
     - Covered by
   * - 16
     - Up move VL to VM at tt with the real VM array. From a reset at VDDC the
       gate must travel 1.28 V, and 0.63 V from the conduction edge, against
       0.11 V in the fixed-gm model. The dips are 178 and 363 mV from a reset
       at VDDC, or 77 and 114 mV held at the edge, at 0 and 10 mA.
     - blocks dip
     - A bleed of at least 2 mA flows through the pull-down path to VSSB for
       the whole move. In prepare D's gate is preset from a replica so that D
       carries about half of S's present current, and at least 1 mA, and the
       integrating path starts at that level, clamped on its off side. With a
       1 mA preset the same deck gave 16 and 15 mV.
     - ``unbuilt:schematic:ldo`` and ``unbuilt:bench:move`` (dip row)
   * - 17
     - Down move VM to VL at 10 mA, tt. S's gate goes off within 10 ns, but
       the VL array's gate needs 11.7 pC to conduct. With 300 ohm of
       pull-down that takes 5.1 ns, and VCORE undershoots 469 mV (151 mV at
       100 ohm).
     - blocks overshoot and dip
     - Make before break. At the trip D's driver (about 30 ohm, some 40 um of
       nfet_01v8) pulls D on at once while S stays under the loop with the
       ramp still falling. S's gate goes to VDDC once D's gate is below its
       conduction level. The same deck gave 23 mV of undershoot with the
       30 ohm driver alone.
     - ``unbuilt:schematic:sequencer`` and ``unbuilt:bench:move`` (overshoot
       row, moves into VL at 10 mA)
   * - 18
     - VL held at 10 mA, ss_cold, 1 V at 10 MHz on VH. The well's body
       effect moves the VL array by 4.5 ohm/V, which gives -28.1 dB
       (-25.6 dB at the split state) against the 40 dB row. At no load it
       passes at -63.9 dB, which would hide the fault.
     - blocks rejection
     - The switch wells are fed from VH through an RC filter of res_high_po
       and MIM, with its pole at 1 MHz or below and less than 10 mV of drop at
       ff and 125 C (-47.6 dB with 20 kohm and 10 pF). A switched VL well is
       the other cure, which the sizing study weighs. The ripple bench runs
       at 10 mA and at no load.
     - ``unbuilt:schematic:selector`` and ``unbuilt:bench:ripple``
       (rejection row at both loads)
   * - 19
     - A loop sized for 80 MHz at 10 mA has its crossover at 8 MHz at
       0.25 mA, below the 16 MHz zero, and 24 degrees of phase margin (28 on
       VH).
     - blocks phase_margin
     - The 2 mA bleed keeps the pass device's transconductance within 3.2 to
       3.4 times between 0 and 10 mA of load, which gives about 51 degrees at
       both loads with the zero at a fifth of the crossover.
     - ``unbuilt:schematic:ldo`` and ``unbuilt:bench:loop`` (phase_margin at
       0 and 10 mA, every corner). doc/analysis.md, section "LDO loop".
   * - 20
     - Down move VM to VL, tt. In a fixed 100 ns prepare S's gate reaches
       only 0.07 to 0.09 V of the 0.2 V it needs at 10 mA. VCORE lags T by 110
       to 190 mV and then catches up, which gives 234 to 253 ns/V at 10 mA
       and 191 ns/V at no load with a strong pull-down.
     - blocks slope
     - Prepare ends when the error has settled, with a 200 ns time-out. S's
       gate is preset from a replica of S (finding 24), and a large-signal
       path in the gain stage is sized against the project rows down_lag and
       down_slope.
     - ``unbuilt:schematic:ldo`` and ``unbuilt:bench:move`` (slope row, down
       moves)

Run-time check
--------------

The run-time check answered the open question of finding 6.

.. list-table::
   :header-rows: 1
   :widths: 5 33 10 32 20

   * - Finding
     - Failing case
     - Severity
     - Fix in the plan
     - Covered by
   * - 21
     - A 1.2 us transient of the extracted VL and VM arrays at tt, 10 mA, on
       one thread. signoff's RC netlist (89 920 resistors, 2896 devices)
       advances about 25 s per simulated ns, so one 9 us move run takes some
       60 hours against 4 minutes. Magic's reduced RC (8 317 resistors) takes
       about 3.3 s per ns, and capacitance only with one device a finger
       takes 654 s. Only capacitance-only extraction with merged devices
       (10 s) or the schematic (11 s) fits.
     - blocks the 60-minute CI
     - Transient rows run on the project's own Magic extraction, capacitance
       only with parallel devices merged, which signoff/selector.toml takes
       through its extracted key. The DC and AC rows run again on the full RC
       extraction in signoff/selector_rc.toml, as project rows with the same
       limits. Once for each layout change, outside CI, one up and one down
       move at tt and 10 mA run on the reduced RC extraction and are compared
       with the capacitance-only figures in a short report.
     - ``unbuilt:layout:selector`` (both extractions) and
       ``unbuilt:bench:move``, whose first extracted run is timed

Fourth review
-------------

The fourth review got the plan with the third review's fixes and the table of
the earlier findings, and worked its cases in ngspice with the real arrays, the rail networks, the 2 mA bleed and
an ideal PI stage with a 20 mV slew path. In the same decks the
make-before-break landing undershot 11 to 20 mV at every corner, the filtered
wells gave -49 dB or better, and the 30 ohm VL pull-down leaked about 14 nA at
ff and 125 C.

.. list-table::
   :header-rows: 1
   :widths: 5 33 10 32 20

   * - Finding
     - Failing case
     - Severity
     - Fix in the plan
     - Covered by
   * - 22
     - VL to VM at 10 mA, ff_cold, with the comparator 5 mV early. VCORE is
       left 4.3 mV above T_pause, D's integrator sits on its 1 mA clamp until
       S has lost most of its conductance, and D takes 11 mA late. The dip is
       28.1 mV with the release ending at S's 3 % point (0.348 V), and 31.8
       to 39.8 mV as that level rises to 0.53 V, against 17.3 mV with no
       offset. The move bench applied no offset.
     - blocks dip at a three-sigma part
     - D's preset follows a replica of S's present current (about half of
       it, never above it), and the release's end level comes from a replica
       of S, within about 40 mV of its 3 % point at every corner. The
       hand-over and move benches run with the pause 5 mV early and 5 mV
       late as project rows. At ss_hot and ff_cold, 10 mA, with D preset to
       about 6 mA, the dip was 14 to 15 mV with the pause 5 mV early.
     - ``unbuilt:schematic:ldo`` and ``unbuilt:bench:move`` (dip and reverse
       rows with the pause 5 mV early and late)
   * - 23
     - VM to VH at ss_hot, 10 mA, VH = VDDC = 1.71 V. In the tail D carries
       10 mA plus a 2.8 mA bleed, which is 75 mV across the 5.82 ohm array
       but 110 mV across the 8.55 ohm that the drop row allows, above a delta
       of 100 mV. The move never lands and BUSY stays high.
     - locks the selector
     - Delta is about 130 mV, and at least 100 mV at every corner. The
       top-level straps get at most 1 ohm, which puts 87 mV across the path
       in the tail. A move also ends once D's gate has sat at VSS for 50 ns.
     - ``unbuilt:schematic:comparator``, ``unbuilt:schematic:sequencer`` and
       ``unbuilt:bench:move`` (moves to VH at ss_hot and 10 mA)
   * - 24
     - Down move at tt. With T precharged 10 mV below VCORE the 20 mV slew
       path never fires, and the PI loop alone has S's gate at 0.05 of the
       0.15 V it needs after 100 ns. The error falls below 5 mV only after
       215 ns (10 mA) to 780 ns (ff_cold, no load), so either the slope fails
       or the move run grows 20 to 40 % past its budget.
     - blocks slope or the CI budget
     - A precharge 30 mV below VCORE, which makes the slew path fire, gave
       292 to 348 ns/V at no load in a behavioural check and was not taken.
       In prepare S's gate is preset from a replica of S at its present
       current, which settles it within a few ns. The large-signal path is
       sized on the real loop against the project rows down_lag (VCORE at
       most 20 mV above T over the ramp) and down_slope (375 to 625 ns/V),
       and prepare has a 200 ns time-out that the run-time budget counts.
     - ``unbuilt:schematic:ldo`` and ``unbuilt:bench:move`` (slope row, down
       moves, and the timed move run)
