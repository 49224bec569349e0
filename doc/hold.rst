Hold
====

Every state-holding node of the library is held in both of its states by a network that
conducts in every input state in which neither the set nor the reset network does. The
hold-low path of a rail is its feedback nFET in series with a bank of input nFETs, so it
opens when the last input returns. The hold-high path of a Direct-logic rail is a pFET gated
by the rail, and in c2_x1 it is the dual of the hold-low path. Three checks show that these
paths exist and work: the hold bench at the locked corners, the switch-level check of every
schematic, and the hold bench at the kit's sf and fs sections as a study.

Hold bench
----------

``benches/hold.sp`` is written by ``python -m wisp_rail.benches.hold write benches/hold.sp``
and run by signoff at tt and ss on the extracted netlists. It takes each state-holding cell
into every state that the four-phase protocol reaches and in which a rail holds, and holds
it there for 100 us. An input pair arrives only while every output is low and returns only
while an output is high. Each state has its own instance, and all instances run side by side
in one transient.

.. list-table::
   :header-rows: 1
   :widths: 14 12 12 12 12

   * - Cell
     - Inputs partly arrived
     - Codeword, other rail held
     - Inputs partly returned
     - States
   * - c2_x1
     - 2
     - 0
     - 2
     - 4
   * - dl_and2_x1
     - 4
     - 4
     - 6
     - 14
   * - dl_xor2_x1
     - 4
     - 4
     - 8
     - 16

Every held rail is taken, so no state is left out on an argument that it is no worse than
another. In a state with inputs partly arrived both rails of a Direct-logic gate are held
low. In a state with inputs partly returned the set rail is held high and the other rail
held low.

.. list-table::
   :header-rows: 1
   :widths: 30 40

   * - Setting
     - Value
   * - Inputs
     - ideal sources, 100 ps ramps, one event every 2 ns from 1 ns
   * - Hold window
     - 10 ns to 100.01 us, every input still
   * - Aggressor
     - 1 fF from each held output to a source that swings rail to rail every 5 us with
       100 ps edges, the first 2.5 us into the hold
   * - Output load
     - none besides the aggressor's capacitor
   * - Time step
     - at most 10 ns, shortened by the simulator at every edge; gear integration, trtol 1
   * - Solver
     - KLU

The post-processing (``python -m wisp_rail.benches.hold post``) checks that VPWR, every
input and the aggressor did what the deck plans, and prints three figures for each cell, the
worst over its states and held rails, in % of the corner's VPWR.

.. list-table::
   :header-rows: 1
   :widths: 30 50

   * - Figure
     - Meaning
   * - ``hold.CELL_droop_pct``
     - distance of a held output from its rail at the end of the hold; the row CELL_hold
       bounds it at 10 %
   * - ``hold.CELL_worst_pct``
     - largest distance of a held output from its rail during the hold, where the
       aggressor's edges move the output for a moment
   * - ``hold.CELL_node_pct``
     - distance of the internal node that drives a held output from its own rail at the end

The figures of the last run are in each cell's datasheet and in ``doc/comparison.rst``,
from ``doc/hold.csv``. The internal nodes n, n0 and n1 carry li1 labels in the layouts, so
the bench reads them under a layout fault as well.

The fault c2_feedback_cut gates the hold devices of c2_x1 by VGND and VPWR instead of Y,
in schematic and layout alike, so n floats wherever A and B differ. In the fault run of
``signoff run signoff/wisp_rail.toml`` on 2026-12-21 the output of c2_x1 left its high rail
in both states with the inputs partly returned: at ss it crossed half of VPWR 3.6 us and
4.3 us into the hold and ended at 100 %, and at tt it crossed after 43 us and 54 us and
ended at 99.48 %. Both states with the inputs partly arrived held.

Switch-level check
------------------

``python -m wisp_rail.studies.switchlevel`` reads every schematic in ``cells/``. An nFET conducts
when its gate is 1 and a pFET when its gate is 0. For each state-holding node it walks every
state that single legal input changes reach from the spacer, and the moment after each
change before the outputs move. In each, a path of conducting devices through internal nets
must join the node to the rail of its target value, which is 0 under a set, 1 under a reset
and the node's own value otherwise. No path to the other rail may conduct, except a set
network against a pFET gated by the rail itself, a fight that the writability study sizes.
A combinational cell must drive every gate net to exactly one rail in every legal input
state, and its outputs must follow its function. A schematic that the check cannot read, or
a gate whose value it cannot know, fails it. ``make check`` runs it on every cell.

The planted case S1 (``tests/faults/dl_and2_hold_high_missing.patch``) removes XMP9, the
hold-high pFET of Y1 in dl_and2_x1, in schematic and layout alike, and still passes LVS.
``tests/test_switchlevel.py`` applies it to a copy, where the check fails at n1 with no path
to VPWR while Y1 is low and the reset stack is off.

Study at sf and fs
------------------

sky130's pfet_01v8 leaks about 60 times more per um than nfet_01v8_lvt at tt and ss, so at
the locked corners the reset stack's leakage holds a node whose hold-high pFET is missing.
``python -m wisp_rail.studies.holdstudy``, run by ``make check``, runs the bench's own
deck at the kit's sf section (fast nFETs, slow pFETs) and fs section, 1.60 V and 100 C, on
the extracted netlists and on the S1 copy, which ``make copies`` patches, draws and extracts
under ``build/copies/``. Its report is ``doc/hold_study.rst``.

.. list-table::
   :header-rows: 1
   :widths: 20 10 20 30

   * - Netlist
     - Corner
     - Output at end
     - Outcome
   * - drawn cells
     - sf, fs
     - 0.00 %
     - every cell holds
   * - S1 copy
     - tt
     - 0.00 %
     - holds; n1 ends 18.4 % of VPWR from its rail
   * - S1 copy
     - ss
     - 0.00 %
     - holds; n1 ends 1.5 % from its rail
   * - S1 copy
     - sf
     - 100 %
     - Y1 rises falsely 9.0 to 40.7 us into the hold in each of the 11 states that hold
       it low
   * - S1 copy
     - fs
     - 0.00 %
     - holds

The tt and ss rows come from ``python -m wisp_rail.studies.holdstudy --no-drawn
--corners tt,ss`` with the S1 copy, and the sf and fs rows from ``doc/hold_study.rst``, both
run on 2026-12-21. At the locked corners the hold bench cannot see S1, and the switch-level
check and the sf study can.

The study also compares the drift of c2_feedback_cut's floating node at ss with a hand
estimate from the same extracted netlist: the leakage current into n at an operating point,
with n forced to the voltage it passes early in the hold, divided by n's capacitance from
one ac point. The bench's rate and the estimate must agree within a factor of 2; the report
gives the ratio.

Time
----

In the run of ``.ci/run`` on a clean clone under ``taskset -c 0,1`` (2 cores) on 2026-12-21,
the signoff hold session of the 34 instances took 177 s at tt and 167 s at ss, each on a core
of its own, and the study's sessions 196 s at sf and 192 s at fs. The study as a whole took
282 s. A 10 us run of the deck at ss with the default solver measured 2,319 Newton
iterations over 1,082 steps, with 16 s of its 31 s in device evaluation and 7 s in the
sparse solver. KLU took that run from 32 s to 22 s, and the device evaluation is what
remains.
