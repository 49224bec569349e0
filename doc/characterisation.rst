Characterisation
================

The Liberty files in ``lib/`` are written by ``python -m wisp_rail liberty`` (``make
liberty``) from ngspice runs on the netlists that ``signoff extract`` writes to
``build/extracted/``, with the kit's ``libs.tech/combined/sky130.lib.spice``. Each cell
is simulated at each corner in one batch session of ngspice, so the models load once per
cell and corner. Sessions run in parallel, one per core that ``nproc`` reports, and each
ngspice run is single-threaded. The files are written with the ``liberty-parser``
package.

Corners and tables
------------------

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - VPWR (V)
     - Temperature (C)
     - Liberty
   * - tt
     - tt
     - 1.80
     - 25
     - ``lib/wisp_rail__tt_025C_1v80.lib``
   * - ss
     - ss
     - 1.60
     - 100
     - ``lib/wisp_rail__ss_100C_1v60.lib``

Delays are taken from 50 % of VPWR at the input to 50 % at the output, and slews between
20 % and 80 %. Inputs are straight ramps whose 20 % to 80 % time is the table's input
slew, so a ramp runs from rail to rail in 1/0.6 of that time. Outputs drive a plain
capacitor.

.. list-table::
   :header-rows: 1

   * - Drive
     - Input slews (ns)
     - Loads (pF)
   * - x1
     - 0.01, 0.04, 0.12, 0.4, 1.2
     - 0.0005, 0.002, 0.006, 0.018, 0.05

The largest slew and load of the grid are the pins' ``max_transition`` and
``max_capacitance``.

Arcs and side states
--------------------

The states of a cell follow from its entry in ``wisp_rail/library.py``. A cell starts with
every input low, where its outputs must be decided by the inputs alone. From there, every
input edge that keeps the inputs legal is explored, and each reachable state is given
the shortest sequence of input edges that reaches it. Cells marked ``four_phase`` raise an
input only while every output is low and lower one only while an output is high, as the
protocol does. Only the table study below uses it. The drawn Direct-logic gates are walked
through every legal input, because a pair may pass from one codeword to the other
through the spacer while the other pair holds, which reaches arcs such as A0 falling to
Y1 falling in dl_and2_x1, and signoff's liberty check expects every arc that the legal
inputs reach.

An arc is a related pin's edge that moves an output. Each arc keeps every side state that
gives it, and its ``when`` condition is the cover of those side states over the other
inputs. Each side state is simulated twice at each table point. The walked run brings the
cell into the side state with 50 ps edges (0.5 ns apart where no output moves, otherwise
the settling time below) and starts the measured edge 0.5 ns after the walk's last edge.
The settled run starts from the side state's operating point, each output pulled to its
level through 0.01 S until 0.2 ns, and starts the measured edge at 0.5 ns: that is the
state after an unbounded wait. Either run fails unless the outputs stand where the side
state holds them. The nodes inside a stack that joins a held node drift while the state
waits, so the two delays differ, most in the Direct-logic gates (table below). Each
figure of a side state at a point is the mean of its two runs, so a delay after a wait of
at least 0.5 ns lies within about half the spread of the table, and an edge that follows
the side state sooner is faster than the table. Each table point holds the mean delay of
the slowest side state at that point, with that state's mean slew and energy. After the
walked run's 0.5 ns wait the table is slower than ngspice by half the spread over the
walked delay: 4.2 % for B1 falling to Y0 falling in dl_and2_x1 at ss, the least slew and
load.

