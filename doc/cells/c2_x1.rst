.. written by `python -m wisp_rail datasheet` from the Liberty files and the schematic; edit those, not this

c2_x1
=====

Muller C-element. Y rises once both inputs are high, falls once both are low, and holds otherwise.

Pins
----

Input capacitance in fF. From ``lib/wisp_rail__tt_025C_1v80.lib`` and ``lib/wisp_rail__ss_100C_1v60.lib``, written by ``python -m wisp_rail liberty``.

.. list-table::
   :header-rows: 1
   :widths: 8 10 30 14 14

   * - Pin
     - Direction
     - Role
     - Capacitance at tt (fF)
     - Capacitance at ss (fF)
   * - A
     - input
     - Input of Y
     - 3.06
     - 3.00
   * - B
     - input
     - Input of Y
     - 3.53
     - 3.46
   * - Y
     - output
     - Output, held between set and reset
     -
     -
   * - VGND
     - supply
     - Ground
     -
     -
   * - VNB
     - supply
     - Body of the nFETs (p-well)
     -
     -
   * - VPB
     - supply
     - Body of the pFETs (n-well)
     -
     -
   * - VPWR
     - supply
     - Power
     -
     -

Loads of up to 50 fF and slews of up to 1.2 ns are allowed at all corners (max_capacitance and max_transition).

Function
--------

The output is set and reset by the conditions below and holds its state otherwise.

.. list-table::
   :header-rows: 1
   :widths: 10 30 20

   * - Output
     - Inputs
     - Next state
   * - Y
     - ``A & B``
     - 1 (set)
   * - Y
     - ``!A & !B``
     - 0 (reset)
   * - Y
     - any other input
     - Y (hold)

Area and transistors
--------------------

The area is the Liberty ``area`` of ``lib/wisp_rail__tt_025C_1v80.lib`` and ``lib/wisp_rail__ss_100C_1v60.lib``, written by ``python -m wisp_rail liberty``. The transistors are counted in the schematic ``cells/c2_x1.spice``.

.. list-table::
   :header-rows: 1
   :widths: 20 20

   * - Figure
     - Value
   * - Area (um2)
     - 10.0096
   * - nFETs
     - 6
   * - pFETs
     - 6
   * - Transistors
     - 12

Hold
----

The hold bench (``benches/hold.sp``) holds the cell for 100 us in every reachable state in which a rail holds, from both output levels, with a full-swing aggressor coupled to each held output through 1 fF. Distances are in % of VPWR, the worst over those states and rails, on the extracted netlist. From ``doc/hold.csv``, written by ``python -m wisp_rail.views.hold --run build/signoff/wisp_rail``.

.. list-table::
   :header-rows: 1
   :widths: 40 8 10 10

   * - Figure
     - Unit
     - At tt
     - At ss
   * - Held output, distance from its rail at the end
     - %
     - 0.000
     - 0.000
   * - Held output, largest distance from its rail during the hold
     - %
     - 5.864
     - 7.346
   * - Internal node, distance from its rail at the end
     - %
     - 0.000
     - 0.000

Corner tt (1.80 V, 25 C)
------------------------

Delay
~~~~~

Delay in ps at an input slew of 120 ps, for three loads. Delay is taken from 50 % of the input swing to 50 % of the output swing. From ``lib/wisp_rail__tt_025C_1v80.lib``, written by ``python -m wisp_rail liberty``.

.. list-table::
   :header-rows: 1
   :widths: 10 8 12 10 10 10 10

   * - Related pin
     - Edge
     - When
     - Output
     - 0.5 fF
     - 6 fF
     - 50 fF
   * - A
     - rise
     - ``B``
     - Y rise
     - 114.7
     - 162.2
     - 516.1
   * - A
     - fall
     - ``!B``
     - Y fall
     - 208.9
     - 244.0
     - 416.9
   * - B
     - rise
     - ``A``
     - Y rise
     - 123.4
     - 170.7
     - 524.7
   * - B
     - fall
     - ``!A``
     - Y fall
     - 210.1
     - 245.1
     - 417.8

Output slew
~~~~~~~~~~~

Output slew in ps at an input slew of 120 ps, for three loads. Slew is taken between 20 % and 80 % of the swing. From ``lib/wisp_rail__tt_025C_1v80.lib``, written by ``python -m wisp_rail liberty``.

.. list-table::
   :header-rows: 1
   :widths: 10 8 12 10 10 10 10

   * - Related pin
     - Edge
     - When
     - Output
     - 0.5 fF
     - 6 fF
     - 50 fF
   * - A
     - rise
     - ``B``
     - Y rise
     - 47.4
     - 110.2
     - 631.6
   * - A
     - fall
     - ``!B``
     - Y fall
     - 41.0
     - 67.0
     - 257.1
   * - B
     - rise
     - ``A``
     - Y rise
     - 47.4
     - 110.2
     - 631.6
   * - B
     - fall
     - ``!A``
     - Y fall
     - 41.1
     - 67.0
     - 257.1

Energy
~~~~~~

Internal energy per output transition in fJ, at an input slew of 120 ps and a load of 6 fF. From ``lib/wisp_rail__tt_025C_1v80.lib``, written by ``python -m wisp_rail liberty``.

.. list-table::
   :header-rows: 1
   :widths: 10 8 14 10 14 10 12

   * - Related pin
     - Output
     - Rise when
     - Rise
     - Fall when
     - Fall
     - Rise plus fall
   * - A
     - Y
     - ``B``
     - 11.42
     - ``!B``
     - 21.86
     - 33.28
   * - B
     - Y
     - ``A``
     - 11.79
     - ``!A``
     - 22.18
     - 33.97

