.. written by `python -m wisp_rail.views.comparison --run build/signoff/wisp_rail` from the runs' spec/values.csv and dualrail logs and from the schematics; edit those, not this

Comparison
==========

The Direct-logic cells build each output rail as one generalized C-element, set by the minterms of that rail and reset once every input is back at the spacer. This page sets their transistor counts and the figures of the dualrail bench beside the counts of *Area and Speed Oriented Implementations of Asynchronous Logic Operating Under Strong Constraints* (page "Comparison") and beside two references built from the kit: the single-rail pair, in which sky130_fd_sc_hd__and2_1 drives Y1 and sky130_fd_sc_hd__or2_1 drives Y0, and a DIMS AND of sky130_fd_sc_hd__maj3_1 C-elements and a sky130_fd_sc_hd__or3_1. The counts are compared and are not pass marks.

Transistors
-----------

The library's cells are counted in their schematics (``cells/NAME.spice``) and the kit references in the kit's ``libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice``. The document's counts are those of its page "Comparison" at two inputs.

.. list-table::
   :header-rows: 1
   :widths: 14 14 10 7 7 10 12 12

   * - Circuit
     - Style
     - Inputs
     - nFETs
     - pFETs
     - Transistors
     - Document, Direct logic
     - Document, DIMS
   * - c2_x1
     - Muller C-element
     - 2 single-rail
     - 6
     - 6
     - 12
     -
     -
   * - dl_and2_x1
     - Direct logic
     - 2 pairs
     - 14
     - 12
     - 26
     - 22
     - 24
   * - dl_xor2_x1
     - Direct logic
     - 2 pairs
     - 14
     - 12
     - 26
     - 22
     - 24
   * - and2_1 plus or2_1
     - kit, single-rail
     - 2 pairs
     - 6
     - 6
     - 12
     -
     -
   * - 4 maj3_1 plus or3_1
     - kit, DIMS
     - 2 pairs
     - 32
     - 32
     - 64
     -
     -

At three inputs the document gives 34 transistors for Direct logic against 64 for DIMS. No three-input cell is in the dualrail bench. The document's delays are in a unit that its slides do not state, so they are not set beside ours.

Bench
-----

The dualrail bench (``benches/dualrail.sp``) takes every cell through every codeword, every order of arrival and every order of return, from the spacer and back. Each input is driven through a sky130_fd_sc_hd__buf_1, and each output rail drives four sky130_fd_sc_hd__inv_1 inputs. Each circuit and its buffers have supplies of their own, and the loads share VPWR. A delay is taken from the last input's 50 % crossing to the 50 % crossing of the output rail. The cycle is the worst codeword delay plus the worst return delay, which is the part of the four-phase cycle that the gate itself adds.

A sequence is early where an output rail rises through 10 % of VPWR before the last input arrives, and late where a high rail falls through 90 % of VPWR before the last input returns. Both rails high counts the simulator's samples at which both rails of an output pair are above half of VPWR. The kit pair is not delay-insensitive. Its or2_1 rail rises as soon as one pair holds a 0 and, where only one pair does, falls as soon as that pair returns. Its and2_1 rail falls on the first input to return. Its early and late counts are therefore not zero, and its delays from the last input can be negative. The kit's DIMS AND is delay-insensitive, as ours are.

The energy per cycle is the charge drawn from a circuit's own supply from the start of its first sequence to the end of its last, times VPWR, over its number of sequences, each of which is one four-phase cycle. It includes the charging of the four load inputs on each rail.

Figures at tt (1.80 V, 25 C)
----------------------------

From the ``signoff run`` in ``build/signoff/wisp_rail``: the rows early, late and both rails high of the library's cells from its ``spec/values.csv``, the other figures from ``spec/dualrail/tt/post.log``. The inputs reached the cell pins with a slew of up to 93 ps (20 % to 80 %) from ramps of 100 ps, and the time step was at most 10 ps.

.. list-table::
   :header-rows: 1
   :widths: 14 9 10 10 10 9 7 7 10

   * - Circuit
     - Netlist
     - Codeword delay (ps)
     - Return delay (ps)
     - Cycle (ps)
     - Sequences
     - Early
     - Late
     - Both rails high (samples)
   * - c2_x1
     - extracted
     - 189.2
     - 231.4
     - 420.5
     - 4
     - 0
     - 0
     -
   * - dl_and2_x1
     - extracted
     - 245.7
     - 467.7
     - 713.4
     - 16
     - 0
     - 0
     - 0
   * - dl_xor2_x1
     - extracted
     - 253.1
     - 486.4
     - 739.5
     - 16
     - 0
     - 0
     - 0
   * - and2_1 plus or2_1
     - extracted
     - 169.9
     - 270.6
     - 440.6
     - 16
     - 8
     - 8
     - 0
   * - 4 maj3_1 plus or3_1
     - extracted
     - 355.3
     - 805.3
     - 1160.6
     - 16
     - 0
     - 0
     - 0

Figures at ss (1.60 V, 100 C)
-----------------------------

From the ``signoff run`` in ``build/signoff/wisp_rail``: the rows early, late and both rails high of the library's cells from its ``spec/values.csv``, the other figures from ``spec/dualrail/ss/post.log``. The inputs reached the cell pins with a slew of up to 129 ps (20 % to 80 %) from ramps of 100 ps, and the time step was at most 10 ps.