.. list-table:: Settled over walked delay, greatest and least over the arcs and points whose delays are positive, as the ``characterise`` stage of the run under Time prints them
   :header-rows: 1

   * - Cell
     - Corner
     - Greatest
     - Least
   * - c2_x1
     - tt
     - +0.9 %, A to Y fall, 0.04 ns, 0.5 fF
     - -0.0 %, B to Y fall, 0.01 ns, 50 fF
   * - c2_x1
     - ss
     - +1.1 %, A to Y rise, 0.04 ns, 0.5 fF
     - -0.0 %, B to Y rise, 0.01 ns, 0.5 fF
   * - dl_and2_x1
     - tt
     - +7.2 %, B1 to Y0 fall, 0.01 ns, 0.5 fF
     - -8.9 %, A0 to Y0 rise, 0.01 ns, 0.5 fF
   * - dl_and2_x1
     - ss
     - +8.4 %, B1 to Y0 fall, 0.01 ns, 0.5 fF
     - -8.9 %, A0 to Y0 rise, 0.04 ns, 0.5 fF
   * - dl_xor2_x1
     - tt
     - +7.3 %, B1 to Y0 fall, 0.01 ns, 0.5 fF
     - -0.1 %, B1 to Y0 rise, 1.2 ns, 6 fF
   * - dl_xor2_x1
     - ss
     - +8.8 %, B1 to Y0 fall, 0.01 ns, 0.5 fF
     - -0.0 %, B1 to Y0 rise, 1.2 ns, 18 fF
   * - iso_spc_x1
     - tt
     - +1.1 %, ISO to Y0 rise, 0.01 ns, 0.5 fF
     - -0.0 %, ISO to Y0 fall, 0.01 ns, 0.5 fF
   * - iso_spc_x1
     - ss
     - +1.3 %, ISO to Y1 rise, 0.01 ns, 0.5 fF
     - -0.0 %, ISO to Y0 fall, 0.01 ns, 18 fF

A state-holding output is written as a ``statetable`` with an internal node, and
its ``state_function`` names that node. A combinational output, such as each rail of
iso_spc_x1, is written with its ``function``.

An isolation cell names its enable pin in ``isolation`` in its library entry. Its Liberty
cell is marked ``is_isolation_cell``, the enable pin ``isolation_cell_enable_pin`` and the
other inputs ``isolation_cell_data_pin``, as the kit marks its own isolation cells, so that
a power-aware flow can find it.

An edge that moves several outputs is simulated once, and its energy is shared evenly
between them.

Capacitance, energy and leakage
-------------------------------

Input capacitance is the charge that the input source delivers over the swing, from the
runs at the middle input slew (and middle load, where the output moves). ``rise_capacitance``
and ``fall_capacitance`` are the largest over those runs, and ``capacitance`` is the larger
of the two.

Energy is the integral of the current of the VPWR and VPB sources times their voltage,
from 0.1 ns before the measured edge to the end of the run, less the leakage of the final
state over that time. Where the output rises, the load's C VPWR\ :sup:`2` is subtracted.
Input pins carry the energy of their edges that move no output, with a ``when`` per side
state. A rising input returns charge to VPWR through the pFET gates, so its figure is
negative and the sum of the two edges is the meaningful one.

Leakage is the supply power in each reachable state, averaged over the last 1 ms of a
10 ms hold. The long hold is needed because nodes between two off transistors of a stack
settle over milliseconds, and a nanosecond window reads their charging current as
leakage (4.2 nW against 0.032 nW in the A, B, Y high state of c2_x1 at tt, read over the
last 2 ns of a 10 ns hold).

Simulation settings
-------------------

.. list-table::
   :header-rows: 1

   * - Setting
     - Value
     - Reason
   * - Integration
     - gear
     - the trapezoidal rule leaves a current ringing of about 40 nA at a settled node, which
       swamps leakage
   * - Maximum step
     - 10 ps, and 5 ps for edges into loads under 10 fF
     - with 50 ps, a run of the characteriser moved the slews of c2_x1 by up to 54 %; an
       output into 0.5 or 2 fF switches in 30 to 45 ps, and with 10 ps the output slews of
       iso_spc_x1 at tt read up to 2.8 ps longer than with 2 ps, against 0.7 ps with 5 ps
   * - Settling after an edge that moves an output
     - 1 ns plus 80 ns per pF of load
     - outputs end within 2 % of their rail, which each run checks
   * - Leakage hold
     - 10 ms, 100 us maximum step
     - nodes between two off transistors of a stack settle over milliseconds, as above

