.. written by `python -m wisp_rail datasheet` from the Liberty files and the schematic; edit those, not this

iso_spc_x1
==========

Dual-rail isolation. Each rail follows its input while ISO is low, and both are held at 0 while ISO is high.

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
   * - A0
     - input
     - Input of Y0
     - 1.80
     - 1.77
   * - A1
     - input
     - Input of Y1
     - 1.82
     - 1.78
   * - ISO
     - input
     - Input of Y0, Y1
     - 6.08
     - 5.99
   * - Y0
     - output
     - Output, ``Y0 = A0 & !ISO``
     -
     -
   * - Y1
     - output
     - Output, ``Y1 = A1 & !ISO``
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

.. list-table::
   :header-rows: 1
   :widths: 10 40

   * - Output
     - Function
   * - Y0
     - ``A0 & !ISO``
   * - Y1
     - ``A1 & !ISO``

Area and transistors
--------------------

The area is the Liberty ``area`` of ``lib/wisp_rail__tt_025C_1v80.lib`` and ``lib/wisp_rail__ss_100C_1v60.lib``, written by ``python -m wisp_rail liberty``. The transistors are counted in the schematic ``cells/iso_spc_x1.spice``.

.. list-table::
   :header-rows: 1
   :widths: 20 20

   * - Figure
     - Value
   * - Area (um2)
     - 16.2656
   * - nFETs
     - 9
   * - pFETs
     - 9
   * - Transistors
     - 18

Power-down
----------

While ISO is high the outputs are held at 0 by the VPWR domain alone. The table gives the figures of the powerdown bench (``benches/powerdown.sp``) on the extracted netlist, among them the current drawn with both data inputs at half of VPWR, where a floating input can settle. From ``doc/power.csv``, written by ``python -m wisp_rail.views.power --run build/signoff/wisp_rail``.

.. list-table::
   :header-rows: 1
   :widths: 40 8 10 10

   * - Figure
     - Unit
     - At tt
     - At ss
   * - Largest output while the input domain ramps to 0 V
     - %
     - 0.00
     - 0.00
   * - Largest output while VPWR ramps up from 0 V
     - %
     - 5.91
     - 6.34
   * - Static current from VPWR, input domain at 0 V
     - nA
     - 0.030
     - 0.376
   * - Static current from VPWR, data inputs at half VPWR (floating)
     - nA
     - 0.034
     - 0.383
   * - Largest output, data inputs at half VPWR
     - %
     - 0.00
     - 0.00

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
   * - A0
     - rise
     - ``!ISO``
     - Y0 rise
     - 94.8
     - 190.7
     - 935.2
   * - A0
     - fall
     - ``!ISO``
     - Y0 fall
     - 116.8
     - 145.9
     - 303.4
   * - ISO
     - fall
     - ``A0``
     - Y0 rise
     - 213.1
     - 309.4
     - 1055.1
   * - ISO
     - rise
     - ``A0``
     - Y0 fall
     - 31.9
     - 67.0
     - 191.5
   * - A1
     - rise
     - ``!ISO``
     - Y1 rise
     - 95.3
     - 191.3
     - 935.8
   * - A1
     - fall
     - ``!ISO``
     - Y1 fall
     - 117.4
     - 146.4
     - 303.9
   * - ISO
     - fall
     - ``A1``
     - Y1 rise
     - 213.5
     - 309.8
     - 1055.7
   * - ISO
     - rise
     - ``A1``
     - Y1 fall
     - 32.2
     - 67.2
     - 191.6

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
   * - A0
     - rise
     - ``!ISO``
     - Y0 rise
     - 51.7
     - 183.2
     - 1246.5
   * - A0
     - fall
     - ``!ISO``
     - Y0 fall
     - 19.1
     - 43.8
     - 237.9
   * - ISO
     - fall
     - ``A0``
     - Y0 rise
     - 50.5
     - 182.7
     - 1246.0
   * - ISO
     - rise
     - ``A0``
     - Y0 fall
     - 30.5
     - 55.0
     - 141.9
   * - A1
     - rise
     - ``!ISO``
     - Y1 rise
     - 52.0
     - 183.5
     - 1246.8
   * - A1
     - fall
     - ``!ISO``
     - Y1 fall
     - 19.1
     - 44.0
     - 238.0
   * - ISO
     - fall
     - ``A1``
     - Y1 rise
     - 50.9
     - 183.1
     - 1246.3
   * - ISO
     - rise
     - ``A1``
     - Y1 fall
     - 30.5
     - 55.0
     - 142.1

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
   * - A0
     - Y0
     - ``!ISO``
     - 5.51
     - ``!ISO``
     - 10.83
     - 16.34
   * - ISO
     - Y0
     - ``A0``
     - 16.84
     - ``A0``
     - 10.52
     - 27.36
   * - A1
     - Y1
     - ``!ISO``
     - 5.52
     - ``!ISO``
     - 10.95
     - 16.47
   * - ISO
     - Y1
     - ``A1``
     - 16.84
     - ``A1``
     - 10.71
     - 27.55