Energy in fJ of an input edge that leaves every output unchanged, at an input slew of 120 ps. A rising input returns charge through the gate capacitance to VPWR, so its figure can be negative. From ``lib/wisp_rail__tt_025C_1v80.lib``, written by ``python -m wisp_rail liberty``.

.. list-table::
   :header-rows: 1
   :widths: 10 16 10 10 12

   * - Pin
     - When
     - Rise
     - Fall
     - Rise plus fall
   * - A
     - ``!B & !Y``
     - -4.65
     - 4.65
     - 0.00
   * - A
     - ``B & Y``
     - -4.44
     - 4.92
     - 0.48
   * - B
     - ``!A & !Y``
     - -5.28
     - 5.92
     - 0.64
   * - B
     - ``A & Y``
     - -4.05
     - 5.32
     - 1.27

Leakage
~~~~~~~

Leakage in pW for each state of the inputs and the output. From ``lib/wisp_rail__tt_025C_1v80.lib``, written by ``python -m wisp_rail liberty``.

.. list-table::
   :header-rows: 1
   :widths: 30 16

   * - State
     - Leakage (pW)
   * - ``!A & !B & !Y``
     - 239.9
   * - ``A & !B & !Y``
     - 243.1
   * - ``!A & B & !Y``
     - 248.2
   * - ``A & B & Y``
     - 31.1
   * - ``!A & B & Y``
     - 302.1
   * - ``A & !B & Y``
     - 243.0
   * - Mean of the 6 states
     - 217.9

Corner ss (1.60 V, 100 C)
-------------------------

Delay
~~~~~

Delay in ps at an input slew of 120 ps, for three loads. Delay is taken from 50 % of the input swing to 50 % of the output swing. From ``lib/wisp_rail__ss_100C_1v60.lib``, written by ``python -m wisp_rail liberty``.

.. list-table::
   :header-rows: 1
   :widths: 10 8 12 10 10 10 10

   * - Related pin
     - Edge
     - When
     - Output
     - 0.5 fF
     - 6 fF
     - 50 fF
   * - A
     - rise
     - ``B``
     - Y rise
     - 177.3
     - 242.2
     - 714.8
   * - A
     - fall
     - ``!B``
     - Y fall
     - 298.3
     - 349.4
     - 612.1
   * - B
     - rise
     - ``A``
     - Y rise
     - 185.3
     - 250.1
     - 722.8
   * - B
     - fall
     - ``!A``
     - Y fall
     - 297.8
     - 348.9
     - 611.5

Output slew
~~~~~~~~~~~

Output slew in ps at an input slew of 120 ps, for three loads. Slew is taken between 20 % and 80 % of the swing. From ``lib/wisp_rail__ss_100C_1v60.lib``, written by ``python -m wisp_rail liberty``.

.. list-table::
   :header-rows: 1
   :widths: 10 8 12 10 10 10 10

   * - Related pin
     - Edge
     - When
     - Output
     - 0.5 fF
     - 6 fF
     - 50 fF
   * - A
     - rise
     - ``B``
     - Y rise
     - 65.9
     - 148.8
     - 836.9
   * - A
     - fall
     - ``!B``
     - Y fall
     - 59.9
     - 100.3
     - 404.3
   * - B
     - rise
     - ``A``
     - Y rise
     - 65.9
     - 148.8
     - 837.0
   * - B
     - fall
     - ``!A``
     - Y fall
     - 59.9
     - 100.3
     - 404.3

Energy
~~~~~~

Internal energy per output transition in fJ, at an input slew of 120 ps and a load of 6 fF. From ``lib/wisp_rail__ss_100C_1v60.lib``, written by ``python -m wisp_rail liberty``.

.. list-table::
   :header-rows: 1
   :widths: 10 8 14 10 14 10 12

   * - Related pin
     - Output
     - Rise when
     - Rise
     - Fall when
     - Fall
     - Rise plus fall
   * - A
     - Y
     - ``B``
     - 9.61
     - ``!B``
     - 17.47
     - 27.08
   * - B
     - Y
     - ``A``
     - 9.92
     - ``!A``
     - 17.78
     - 27.71

Energy in fJ of an input edge that leaves every output unchanged, at an input slew of 120 ps. A rising input returns charge through the gate capacitance to VPWR, so its figure can be negative. From ``lib/wisp_rail__ss_100C_1v60.lib``, written by ``python -m wisp_rail liberty``.

.. list-table::
   :header-rows: 1
   :widths: 10 16 10 10 12

   * - Pin
     - When
     - Rise
     - Fall
     - Rise plus fall
   * - A
     - ``!B & !Y``
     - -3.65
     - 3.65
     - 0.00
   * - A
     - ``B & Y``
     - -3.44
     - 3.87
     - 0.42
   * - B
     - ``!A & !Y``
     - -4.13
     - 4.66
     - 0.54
   * - B
     - ``A & Y``
     - -3.16
     - 4.23
     - 1.07

Leakage
~~~~~~~

Leakage in nW for each state of the inputs and the output. From ``lib/wisp_rail__ss_100C_1v60.lib``, written by ``python -m wisp_rail liberty``.

.. list-table::
   :header-rows: 1
   :widths: 30 16

   * - State
     - Leakage (nW)
   * - ``!A & !B & !Y``
     - 1.599
   * - ``A & !B & !Y``
     - 1.616
   * - ``!A & B & !Y``
     - 1.620
   * - ``A & B & Y``
     - 0.492
   * - ``!A & B & Y``
     - 2.327
   * - ``A & !B & Y``
     - 1.992
   * - Mean of the 6 states
     - 1.608
