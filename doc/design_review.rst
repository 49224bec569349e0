Design review
=============

The plan has four design reviews: the first before any cell was drawn, with short ngspice
runs, a second list of cases read from the plan and the specification, and two more as the
plan grew. This page carries the first two and the cases of the fourth on which the
Direct-logic drawing turns. Each finding
is listed with the case that fails, the fix that the project carries, and the test or run
that covers it. Where that test belongs to a part that is not built yet, the row names
the part, and the item stands in ``signoff/pending`` under the key given.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A ratioed keeper (lvt nFET, W 0.42 um, L 0.5 um) holds the internal node of
       dl_and2_x1 at 0.09 V against a 4-high pFET reset stack at ss, so the rail never
       returns to the spacer.
     - high
     - No ratioed keeper on the reset side. The hold-low path is the rail's feedback nFET
       in series with a bank of the input nFETs, which opens when the last input returns.
       Only a weak hold-high pFET remains, and it meets the lvt set network alone.
     - The writability study (``python -m wisp_rail.studies.writability``, run by
       ``make check``) sets each rail by each minterm against its hold-high pFET and resets
       it through its stack, with the rail held at its old value. Run on 2026-12-20 on the
       extracted netlists of c2_x1, dl_and2_x1 and dl_xor2_x1, at ss 100 C and at the kit's
       skewed sections fs (slow nFETs, fast pFETs) and sf (the reverse) at 100 C and -40 C,
       all at 1.60 V, every one of the 42 cases passed. In both Direct-logic gates (set
       nFETs 0.52 um against a 0.42 um hold pFET) the highest set node was 0.449 V against a
       switching point of 0.839 V (fs, 100 C), and the least set margin 0.390 V. Every reset
       node reached 1.600 V, at least 0.761 V above the switching point, because no hold
       device meets a reset stack. The 6-high stacks come with dl_maj3_x1
       (``brief:review:R1_writability``). The late and rails11 rows of the dualrail bench at
       ss and signoff logic at ss cover it too.
   * - R2
     - Driven to full VPWR, a level shifter whose pull-downs cannot flip from a 1.08 V
       input passes logic and arcs, with delays optimistic by ten times.
     - high
     - ``levels`` on A0 and A1 tied to the corner parameter vddl; inputs characterised
       with a ramp to VDDL and a threshold at 50 % of VDDL; VDDL is their related power pin.
     - signoff logic and arcs on ls_dr_x1 and the row ls_dr_x1_delay, with ls_dr_x1
       (``brief:review:R2_levels``).
   * - R3
     - Counted by transients, characterisation alone took 52 to 153 minutes on 2 cores,
       and the adders as macros about 23 hours.
     - high
     - Budget in transients with measured times per point; the adder bench stands in for
       the arrays' logic and arcs; small bench sessions; stage times printed by CI.
     - ``.ci/run`` prints the time of each stage; each issue that adds cells reports a
       2-core run.
   * - R4
     - At ss, a NAND2 and inverter output stage of iso_spc_x1 rises to 10.6 % of VPWR while
       VPWR ramps up slowly with the data at 0 V.
     - medium
     - The output stage is a NOR with ISO; excursions are given in % of the corner's VPWR
       over a 100 us ramp.
     - The powerdown bench's row iso_spc_x1_up_out: 5.91 % at tt and 6.34 % at ss on the
       extracted iso_spc_x1, against 12.34 % and 8.39 % for two kit
       lpflow_inputiso0p_1 (``doc/power.rst`` names the run). The data NANDs keep two off
       pFETs between each output and VPWR during the ramp. ls_dr_x1_up_out comes with
       ls_dr_x1 (``brief:review:R4_powerup``).
   * - R5
     - With C-only extraction the extracted FET and its reference differ only in the model,
       so the drive ratio is 1.000 whatever the strapping.
     - medium
     - signoff/pcells.toml extracts with ``parasitics = "rc"``; each instance is compared
       with its own hand-written CDL; wide fingers are strapped on met1.
     - Fault pcell_li1_strap, with the PCell sweep (``brief:fault:pcell_li1_strap``).
   * - R6
     - A VDDL inverter pFET in the VPWR n-well forward-biases into a switched-off VPWR
       domain and holds it at 0.31 to 0.64 V.
     - medium
     - The VDDL inverters sit in an n-well of their own, tied to VDDL and 1.27 um from the
       VPWR well.
     - Powerdown row ls_dr_x1_backfeed, with ls_dr_x1 (``brief:review:R6_backfeed``).
   * - R7
     - A 0.30 um VDDL rail on met3 cannot take a via3 (via3.4, via3.5) nor a via2 (m3.4).
     - medium
     - The frame's VDDL track is 0.40 um wide at y = 1.02 um (1.70 um in flipped rows);
       the shifters are fixed in one column under the met4 stripe.
     - The track's numbers are tested in ``tests/test_frame.py``; the routed check with
       ls_dr_x1 in a normal and a flipped row comes with VDDL in the block
       (``brief:review:R7_vddl_routed``).