Energy in fJ of an input edge that leaves every output unchanged, at an input slew of 120 ps. A rising input returns charge through the gate capacitance to VPWR, so its figure can be negative. From ``lib/wisp_rail__tt_025C_1v80.lib``, written by ``python -m wisp_rail liberty``.

.. list-table::
   :header-rows: 1
   :widths: 10 16 10 10 12

   * - Pin
     - When
     - Rise
     - Fall
     - Rise plus fall
   * - A0
     - ``ISO & !A1 & !Y0 & !Y1``
     - -1.34
     - 2.57
     - 1.23
   * - A0
     - ``A1 & ISO & !Y0 & !Y1``
     - -1.39
     - 2.56
     - 1.17
   * - A1
     - ``ISO & !A0 & !Y0 & !Y1``
     - -1.33
     - 2.57
     - 1.23
   * - A1
     - ``A0 & ISO & !Y0 & !Y1``
     - -1.38
     - 2.55
     - 1.17
   * - ISO
     - ``!A0 & !A1 & !Y0 & !Y1``
     - -1.68
     - 17.13
     - 15.45

Leakage
~~~~~~~

Leakage in pW for each state of the inputs and the output. From ``lib/wisp_rail__tt_025C_1v80.lib``, written by ``python -m wisp_rail liberty``.