A run fails, and no Liberty is written, when ngspice exits with an error or stops before
its last run, when a waveform is missing, empty or unreadable, when a crossing is not
found, when an output has not settled, or when a capacitance is not positive.

Second methods
--------------

``tests/test_c2_second_method.py`` compares two figures of ``lib/wisp_rail__tt_025C_1v80.lib``
with a separate ngspice run, and fails beyond the bound given.

.. list-table::
   :header-rows: 1

   * - Figure
     - Liberty
     - Second method
     - Bound
   * - rise capacitance of c2_x1's A
     - 3.06 fF (charge over swing, largest state)
     - 2.92 fF (small-signal capacitance at 100 MHz, averaged over the swing, B low)
     - 20 %
   * - rise energy from A when B, 40 ps, 6 fF
     - 11.82 fJ
     - 11.83 fJ (``meas tran integ`` of the supply currents, less the load's
       C VPWR\ :sup:`2` and leakage)
     - 5 %

The benches ``waited_and2`` and ``waited_xor2`` of the signoff run (``python -m
wisp_rail.benches.waited CELL``) simulate the B0 and B1 return arcs of dl_and2_x1 and
dl_xor2_x1 again at each corner, on the netlist that signoff extracts, and compare them with
the committed Liberty. Each side state is reached three times:

.. list-table::
   :header-rows: 1

   * - Run
     - Side state
     - Points
     - Maximum step
   * - walked
     - the characteriser's walk, the measured edge 0.5 ns after its last edge
     - least, middle and greatest slew and load
     - the characteriser's, 5 ps below 10 fF
   * - held
     - the characteriser's walk, then a wait of 300 ns before the measured edge
     - least slew and load
     - 10 ps
   * - settled
     - the side state's operating point, the outputs pulled to their levels by 0.01 S until
       0.2 ns, the edge at 0.5 ns: the state after an unbounded wait
     - least, middle and greatest slew and load
     - 10 ps

Each table entry is held to the slowest side state that its ``when`` allows. The rows
``dl_and2_x1_return_walked`` and ``dl_xor2_x1_return_walked`` bound the largest error of the
walked runs, and ``dl_and2_x1_return_waited`` and ``dl_xor2_x1_return_waited`` that of the
held and settled runs, each at 5 % of ngspice's delay, an error within 2 ps counting as none.
In the signoff run of the ``check`` stage of the run under Time the largest errors were:

.. list-table::
   :header-rows: 1

   * - Cell
     - Walked, tt
     - Walked, ss
     - Held and settled, tt
     - Held and settled, ss
   * - dl_and2_x1
     - 3.59 %
     - 4.22 %
     - 3.21 %
     - 3.78 %
   * - dl_xor2_x1
     - 3.45 %
     - 4.00 %
     - 3.07 %
     - 3.60 %

Time
----

Every cell at both corners, from the ``characterise`` stage of ``.ci/run`` on a clean clone
under ``taskset -c 0,1`` (2 cores):

.. list-table::
   :header-rows: 1

   * - Session
     - Runs
     - Session time (s)
     - Time a run after the models load (s)
   * - dl_xor2_x1 tt
     - 1,625
     - 204.9
     - 0.122
   * - dl_xor2_x1 ss
     - 1,625
     - 215.9
     - 0.128
   * - dl_and2_x1 tt
     - 1,323
     - 164.1
     - 0.120
   * - dl_and2_x1 ss
     - 1,323
     - 160.5
     - 0.118
   * - iso_spc_x1 tt
     - 758
     - 51.6
     - 0.062
   * - iso_spc_x1 ss
     - 758
     - 53.6
     - 0.064
   * - c2_x1 tt
     - 246
     - 13.5
     - 0.037
   * - c2_x1 ss
     - 246
     - 14.0
     - 0.041

