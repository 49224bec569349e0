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
     - 3.44
     - 3.36
   * - B
     - input
     - Input of Y
     - 3.91
     - 3.84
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
     - 108.5
     - 155.5
     - 509.7
   * - A
     - fall
     - ``!B``
     - Y fall
     - 214.1
     - 244.9
     - 389.4
   * - B
     - rise
     - ``A``
     - Y rise
     - 115.7
     - 162.6
     - 516.8
   * - B
     - fall
     - ``!A``
     - Y fall
     - 216.9
     - 247.7
     - 392.2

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
     - 49.8
     - 112.7
     - 634.1
   * - A
     - fall
     - ``!B``
     - Y fall
     - 41.2
     - 62.5
     - 210.3
   * - B
     - rise
     - ``A``
     - Y rise
     - 49.9
     - 112.7
     - 634.0
   * - B
     - fall
     - ``!A``
     - Y fall
     - 40.9
     - 62.5
     - 210.3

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
     - 12.34
     - ``!B``
     - 23.36
     - 35.71
   * - B
     - Y
     - ``A``
     - 12.71
     - ``!A``
     - 23.83
     - 36.54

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
     - -4.06
     - 5.33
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
     - 164.6
     - 228.3
     - 700.9
   * - A
     - fall
     - ``!B``
     - Y fall
     - 306.4
     - 350.3
     - 562.8
   * - B
     - rise
     - ``A``
     - Y rise
     - 172.2
     - 235.7
     - 708.5
   * - B
     - fall
     - ``!A``
     - Y fall
     - 308.5
     - 352.4
     - 564.9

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
     - 67.8
     - 151.2
     - 839.9
   * - A
     - fall
     - ``!B``
     - Y fall
     - 57.9
     - 90.3
     - 319.6
   * - B
     - rise
     - ``A``
     - Y rise
     - 67.9
     - 151.2
     - 840.0
   * - B
     - fall
     - ``!A``
     - Y fall
     - 58.0
     - 90.2
     - 319.6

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
     - 10.38
     - ``!B``
     - 18.74
     - 29.12
   * - B
     - Y
     - ``A``
     - 10.69
     - ``!A``
     - 19.16
     - 29.86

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
     - 3.64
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