.. list-table::
   :header-rows: 1
   :widths: 30 16

   * - State
     - Leakage (pW)
   * - ``!A0 & !A1 & !ISO & !Y0 & !Y1``
     - 480.2
   * - ``A0 & !A1 & !ISO & Y0 & !Y1``
     - 305.1
   * - ``!A0 & A1 & !ISO & !Y0 & Y1``
     - 305.1
   * - ``!A0 & !A1 & ISO & !Y0 & !Y1``
     - 55.2
   * - ``A0 & A1 & !ISO & Y0 & Y1``
     - 130.0
   * - ``A0 & !A1 & ISO & !Y0 & !Y1``
     - 62.0
   * - ``!A0 & A1 & ISO & !Y0 & !Y1``
     - 62.0
   * - ``A0 & A1 & ISO & !Y0 & !Y1``
     - 68.7
   * - Mean of the 8 states
     - 183.5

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
   * - A0
     - rise
     - ``!ISO``
     - Y0 rise
     - 146.0
     - 276.2
     - 1282.7
   * - A0
     - fall
     - ``!ISO``
     - Y0 fall
     - 155.4
     - 198.3
     - 442.1
   * - ISO
     - fall
     - ``A0``
     - Y0 rise
     - 301.4
     - 432.1
     - 1441.0
   * - ISO
     - rise
     - ``A0``
     - Y0 fall
     - 56.3
     - 96.9
     - 286.0
   * - A1
     - rise
     - ``!ISO``
     - Y1 rise
     - 146.8
     - 276.9
     - 1283.4
   * - A1
     - fall
     - ``!ISO``
     - Y1 fall
     - 156.2
     - 199.2
     - 441.9
   * - ISO
     - fall
     - ``A1``
     - Y1 rise
     - 302.1
     - 432.8
     - 1441.9
   * - ISO
     - rise
     - ``A1``
     - Y1 fall
     - 56.7
     - 97.2
     - 285.7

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
   * - A0
     - rise
     - ``!ISO``
     - Y0 rise
     - 71.1
     - 248.2
     - 1672.6
   * - A0
     - fall
     - ``!ISO``
     - Y0 fall
     - 27.9
     - 66.9
     - 376.8
   * - ISO
     - fall
     - ``A0``
     - Y0 rise
     - 71.3
     - 247.7
     - 1671.9
   * - ISO
     - rise
     - ``A0``
     - Y0 fall
     - 36.0
     - 67.6
     - 226.6
   * - A1
     - rise
     - ``!ISO``
     - Y1 rise
     - 71.6
     - 248.6
     - 1673.0
   * - A1
     - fall
     - ``!ISO``
     - Y1 fall
     - 28.1
     - 67.2
     - 376.9
   * - ISO
     - fall
     - ``A1``
     - Y1 rise
     - 71.8
     - 248.1
     - 1672.3
   * - ISO
     - rise
     - ``A1``
     - Y1 fall
     - 36.0
     - 67.6
     - 227.5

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
   * - A0
     - Y0
     - ``!ISO``
     - 4.59
     - ``!ISO``
     - 8.73
     - 13.32
   * - ISO
     - Y0
     - ``A0``
     - 13.53
     - ``A0``
     - 8.78
     - 22.31
   * - A1
     - Y1
     - ``!ISO``
     - 4.60
     - ``!ISO``
     - 8.77
     - 13.37
   * - ISO
     - Y1
     - ``A1``
     - 13.53
     - ``A1``
     - 8.94
     - 22.47

Energy in fJ of an input edge that leaves every output unchanged, at an input slew of 120 ps. A rising input returns charge through the gate capacitance to VPWR, so its figure can be negative. From ``lib/wisp_rail__ss_100C_1v60.lib``, written by ``python -m wisp_rail liberty``.

.. list-table::
   :header-rows: 1
   :widths: 10 16 10 10 12

   * - Pin
     - When
     - Rise
     - Fall
     - Rise plus fall
   * - A0
     - ``ISO & !A1 & !Y0 & !Y1``
     - -0.88
     - 2.02
     - 1.13
   * - A0
     - ``A1 & ISO & !Y0 & !Y1``
     - -0.95
     - 2.01
     - 1.05
   * - A1
     - ``ISO & !A0 & !Y0 & !Y1``
     - -0.88
     - 2.02
     - 1.14
   * - A1
     - ``A0 & ISO & !Y0 & !Y1``
     - -0.95
     - 2.01
     - 1.05
   * - ISO
     - ``!A0 & !A1 & !Y0 & !Y1``
     - -1.22
     - 13.56
     - 12.34

Leakage
~~~~~~~

Leakage in nW for each state of the inputs and the output. From ``lib/wisp_rail__ss_100C_1v60.lib``, written by ``python -m wisp_rail liberty``.

.. list-table::
   :header-rows: 1
   :widths: 30 16

   * - State
     - Leakage (nW)
   * - ``!A0 & !A1 & !ISO & !Y0 & !Y1``
     - 3.212
   * - ``A0 & !A1 & !ISO & Y0 & !Y1``
     - 2.035
   * - ``!A0 & A1 & !ISO & !Y0 & Y1``
     - 2.035
   * - ``!A0 & !A1 & ISO & !Y0 & !Y1``
     - 0.601
   * - ``A0 & A1 & !ISO & Y0 & Y1``
     - 0.857
   * - ``A0 & !A1 & ISO & !Y0 & !Y1``
     - 0.615
   * - ``!A0 & A1 & ISO & !Y0 & !Y1``
     - 0.615
   * - ``A0 & A1 & ISO & !Y0 & !Y1``
     - 0.628
   * - Mean of the 8 states
     - 1.325
