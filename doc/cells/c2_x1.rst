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
     - 3.43
     - 3.36
   * - B
     - input
     - Input of Y
     - 3.91
     - 3.83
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
     - 109.0
     - 156.0
     - 510.3
   * - A
     - fall
     - ``!B``
     - Y fall
     - 214.8
     - 245.6
     - 390.2
   * - B
     - rise
     - ``A``
     - Y rise
     - 116.2
     - 163.1
     - 517.4
   * - B
     - fall
     - ``!A``
     - Y fall
     - 217.6
     - 248.3
     - 392.9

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
     - 50.2
     - 113.0
     - 634.4
   * - A
     - fall
     - ``!B``
     - Y fall
     - 41.5
     - 62.7
     - 210.6
   * - B
     - rise
     - ``A``
     - Y rise
     - 50.1
     - 113.1
     - 634.4
   * - B
     - fall
     - ``!A``
     - Y fall
     - 41.5
     - 62.8
     - 210.6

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
     - 12.49
     - ``!B``
     - 23.44
     - 35.93
   * - B
     - Y
     - ``A``
     - 12.85
     - ``!A``
     - 23.91
     - 36.76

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
     - -4.63
     - 4.63
     - 0.00
   * - A
     - ``B & Y``
     - -4.44
     - 4.92
     - 0.48
   * - B
     - ``!A & !Y``
     - -5.24
     - 6.03
     - 0.79
   * - B
     - ``A & Y``
     - -4.07
     - 5.34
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
     - 240.1
   * - ``A & !B & !Y``
     - 244.7
   * - ``!A & B & !Y``
     - 249.6
   * - ``A & B & Y``
     - 31.9
   * - ``!A & B & Y``
     - 302.9
   * - ``A & !B & Y``
     - 243.8
   * - Mean of the 6 states
     - 218.8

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
     - 165.3
     - 229.1
     - 701.8
   * - A
     - fall
     - ``!B``
     - Y fall
     - 307.4
     - 351.4
     - 564.0
   * - B
     - rise
     - ``A``
     - Y rise
     - 172.9
     - 236.5
     - 709.4
   * - B
     - fall
     - ``!A``
     - Y fall
     - 309.4
     - 353.4
     - 566.1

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
     - 68.2
     - 151.7
     - 840.4
   * - A
     - fall
     - ``!B``
     - Y fall
     - 58.4
     - 90.7
     - 320.1
   * - B
     - rise
     - ``A``
     - Y rise
     - 68.3
     - 151.7
     - 840.5
   * - B
     - fall
     - ``!A``
     - Y fall
     - 58.7
     - 90.8
     - 320.1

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
     - 10.50
     - ``!B``
     - 18.79
     - 29.30
   * - B
     - Y
     - ``A``
     - 10.81
     - ``!A``
     - 19.23
     - 30.04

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
     - -3.64
     - 3.63
     - 0.00
   * - A
     - ``B & Y``
     - -3.44
     - 3.86
     - 0.42
   * - B
     - ``!A & !Y``
     - -4.08
     - 4.75
     - 0.67
   * - B
     - ``A & Y``
     - -3.17
     - 4.24
     - 1.06

Leakage
~~~~~~~

Leakage in nW for each state of the inputs and the output. From ``lib/wisp_rail__ss_100C_1v60.lib``, written by ``python -m wisp_rail liberty``.

.. list-table::
   :header-rows: 1
   :widths: 30 16

   * - State
     - Leakage (nW)
   * - ``!A & !B & !Y``
     - 1.603
   * - ``A & !B & !Y``
     - 1.630
   * - ``!A & B & !Y``
     - 1.632
   * - ``A & B & Y``
     - 0.499
   * - ``!A & B & Y``
     - 2.334
   * - ``A & !B & Y``
     - 1.999
   * - Mean of the 6 states
     - 1.616
