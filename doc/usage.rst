Using the library
=================

The cells are drawn on the kit's ``unithd`` site, 2.72 um high, with the rails, wells and
implants of ``sky130_fd_sc_hd``. They share rows with the kit's cells and route with the
stock sky130hd platform of OpenROAD-flow-scripts (ORFS), which also places the kit's tap
and fill cells around them.

Views
-----

.. list-table::
   :header-rows: 1

   * - View
     - Files
     - Made by
   * - LEF abstract
     - ``lef/*.lef``
     - committed
   * - Liberty, tt 1.80 V 25 C
     - ``lib/wisp_rail__tt_025C_1v80.lib``
     - committed
   * - Liberty, ss 1.60 V 100 C
     - ``lib/wisp_rail__ss_100C_1v60.lib``
     - committed
   * - Verilog with path delays
     - ``verilog/*.v``
     - committed
   * - GDS
     - ``build/gds/*.gds``
     - ``make layout``

The GDS is not committed. Run ``make layout`` in a clone of the library before the flow
reaches its final merge.

An ORFS design
--------------

Add these lines to the design's ``config.mk``, with ``WISP_RAIL`` set to the clone:

.. code-block:: make

   WISP_RAIL ?= /path/to/wisp-rail
   export ADDITIONAL_LEFS += $(wildcard $(WISP_RAIL)/lef/*.lef)
   export ADDITIONAL_LIBS += $(WISP_RAIL)/lib/wisp_rail__tt_025C_1v80.lib
   export ADDITIONAL_GDS  += $(wildcard $(WISP_RAIL)/build/gds/*.gds)
   export BUFFER_PORTS_ARGS = -buffer_cell sky130_fd_sc_hd__buf_2

The last line is needed only where the ports are buffered. A port buffer is powered by
VPWR, so an input port from a switchable domain that is buffered ahead of ``iso_spc_x1``
draws crowbar current while the sender leaves it floating. Without the last line the
resizer chose ``sky130_fd_sc_hd__clkdlybuf4s50_1``, a delay cell, for the 33 port buffers
of the routed block below (``make block`` before the line was added).

The cells are instantiated by name in structural Verilog, as in ``blocks/core/core.v``.
The Liberty of a corner is one file that holds every cell, so the design takes one
``ADDITIONAL_LIBS`` entry whatever cells it uses. The platform times the design at tt only. The ss Liberty
is there for the user's own slow-corner analysis and has not been run through the flow.

An asynchronous design has no clock. A virtual clock with zero input and output delay
lets the flow time every path from the input rails to the outputs, and its period is
then the latency bound. The C-element's arcs are ``combinational`` timing arcs with
``when`` conditions, so OpenSTA times them like any gate's.

.. code-block:: tcl

   create_clock -name vclk -period 2.5
   set_input_delay  0 -clock vclk [all_inputs]
   set_output_delay 0 -clock vclk [all_outputs]

The routed block
----------------

``blocks/core/`` holds a block that ``make block`` runs through ORFS into ``build/block/``.
Its final ODB and GDS are the ``[routed]`` entry of ``signoff/wisp_rail.toml``, and
signoff's routed check runs DRC and LVS on the GDS and checks that every row cell of the
library is placed in it as now drawn.

The block is an 8-bit dual-rail half adder with completion detection. Both input words
enter through ``iso_spc_x1``, which holds every pair at the spacer while ``iso`` is high, so
the block survives the power-down of the domain that sends them. Its input ports are
buffered ahead of ``iso_spc_x1``, so the block draws crowbar current while a port floats.
Each bit takes a pair of each input word through a ``dl_xor2_x1`` for the sum and a
``dl_and2_x1`` for the carry. Each of the 16 result pairs is valid once one of its rails
is high, and a tree of C-elements joins the 16 valid signals, so ``done`` rises once every
result pair holds a codeword and falls once every one has returned to the spacer. Because
the Direct-logic gates keep the strong constraint, ``done`` also tells that every input
pair has arrived or returned.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - ``a0[7:0]``, ``a1[7:0]``
     - in
     - rails 0 and 1 of each bit of the first word
   * - ``b0[7:0]``, ``b1[7:0]``
     - in
     - rails 0 and 1 of each bit of the second word
   * - ``iso``
     - in
     - high while the sending domain is off: both words are held at the spacer
   * - ``s0[7:0]``, ``s1[7:0]``
     - out
     - sum, a xor b, per bit
   * - ``c0[7:0]``, ``c1[7:0]``
     - out
     - carry, a and b, per bit
   * - ``done``
     - out
     - completion of the result word

.. list-table::
   :header-rows: 1

   * - Stage
     - Cells
   * - isolation of each input pair
     - 16 ``iso_spc_x1``
   * - sum and carry of each bit
     - 8 ``dl_xor2_x1``, 8 ``dl_and2_x1``
   * - pair valid, ``y0 + y1`` of each result pair
     - 16 ``sky130_fd_sc_hd__or2_1``
   * - completion tree, 16 to 1 in four levels
     - 15 ``c2_x1``
   * - port buffers and the ``iso`` fanout, inserted by the flow
     - 66 ``sky130_fd_sc_hd__buf_2``, 1 ``sky130_fd_sc_hd__buf_12``

The floorplan is a 60 um square core in an 80 um die, so that the platform's power grid
has two met4 and two met5 straps over it. The placement density is 0.30. At 0.40 the
detailed router needed 11 iterations for this block, against 6 at 0.30, to clear the
crowding at the input pins of neighbouring cells (flow runs on 8 cores while iso_spc_x1
was added). ``OR_SEED`` is fixed at 1 and ``NUM_CORES`` is what ``nproc`` reports.

That crowding lay at the Direct-logic gates. dl_and2_x1 and dl_xor2_x1 carry their four
input pins side by side in the gate band, each reachable on one row between the cell's own
met1 runs. With the detailed router stopped after its fourth pass on the block as routed
before the change below, all 20 violations left were met1 spacing at those pins, in the
sum and carry gates of bits 5 to 7, and the router then spent most of its time in a fifth
pass on those tiles. The two gates now give the met1 runs of A0, A1 and B0 as pin shapes
as well as the gate contacts, so a router can land anywhere along them, and the detailed
route ends with no violation after its third pass.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - standard-cell area
     - 1399 um\ :sup:`2` (41 % utilisation, as ORFS reports it)
   * - worst latency to ``done``, tt Liberty
     - 2.14 ns, from ``iso`` rising through ``buf_2``, ``buf_12`` (fanout 16),
       ``iso_spc_x1`` (ISO to Y1 falling), ``dl_xor2_x1``, ``or2_1`` and four ``c2_x1``,
       0.36 ns of slack on the 2.5 ns virtual clock
   * - instances, with taps, fill and decap
     - 523
   * - signoff routed check
     - no DRC violation in Magic or KLayout, 1408 devices matched by LVS
   * - ``make block`` on 2 cores
     - 110 s

All figures are from one run of ``.ci/run`` on a clean clone under ``taskset -c 0,1``:
the area from ``6_report.log`` and the latency from ``6_finish.rpt`` in
``build/block/``, the instances and the check from signoff's ``report.json``, and the time
from the ``block`` stage, which also draws the layouts.

Adding a cell
-------------

``ADDITIONAL_LEFS`` and ``ADDITIONAL_GDS`` take every file in ``lef/`` and
``build/gds/``, and the Liberty of each corner holds every cell, so a new cell needs no
change to ``config.mk``. It must be wired into ``core.v`` in the change that adds it to
``[library] cells``, because signoff's routed check fails while a row cell of the library
is missing from the block. A cell goes where it does its work in the datapath, never as
a lone instance.

.. list-table::
   :header-rows: 1

   * - Cells
     - Place in the block
   * - ``cd_or2_x1``
     - replaces the kit's ``or2_1`` as pair valid
   * - ``c2_x2``, ``c3_x1``
     - the completion tree, ``c2_x2`` where a join drives a long net and ``c3_x1``
       where three signals join
   * - ``dl_and2_x1``, ``dl_xor2_x1``, ``dl_maj3_x1``, ``dims_and2_x1``
     - a dual-rail function of two input words, ahead of the completion detector
   * - ``fa_dl_x1``, ``fa_dims_x1``
     - the adder bits, with their own completion trees
   * - ``iso_spc_x1``
     - on the input rails from the neighbouring power domain
   * - ``ls_dr_x1``
     - on the input rails from the VDDL domain, placed in one column under the VDDL
       met4 stripe by the floorplan script
   * - ``th13_x1``, ``th23_x1``, ``th23w2_x1``, ``th33w2_x1``
     - an NCL slice of the datapath beside the Direct-logic one
   * - ``hs_dvs_x1``
     - the handshake, acknowledging the input word from ``done``