Two sessions ran at a time, largest first, and the stage took 472 s (461.6 s of
characterisation). Model loading takes about 4 to 8 s of each session. Each run is one
transient: a walked or a settled run of a table point of an arc, an input edge that moves
no output at one slew, or a leakage state. A settled run has no walk, so it is the shorter
of the two. The Direct-logic gates are walked through every legal input, not the
four-phase order alone, so they have 14 (AND) and 16 (XOR) arcs and 20 quiet side states.
iso_spc_x1 has 8 arcs over all eight input states, since its function holds for any input.

Table study
-----------

``python -m wisp_rail.studies.grid --corner tt`` (and ``--corner ss``) characterises
``tests/cases/fa_study.spice``, a 106-transistor Direct-logic full-adder bit written for
this study in the style of the library's Direct-logic gates, on the 5 by 5 grid. It reports
the time of a run and the error of the 3 by 3 grid made of the first, middle and last
index, interpolated as OpenSTA does (linear in each index) at the other 16 points. The two
corners ran side by side on cores of an 8-core machine that was running other jobs.

.. list-table::
   :header-rows: 1

   * - Corner
     - Arcs
     - Runs (switching, quiet, leakage)
     - Session (s)
     - Time a run (s)
     - Worst 3 by 3 delay error
     - Worst 3 by 3 slew error
   * - tt
     - 48
     - 1629 (1050, 510, 69)
     - 1436
     - 0.860
     - 16.1 % (15.1 ps), CI1 to CO0 rise, 0.4 ns, 2 fF
     - 8.0 % (2.7 ps), A0 to CO0 fall, 0.4 ns, 0.5 fF
   * - ss
     - 48
     - 1629 (1050, 510, 69)
     - 1460
     - 0.871
     - 10.1 % (20.9 ps), A1 to CO1 rise, 0.4 ns, 2 fF
     - 9.0 % (4.1 ps), CI1 to CO1 fall, 0.4 ns, 0.5 fF

The time of a point on about 110 transistors is as budgeted (0.84 s at a 10 ps maximum
step). The 3 by 3 grid loses most between its middle and largest slew (0.12 and 1.2 ns),
where the delay bends as the output starts to move before the input reaches 50 %.

Extrapolated to the 226 arcs of the leaf cells, 2 corners and 11,300 transients at
5 by 5, of which about 5,500 belong to the two full adders:

.. list-table::
   :header-rows: 1

   * - Case
     - Transients, full adders and the rest
     - Time on 2 cores
   * - 5 by 5 everywhere, table points only
     - 5,500 x 0.87 s and 5,800 x 0.066 s
     - 43 min
   * - 3 by 3 for the full adders, table points only
     - 1,980 x 0.87 s and 5,800 x 0.066 s
     - 18 min
   * - as above, with the quiet-edge and leakage runs of this characteriser (x 1.99 for
       the full adders and x 1.46 for the rest, the ratios of fa_study at 3 by 3 and
       of c2_x1)
     - 3,940 x 0.87 s and 8,470 x 0.066 s
     - 33 min, and about 3 min of model loading

The small cells are timed at c2_x1's rate at ss, so the figures are a floor for cells of up to
60 transistors. The last case is over the 20 minutes that the budget gives to
characterisation. Between its points the 3 by 3 grid is also off by up to 16 %, three
times the 5 % that the arcs check allows at a grid point. Both stand open in
``signoff/pending`` (``brief:review:adder_tables``) until the full adders are drawn. The
levers at hand are input-edge energy at one slew (the kit's own tables barely change with
slew), which would cut the full adders' quiet runs from 306 to 102 a corner, and runs that
stop once the outputs have settled, in place of the fixed settling time.