Findings while drawing
----------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R8
     - A slice with no HVTP leaves a hole in the kit's HVTP band. Where the holes of two
       rows are staggered, two HVTP shapes meet at a single corner on the shared VPWR rail,
       and the KLayout deck reports hvtp.1 and hvtp.2 (c2_x1 beside dfxtp_1 under another
       c2_x1). Squares of HVTP in the slice's top corners do not help: two c2_x1 one column
       apart leave 0.08 um between their squares.
     - high
     - The frame draws HVTP 0.38 um deep along the whole top edge of every slice, so the
       band is continuous across every junction and the shared rail. pFET gates stay
       0.18 um below it (hvtp.4 as a layer rule), which limits a pFET finger to 0.675 um.
     - signoff abutment, with nand2_1, dfxtp_1 and fill_1; ``tests/test_frame.py`` for the
       strip and the pFET ceiling.
   * - R9
     - Every lvt slice drew LVTN from its bottom edge, the centre of the shared VGND rail,
       and no kit cell has LVTN. Where one of our cells ends at the x at which another
       begins in the row that shares the rail, the two LVTN shapes meet at a single
       corner, and the KLayout deck reports lvtn.1a and lvtn.2 (c2_x1 with dl_xor2_x1 beside
       dfxtp_1, and c2_x1 with dl_and2_x1 beside fill_1, the Direct-logic gates in 24 and
       25 columns).
     - high
     - The frame keeps LVTN 0.19 um (half of lvtn.2) or more above the bottom edge of
       every slice, so the LVTN of two rows that share a rail is never closer than
       0.38 um. nfet_01v8_lvt gates stand 0.37 um or more above the edge (lvtn.4b adds
       0.18 um), which leaves an nFET finger of 0.52 um with one licon level under the
       gate band. The frame check refuses a slice whose LVTN or lvt gate comes lower.
     - signoff abutment with the Direct-logic gates in 24 and 25 columns;
       ``tests/test_frame.py`` for the floor either side of the limit;
       ``tests/test_parts.py`` for every drawn cell.
   * - R10
     - The static current of iso_spc_x1 was to be checked by hand, as the off devices'
       widths times the leakage per um of pfet_01v8 and nfet_01v8_lvt measured on 1 um
       devices (0.28 nA/um and 4.7 pA/um at tt). That gives 0.118 to 0.50 nA at tt, with
       each stack of two off devices counted as nothing or as one device, but the
       powerdown bench reads 0.031 nA on the schematic. An off pfet_01v8 of 0.42 um leaks
       14.4 pA at tt, 0.034 nA/um, against 0.282 nA at 1 um.
     - low
     - The estimate is kept as written and fails (``brief:test:iso_static_hand``). The
       bench's post-processing is checked instead against an operating point of the same
       netlist in the same state, within 5 %.
     - ``tests/test_powerdown.py``, which also runs the two single devices.
   * - R11
     - Reset-stack nodes drift while a Direct-logic side state waits, so B return delays
       run slower settled than walked.
     - low
     - p0b drawn as stubs and a neck; tables hold the walked and settled runs' mean.
     - benches ``waited_and2``, ``waited_xor2``.
   * - R12
     - Port buffers on VPWR ahead of iso_spc_x1 conduct while a port from a switched-off
       domain floats, so the block loses the cell's floating-input protection.
     - low
     - Stated in ``doc/usage.rst``.
     - none; no row bounds the block's current.

