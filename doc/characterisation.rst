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
the shortest sequence of input edges that reaches it. Cells marked ``four_phase`` (dual-rail
data) raise an input only while every output is low and lower one only while an output is
high, as the protocol does.

An arc is a related pin's edge that moves an output. Each arc keeps every side state that
gives it, and its ``when`` condition is the cover of those side states over the other
inputs. Before the measured edge, each run walks the cell into its side state with 50 ps
edges (0.5 ns apart where no output moves, otherwise the settling time below), and the
run fails unless the outputs stand where the walk should have left them. Each table point
holds the delay of the slowest side state at that point, with that state's slew and
energy. A state-holding output is written as a ``statetable`` with an internal node, and
its ``state_function`` names that node.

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
     - 10 ps
     - with 50 ps, a run of the characteriser moved the slews of c2_x1 by up to 54 %
   * - Settling after an edge that moves an output
     - 1 ns plus 80 ns per pF of load
     - outputs end within 2 % of their rail, which each run checks
   * - Leakage hold
     - 10 ms, 100 us maximum step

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
     - 3.43 fF (charge over swing, largest state)
     - 3.26 fF (small-signal capacitance at 100 MHz, averaged over the swing, B low)
     - 20 %
   * - rise energy from A when B, 40 ps, 6 fF
     - 12.90 fJ
     - 12.90 fJ (``meas tran integ`` of the supply currents, less the load's
       C VPWR\ :sup:`2` and leakage)
     - 5 %