.. list-table::
   :header-rows: 1
   :widths: 14 9 10 10 10 9 7 7 10

   * - Circuit
     - Netlist
     - Codeword delay (ps)
     - Return delay (ps)
     - Cycle (ps)
     - Sequences
     - Early
     - Late
     - Both rails high (samples)
   * - c2_x1
     - extracted
     - 279.2
     - 346.0
     - 625.2
     - 4
     - 0
     - 0
     -
   * - dl_and2_x1
     - extracted
     - 392.6
     - 698.1
     - 1090.7
     - 16
     - 0
     - 0
     - 0
   * - dl_xor2_x1
     - extracted
     - 405.6
     - 729.5
     - 1135.1
     - 16
     - 0
     - 0
     - 0
   * - and2_1 plus or2_1
     - extracted
     - 267.7
     - 462.8
     - 730.5
     - 16
     - 8
     - 8
     - 0
   * - 4 maj3_1 plus or3_1
     - extracted
     - 573.4
     - 1410.6
     - 1984.0
     - 16
     - 0
     - 0
     - 0

Direct logic against the kit
----------------------------

dl_and2_x1 beside the two dual-rail ANDs that a designer would build from the kit: the single-rail pair, and the DIMS AND of four sky130_fd_sc_hd__maj3_1, each wired as a C-element with X back on C, for the minterms A1 B1, A0 B0, A0 B1 and A1 B0, where the A1 B1 element drives Y1 and a sky130_fd_sc_hd__or3_1 of the other three drives Y0. The energy is that drawn from the circuit's own supply per four-phase cycle, and with drivers adds that of its input buffers. The area of dl_and2_x1 is read from ``build/signoff/wisp_rail/report.json``. The kit cells' areas come from the SIZE lines of the kit's ``libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef``.

.. list-table::
   :header-rows: 1
   :widths: 16 16 9 9 9 9 9 9 8 8

   * - Circuit
     - Corner
     - Netlist
     - Codeword delay (ps)
     - Return delay (ps)
     - Cycle (ps)
     - Energy (fJ per cycle)
     - With drivers (fJ per cycle)
     - Area (um2)
     - Transistors
   * - dl_and2_x1
     - tt (1.80 V, 25 C)
     - extracted
     - 245.7
     - 467.7
     - 713.4
     - 87.7
     - 151.8
     - 30.03
     - 26
   * - and2_1 plus or2_1
     - tt (1.80 V, 25 C)
     - extracted
     - 169.9
     - 270.6
     - 440.6
     - 52.5
     - 95.4
     - 12.51
     - 12
   * - 4 maj3_1 plus or3_1
     - tt (1.80 V, 25 C)
     - extracted
     - 355.3
     - 805.3
     - 1160.6
     - 92.1
     - 160.4
     - 46.29
     - 64
   * - dl_and2_x1
     - ss (1.60 V, 100 C)
     - extracted
     - 392.6
     - 698.1
     - 1090.7
     - 70.9
     - 122.5
     - 30.03
     - 26
   * - and2_1 plus or2_1
     - ss (1.60 V, 100 C)
     - extracted
     - 267.7
     - 462.8
     - 730.5
     - 41.1
     - 76.2
     - 12.51
     - 12
   * - 4 maj3_1 plus or3_1
     - ss (1.60 V, 100 C)
     - extracted
     - 573.4
     - 1410.6
     - 1984.0
     - 72.5
     - 127.1
     - 46.29
     - 64

Hold
----

The hold bench (``benches/hold.sp``) holds each state-holding cell for 100 us in every state that the four-phase protocol reaches and in which a rail holds: inputs partly arrived with the rails low, inputs partly returned with a rail high, and, for the Direct-logic gates, a codeword with the other rail held low. Each held rail is unloaded but for 1 fF to an aggressor that swings rail to rail every 5 us. Distances are in % of VPWR, the worst over the states and rails of the cell. The row's figure is the distance of the held output at the end. During the hold the aggressor's edges move the output for a moment, which the second column gives. The last column is the internal node that drives the output, at the end.

.. list-table::
   :header-rows: 1
   :widths: 12 20 9 6 10 10 10

   * - Cell
     - Corner
     - Netlist
     - States
     - Output at end (%)
     - Output during (%)
     - Node at end (%)
   * - c2_x1
     - tt (1.80 V, 25 C)
     - extracted
     - 4
     - 0.000
     - 5.86
     - 0.000
   * - dl_and2_x1
     - tt (1.80 V, 25 C)
     - extracted
     - 14
     - 0.000
     - 5.99
     - 0.000
   * - dl_xor2_x1
     - tt (1.80 V, 25 C)
     - extracted
     - 16
     - 0.000
     - 5.98
     - 0.000
   * - c2_x1
     - ss (1.60 V, 100 C)
     - extracted
     - 4
     - 0.000
     - 7.35
     - 0.000
   * - dl_and2_x1
     - ss (1.60 V, 100 C)
     - extracted
     - 14
     - 0.000
     - 7.66
     - 0.000
   * - dl_xor2_x1
     - ss (1.60 V, 100 C)
     - extracted
     - 16
     - 0.000
     - 7.64
     - 0.001

From the ``signoff run`` folders ``spec/hold/tt``, ``spec/hold/ss``. The time step was at most 10 ns and the input ramps 100 ps.
