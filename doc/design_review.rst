Design review
=============

The plan of fr_selector went through two reviews before its blocks were
designed. The table of the first review's eleven findings, each with the test
or run that covers it, is not written yet; it stands in signoff/pending as
``unbuilt:doc:design_review``.

Second review of the plan
-------------------------

The second review worked four cases from the plan and the specification alone.
Each case was then checked by the shortest run or hand calculation that shows
it. Cases on parts that are not built yet carry their rule in the description
of that part's row in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 4 30 30 12 24

   * - Case
     - Failing case
     - Check
     - Status
     - Fix and coverage
   * - 1
     - An up move from VL at 10 mA, ff_cold. The comparator trips with VL
       still carrying nearly all of the load, and the LDO must take it over.
       With VCORE as the loop's dominant pole, the loop's output resistance
       is 1/(2 pi fc C) from DC up to its crossover, so taking over 10 mA
       pulls VCORE down by 10 mA times that resistance, however slowly S is
       released.
     - ``ngspice -b analysis/handover.sp``, a single-pole loop model with
       100 pF, 10 mA released over 25 ns, gives a dip of 398 mV at a 40 MHz
       crossover and 199 mV at 80 MHz, equal to the hand figure. The dip row
       allows 30 mV.
     - Held; the LDO is not built yet.
     - The LDO needs an integrating path below its crossover and a release
       of S spread over some hundreds of ns, for up and down moves. The rule
       is in ``unbuilt:schematic:ldo``; the move bench's dip row covers it.
   * - 2
     - The island is held with EN low, so the bias is off, and TR rises. TR
       is blocked only by BUSY, SEL = 3 or the present rail, so a move starts
       that can never end, and BUSY stays high. A TR just after EN rises
       runs before the PTAT core has started.
     - Read from the plan's port and mode tables. No part of it is built.
     - Held; the sequencer is not built yet.
     - TR is ignored while EN is low, and BUSY is held high from power-on and
       from EN's rise until the bias is ready. The rule is in
       ``unbuilt:schematic:sequencer``, and the sleep, TR, wake and move
       sequence is in ``unbuilt:bench:move``.
   * - 3
     - The rails come from three converters, each within 5 %, but every
       corner moves them together. With VL 5 % low and VH 5 % high at ss and
       -40 C, the n-well of the VL switch sits 0.75 V above its source, not
       0.57 V. A 9.7 mm array then misses its 4.5 ohm budget.
     - analysis/switch.tcl gives 49.5 kohm um for a single pfet_01v8 at
       that state against 38.9 at the ss_cold corner, both with 42 mV across
       the channel (analysis/switch.txt). The review's estimate of 63 kohm um
       was high, but a 9.7 mm array still has 49.5 kohm um over 9.7 mm, 5.1 ohm
       of channel, against its 4.2 ohm budget.
     - Fixed.
     - The arrays are sized at their worst corner and at the split-rail
       state, which makes the VL array 12.8 mm and the VM array 1.68 mm.
       The project rows ``pswitch_ron_split`` and ``pswitch_vm_ron_split`` in
       signoff/primitives.toml measure the extracted arrays at that state.
       The hold and move benches must also hold the rails at independent
       extremes (``unbuilt:bench:hold`` and ``unbuilt:bench:move``).
   * - 4
     - A move from VM to VH with VH = VDDC = 1.8 V ends when the LDO target
       passes VH + 20 mV = 1.82 V. The replica's source is pulled up from
       VDDC and cannot pass 1.8 V, and no bias current in a resistor can make
       a 1.82 V reference, so the move never ends and BUSY stays high.
     - Read from the plan's comparator table. No part of it is built.
     - Held; the comparator is not built yet.
     - An up move ends by comparing VRAMP with VD less a replica VSG plus
       20 mV, both below VDDC, with an input stage that covers that range.
       The rule is in ``unbuilt:schematic:comparator``, and a move to VH at
       VH = VDDC in ``unbuilt:bench:move``.