Cases of the second review
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 30 30

   * - Case
     - Failing case
     - Rule taken
     - Status
   * - 1
     - The hold bench sets each cell and holds it, so only the path that keeps the internal
       node low is tried. A Direct-logic gate whose weak hold-high pFET is missing in
       schematic and layout alike still passes, although leakage through the set network
       lifts its node within the 100 us hold.
     - Every hold runs from both output states: output high with the inputs partly
       returned, and output low with the inputs partly arrived. The droop figure is the
       worse distance from the rail.
     - Fixed. The hold bench takes every state that the four-phase protocol reaches and
       in which a rail holds, from both output levels (34 states of c2_x1, dl_and2_x1 and
       dl_xor2_x1), and the droop row is the worst distance from the rail. The case as
       written does not fail at the locked corners: removing the hold-high pFET of Y1
       from dl_and2_x1 (planted case S1) leaves the output within 0.00 % of its rail
       at tt and ss, because the reset stack's pFET leakage holds n1. The switch-level
       check fails the S1 copy at n1, and the hold study at sf, 1.60 V, 100 C sees Y1
       rise 9.0 to 40.7 us into the hold, while the drawn cells hold at sf and fs.
       ``doc/hold.rst`` gives the runs.
   * - 2
     - add4_dl and add4_dims keep a pending Liberty row that no later step removes, so the
       list can never be empty and no release can be cut. A release at step 7 would also
       be cut with most cells still pending.
     - A step makes the adders' Liberty from the leaf cells' timing (OpenSTA's timing
       model writer) and checks it against the adder bench. The first release follows the
       step that empties ``signoff/pending``.
     - Not built yet (``brief:review:adder_liberty``).
   * - 3
     - With 4 by 4 tables for the full adders, characterisation takes 3,520 x 0.84 s plus
       5,800 x 0.21 s, 4,175 s or 35 minutes on 2 cores, not 20, which takes CI past 60
       minutes once the full adders exist.
     - The full adders get 3 by 3 tables and the other cells of over 60 transistors 4 by 4,
       about 20 minutes by the same figures. Interpolation error and time are measured on
       a full-adder schematic when the characteriser is built.
     - Still open (``brief:review:adder_tables``). Measured with the characteriser on a
       106-transistor Direct-logic full-adder study netlist: a point takes 0.86 s at a
       10 ps maximum step, as budgeted, but the 3 by 3 grid is off by up to 16.1 %
       (15.1 ps) between its points at tt, and with the characteriser's quiet-edge and
       leakage runs the estimate is 33 minutes on 2 cores, not 20.

Cases of the fourth review
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 30 30

   * - Case
     - Failing case
     - Rule taken
     - Status
   * - U1
     - Each return charges the hold bank's node h through the rail's feedback nFET until
       the inverter switches, and in the drawn gates h carries more wiring than n1 or n0.
       Cutting the wiring of n0 and n1 alone leaves the return well short of the
       junction-annotated schematic.
     - h, q and r are critical nodes beside n0 and n1. Their wiring is measured on every
       drawing, and the Direct-logic gates are to be drawn with one group of columns per
       rail and the bank between both feedback nFETs.
     - The node report of the speed study gives the wiring to the supplies and to each net,
       and the junction area, of every internal node of both drawn gates
       (``doc/dl_speed.rst``). The drawing is the one the page measures; the column-group
       arrangement is open (``brief:review:U1_column_groups``).
   * - U4
     - A reset stack of A1 and B1 alone on Y1 of dl_and2_x1 meets the hold-low path in the
       legal state A0 high, B at the spacer and Y1 high, which single legal input changes
       reach without a full spacer. Both paths conduct and n1 settles between the rails.
     - A reset stack holds every input rail that can be high while its rail is set in any
       legal input state, so both rails of dl_and2_x1 keep stacks of all four input rails.
     - Covered. The switch-level check walks every state that single legal input changes
       reach from the spacer, and the drawn gates pass it in ``make check``. The case
       ``tests/cases/switchlevel/dl_and2_x1_two_high.spice``, with Y1's stack cut to A1 and
       B1, fails it at n1 in three states, A0 high with B at the spacer and Y1 high among
       them (``tests/test_switchlevel.py``).
