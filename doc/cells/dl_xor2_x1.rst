.. written by `python -m wisp_rail datasheet` from the Liberty files and the schematic; edit those, not this

dl_xor2_x1
==========

Dual-rail XOR. A rail rises once both pairs hold a codeword of its value, and falls once both are back at 00.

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
     - Input of Y0, Y1
     - 6.26
     - 6.20
   * - A1
     - input
     - Input of Y0, Y1
     - 6.04
     - 5.97
   * - B0
     - input
     - Input of Y0, Y1
     - 4.05
     - 3.98
   * - B1
     - input
     - Input of Y0, Y1
     - 3.48
     - 3.41
   * - Y0
     - output
     - Output, held between set and reset
     -
     -
   * - Y1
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
   * - Y0
     - ``A0 & B0 | A1 & B1``
     - 1 (set)
   * - Y0
     - ``!A0 & !A1 & !B0 & !B1``
     - 0 (reset)
   * - Y0
     - any other input
     - Y0 (hold)
   * - Y1
     - ``A1 & B0 | A0 & B1``
     - 1 (set)
   * - Y1
     - ``!A0 & !A1 & !B0 & !B1``
     - 0 (reset)
   * - Y1
     - any other input
     - Y1 (hold)

Area and transistors
--------------------

The area is the Liberty ``area`` of ``lib/wisp_rail__tt_025C_1v80.lib`` and ``lib/wisp_rail__ss_100C_1v60.lib``, written by ``python -m wisp_rail liberty``. The transistors are counted in the schematic ``cells/dl_xor2_x1.spice``.

.. list-table::
   :header-rows: 1
   :widths: 20 20

   * - Figure
     - Value
   * - Area (um2)
     - 32.5312
   * - nFETs
     - 14
   * - pFETs
     - 12
   * - Transistors
     - 26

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
     - ``B0 & !A1 & !B1``
     - Y0 rise
     - 132.2
     - 186.1
     - 584.6
   * - A0
     - fall
     - ``!A1 & !B0 & !B1``
     - Y0 fall
     - 379.0
     - 428.4
     - 630.6
   * - A1
     - rise
     - ``B1 & !A0 & !B0``
     - Y0 rise
     - 144.0
     - 198.3
     - 597.6
   * - A1
     - fall
     - ``!A0 & !B0 & !B1``
     - Y0 fall
     - 431.2
     - 480.9
     - 684.2
   * - B0
     - rise
     - ``A0 & !A1 & !B1``
     - Y0 rise
     - 126.5
     - 180.7
     - 579.3
   * - B0
     - fall
     - ``!A0 & !A1 & !B1``
     - Y0 fall
     - 440.4
     - 489.8
     - 691.9
   * - B1
     - rise
     - ``A1 & !A0 & !B0``
     - Y0 rise
     - 137.3
     - 191.9
     - 591.1
   * - B1
     - fall
     - ``!A0 & !A1 & !B0``
     - Y0 fall
     - 440.5
     - 489.8
     - 691.9
   * - A0
     - rise
     - ``B1 & !A1 & !B0``
     - Y1 rise
     - 138.6
     - 193.0
     - 591.9
   * - A0
     - fall
     - ``!A1 & !B0 & !B1``
     - Y1 fall
     - 371.9
     - 419.8
     - 618.6
   * - A1
     - rise
     - ``B0 & !A0 & !B1``
     - Y1 rise
     - 145.3
     - 199.7
     - 599.1
   * - A1
     - fall
     - ``!A0 & !B0 & !B1``
     - Y1 fall
     - 411.0
     - 459.2
     - 658.9
   * - B0
     - rise
     - ``A1 & !A0 & !B1``
     - Y1 rise
     - 140.5
     - 195.1
     - 594.5
   * - B0
     - fall
     - ``!A0 & !A1 & !B1``
     - Y1 fall
     - 414.6
     - 462.5
     - 661.5
   * - B1
     - rise
     - ``A0 & !A1 & !B0``
     - Y1 rise
     - 134.1
     - 188.8
     - 588.0
   * - B1
     - fall
     - ``!A0 & !A1 & !B0``
     - Y1 fall
     - 413.9
     - 461.8
     - 660.5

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
     - ``B0 & !A1 & !B1``
     - Y0 rise
     - 48.4
     - 111.8
     - 647.2
   * - A0
     - fall
     - ``!A1 & !B0 & !B1``
     - Y0 fall
     - 59.8
     - 90.4
     - 252.2
   * - A1
     - rise
     - ``B1 & !A0 & !B0``
     - Y0 rise
     - 49.1
     - 112.5
     - 647.5
   * - A1
     - fall
     - ``!A0 & !B0 & !B1``
     - Y0 fall
     - 60.2
     - 90.3
     - 252.0
   * - B0
     - rise
     - ``A0 & !A1 & !B1``
     - Y0 rise
     - 48.2
     - 111.8
     - 647.1
   * - B0
     - fall
     - ``!A0 & !A1 & !B1``
     - Y0 fall
     - 60.1
     - 90.4
     - 252.2
   * - B1
     - rise
     - ``A1 & !A0 & !B0``
     - Y0 rise
     - 48.7
     - 112.4
     - 647.5
   * - B1
     - fall
     - ``!A0 & !A1 & !B0``
     - Y0 fall
     - 60.0
     - 90.4
     - 252.1
   * - A0
     - rise
     - ``B1 & !A1 & !B0``
     - Y1 rise
     - 50.2
     - 113.9
     - 648.9
   * - A0
     - fall
     - ``!A1 & !B0 & !B1``
     - Y1 fall
     - 63.0
     - 92.7
     - 253.0
   * - A1
     - rise
     - ``B0 & !A0 & !B1``
     - Y1 rise
     - 50.5
     - 114.0
     - 649.0
   * - A1
     - fall
     - ``!A0 & !B0 & !B1``
     - Y1 fall
     - 62.9
     - 92.7
     - 253.1
   * - B0
     - rise
     - ``A1 & !A0 & !B1``
     - Y1 rise
     - 50.4
     - 113.9
     - 649.0
   * - B0
     - fall
     - ``!A0 & !A1 & !B1``
     - Y1 fall
     - 63.0
     - 92.7
     - 253.1
   * - B1
     - rise
     - ``A0 & !A1 & !B0``
     - Y1 rise
     - 50.5
     - 113.9
     - 648.9
   * - B1
     - fall
     - ``!A0 & !A1 & !B0``
     - Y1 fall
     - 63.0
     - 92.6
     - 253.0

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
     - ``B0 & !A1 & !B1``
     - 19.71
     - ``!A1 & !B0 & !B1``
     - 32.80
     - 52.51
   * - A1
     - Y0
     - ``B1 & !A0 & !B0``
     - 26.02
     - ``!A0 & !B0 & !B1``
     - 31.89
     - 57.91
   * - B0
     - Y0
     - ``A0 & !A1 & !B1``
     - 19.47
     - ``!A0 & !A1 & !B1``
     - 30.85
     - 50.31
   * - B1
     - Y0
     - ``A1 & !A0 & !B0``
     - 23.27
     - ``!A0 & !A1 & !B0``
     - 31.43
     - 54.70
   * - A0
     - Y1
     - ``B1 & !A1 & !B0``
     - 22.19
     - ``!A1 & !B0 & !B1``
     - 33.18
     - 55.37
   * - A1
     - Y1
     - ``B0 & !A0 & !B1``
     - 24.53
     - ``!A0 & !B0 & !B1``
     - 32.44
     - 56.96
   * - B0
     - Y1
     - ``A1 & !A0 & !B1``
     - 22.57
     - ``!A0 & !A1 & !B1``
     - 30.77
     - 53.34
   * - B1
     - Y1
     - ``A0 & !A1 & !B0``
     - 22.12
     - ``!A0 & !A1 & !B0``
     - 31.43
     - 53.55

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
     - ``!A1 & !B0 & !B1 & !Y0 & !Y1``
     - -4.28
     -
     -
   * - A0
     - ``B1 & Y1 & !A1 & !B0 & !Y0``
     -
     - 11.91
     -
   * - A0
     - ``B0 & Y0 & !A1 & !B1 & !Y1``
     -
     - 12.57
     -
   * - A1
     - ``!A0 & !B0 & !B1 & !Y0 & !Y1``
     - -2.38
     -
     -
   * - A1
     - ``B1 & Y0 & !A0 & !B0 & !Y1``
     -
     - 9.27
     -
   * - A1
     - ``B0 & Y1 & !A0 & !B1 & !Y0``
     -
     - 7.16
     -
   * - B0
     - ``!A0 & !A1 & !B1 & !Y0 & !Y1``
     - -5.69
     -
     -
   * - B0
     - ``A1 & Y1 & !A0 & !B1 & !Y0``
     -
     - 5.51
     -
   * - B0
     - ``A0 & Y0 & !A1 & !B1 & !Y1``
     -
     - 5.45
     -
   * - B1
     - ``!A0 & !A1 & !B0 & !Y0 & !Y1``
     - -5.12
     -
     -
   * - B1
     - ``A1 & Y0 & !A0 & !B0 & !Y1``
     -
     - 5.05
     -
   * - B1
     - ``A0 & Y1 & !A1 & !B0 & !Y0``
     -
     - 4.86
     -

Leakage
~~~~~~~

Leakage in pW for each state of the inputs and the output. From ``lib/wisp_rail__tt_025C_1v80.lib``, written by ``python -m wisp_rail liberty``.

.. list-table::
   :header-rows: 1
   :widths: 30 16

   * - State
     - Leakage (pW)
   * - ``!A0 & !A1 & !B0 & !B1 & !Y0 & !Y1``
     - 486.5
   * - ``A0 & !A1 & !B0 & !B1 & !Y0 & !Y1``
     - 508.2
   * - ``!A0 & A1 & !B0 & !B1 & !Y0 & !Y1``
     - 508.2
   * - ``!A0 & !A1 & B0 & !B1 & !Y0 & !Y1``
     - 493.7
   * - ``!A0 & !A1 & !B0 & B1 & !Y0 & !Y1``
     - 493.7
   * - ``A0 & !A1 & B0 & !B1 & Y0 & !Y1``
     - 302.7
   * - ``A0 & !A1 & !B0 & B1 & !Y0 & Y1``
     - 303.1
   * - ``!A0 & A1 & B0 & !B1 & !Y0 & Y1``
     - 305.7
   * - ``!A0 & A1 & !B0 & B1 & Y0 & !Y1``
     - 306.0
   * - ``!A0 & !A1 & B0 & !B1 & Y0 & !Y1``
     - 401.3
   * - ``A0 & !A1 & !B0 & !B1 & Y0 & !Y1``
     - 523.7
   * - ``!A0 & !A1 & !B0 & B1 & !Y0 & Y1``
     - 401.8
   * - ``A0 & !A1 & !B0 & !B1 & !Y0 & Y1``
     - 523.7
   * - ``!A0 & !A1 & B0 & !B1 & !Y0 & Y1``
     - 401.3
   * - ``!A0 & A1 & !B0 & !B1 & !Y0 & Y1``
     - 417.1
   * - ``!A0 & !A1 & !B0 & B1 & Y0 & !Y1``
     - 401.8
   * - ``!A0 & A1 & !B0 & !B1 & Y0 & !Y1``
     - 417.1
   * - Mean of the 17 states
     - 423.3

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
     - ``B0 & !A1 & !B1``
     - Y0 rise
     - 193.5
     - 271.5
     - 823.5
   * - A0
     - fall
     - ``!A1 & !B0 & !B1``
     - Y0 fall
     - 564.4
     - 635.9
     - 926.6
   * - A1
     - rise
     - ``B1 & !A0 & !B0``
     - Y0 rise
     - 213.0
     - 292.3
     - 846.6
   * - A1
     - fall
     - ``!A0 & !B0 & !B1``
     - Y0 fall
     - 643.0
     - 715.0
     - 1008.0
   * - B0
     - rise
     - ``A0 & !A1 & !B1``
     - Y0 rise
     - 193.1
     - 271.3
     - 823.1
   * - B0
     - fall
     - ``!A0 & !A1 & !B1``
     - Y0 fall
     - 643.6
     - 715.0
     - 1005.5
   * - B1
     - rise
     - ``A1 & !A0 & !B0``
     - Y0 rise
     - 210.6
     - 289.9
     - 843.9
   * - B1
     - fall
     - ``!A0 & !A1 & !B0``
     - Y0 fall
     - 641.7
     - 713.0
     - 1003.5
   * - A0
     - rise
     - ``B1 & !A1 & !B0``
     - Y1 rise
     - 203.9
     - 282.9
     - 835.9
   * - A0
     - fall
     - ``!A1 & !B0 & !B1``
     - Y1 fall
     - 554.3
     - 624.2
     - 910.4
   * - A1
     - rise
     - ``B0 & !A0 & !B1``
     - Y1 rise
     - 215.3
     - 294.7
     - 849.1
   * - A1
     - fall
     - ``!A0 & !B0 & !B1``
     - Y1 fall
     - 612.6
     - 682.8
     - 971.1
   * - B0
     - rise
     - ``A1 & !A0 & !B1``
     - Y1 rise
     - 216.0
     - 295.3
     - 849.5
   * - B0
     - fall
     - ``!A0 & !A1 & !B1``
     - Y1 fall
     - 612.6
     - 682.5
     - 969.1
   * - B1
     - rise
     - ``A0 & !A1 & !B0``
     - Y1 rise
     - 204.4
     - 283.7
     - 836.9
   * - B1
     - fall
     - ``!A0 & !A1 & !B0``
     - Y1 fall
     - 607.5
     - 677.2
     - 963.3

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
     - ``B0 & !A1 & !B1``
     - Y0 rise
     - 68.8
     - 153.8
     - 864.6
   * - A0
     - fall
     - ``!A1 & !B0 & !B1``
     - Y0 fall
     - 84.8
     - 129.5
     - 375.0
   * - A1
     - rise
     - ``B1 & !A0 & !B0``
     - Y0 rise
     - 70.4
     - 155.2
     - 865.4
   * - A1
     - fall
     - ``!A0 & !B0 & !B1``
     - Y0 fall
     - 84.7
     - 129.4
     - 374.8
   * - B0
     - rise
     - ``A0 & !A1 & !B1``
     - Y0 rise
     - 68.7
     - 153.7
     - 864.5
   * - B0
     - fall
     - ``!A0 & !A1 & !B1``
     - Y0 fall
     - 84.8
     - 129.5
     - 375.0
   * - B1
     - rise
     - ``A1 & !A0 & !B0``
     - Y0 rise
     - 70.1
     - 155.2
     - 865.4
   * - B1
     - fall
     - ``!A0 & !A1 & !B0``
     - Y0 fall
     - 84.7
     - 129.5
     - 374.8
   * - A0
     - rise
     - ``B1 & !A1 & !B0``
     - Y1 rise
     - 72.4
     - 157.2
     - 867.3
   * - A0
     - fall
     - ``!A1 & !B0 & !B1``
     - Y1 fall
     - 88.6
     - 132.8
     - 375.8
   * - A1
     - rise
     - ``B0 & !A0 & !B1``
     - Y1 rise
     - 72.7
     - 157.5
     - 867.5
   * - A1
     - fall
     - ``!A0 & !B0 & !B1``
     - Y1 fall
     - 88.8
     - 132.9
     - 375.8
   * - B0
     - rise
     - ``A1 & !A0 & !B1``
     - Y1 rise
     - 72.6
     - 157.4
     - 867.5
   * - B0
     - fall
     - ``!A0 & !A1 & !B1``
     - Y1 fall
     - 88.8
     - 132.9
     - 375.8
   * - B1
     - rise
     - ``A0 & !A1 & !B0``
     - Y1 rise
     - 72.2
     - 157.1
     - 867.2
   * - B1
     - fall
     - ``!A0 & !A1 & !B0``
     - Y1 fall
     - 88.8
     - 132.8
     - 375.7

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
     - ``B0 & !A1 & !B1``
     - 15.73
     - ``!A1 & !B0 & !B1``
     - 26.32
     - 42.04
   * - A1
     - Y0
     - ``B1 & !A0 & !B0``
     - 21.00
     - ``!A0 & !B0 & !B1``
     - 25.72
     - 46.72
   * - B0
     - Y0
     - ``A0 & !A1 & !B1``
     - 16.08
     - ``!A0 & !A1 & !B1``
     - 24.67
     - 40.75
   * - B1
     - Y0
     - ``A1 & !A0 & !B0``
     - 19.32
     - ``!A0 & !A1 & !B0``
     - 25.08
     - 44.41
   * - A0
     - Y1
     - ``B1 & !A1 & !B0``
     - 17.86
     - ``!A1 & !B0 & !B1``
     - 26.55
     - 44.41
   * - A1
     - Y1
     - ``B0 & !A0 & !B1``
     - 19.91
     - ``!A0 & !B0 & !B1``
     - 26.05
     - 45.96
   * - B0
     - Y1
     - ``A1 & !A0 & !B1``
     - 18.84
     - ``!A0 & !A1 & !B1``
     - 24.64
     - 43.47
   * - B1
     - Y1
     - ``A0 & !A1 & !B0``
     - 18.22
     - ``!A0 & !A1 & !B0``
     - 25.09
     - 43.31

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
     - ``!A1 & !B0 & !B1 & !Y0 & !Y1``
     - -3.23
     -
     -
   * - A0
     - ``B1 & Y1 & !A1 & !B0 & !Y0``
     -
     - 9.59
     -
   * - A0
     - ``B0 & Y0 & !A1 & !B1 & !Y1``
     -
     - 10.26
     -
   * - A1
     - ``!A0 & !B0 & !B1 & !Y0 & !Y1``
     - -1.73
     -
     -
   * - A1
     - ``B1 & Y0 & !A0 & !B0 & !Y1``
     -
     - 7.56
     -
   * - A1
     - ``B0 & Y1 & !A0 & !B1 & !Y0``
     -
     - 5.69
     -
   * - B0
     - ``!A0 & !A1 & !B1 & !Y0 & !Y1``
     - -4.48
     -
     -
   * - B0
     - ``A1 & Y1 & !A0 & !B1 & !Y0``
     -
     - 4.37
     -
   * - B0
     - ``A0 & Y0 & !A1 & !B1 & !Y1``
     -
     - 4.30
     -
   * - B1
     - ``!A0 & !A1 & !B0 & !Y0 & !Y1``
     - -4.03
     -
     -
   * - B1
     - ``A1 & Y0 & !A0 & !B0 & !Y1``
     -
     - 4.02
     -
   * - B1
     - ``A0 & Y1 & !A1 & !B0 & !Y0``
     -
     - 3.86
     -

Leakage
~~~~~~~

Leakage in nW for each state of the inputs and the output. From ``lib/wisp_rail__ss_100C_1v60.lib``, written by ``python -m wisp_rail liberty``.

.. list-table::
   :header-rows: 1
   :widths: 30 16

   * - State
     - Leakage (nW)
   * - ``!A0 & !A1 & !B0 & !B1 & !Y0 & !Y1``
     - 3.215
   * - ``A0 & !A1 & !B0 & !B1 & !Y0 & !Y1``
     - 3.264
   * - ``!A0 & A1 & !B0 & !B1 & !Y0 & !Y1``
     - 3.264
   * - ``!A0 & !A1 & B0 & !B1 & !Y0 & !Y1``
     - 3.256
   * - ``!A0 & !A1 & !B0 & B1 & !Y0 & !Y1``
     - 3.256
   * - ``A0 & !A1 & B0 & !B1 & Y0 & !Y1``
     - 2.088
   * - ``A0 & !A1 & !B0 & B1 & !Y0 & Y1``
     - 2.086
   * - ``!A0 & A1 & B0 & !B1 & !Y0 & Y1``
     - 2.081
   * - ``!A0 & A1 & !B0 & B1 & Y0 & !Y1``
     - 2.086
   * - ``!A0 & !A1 & B0 & !B1 & Y0 & !Y1``
     - 2.889
   * - ``A0 & !A1 & !B0 & !B1 & Y0 & !Y1``
     - 3.468
   * - ``!A0 & !A1 & !B0 & B1 & !Y0 & Y1``
     - 2.861
   * - ``A0 & !A1 & !B0 & !B1 & !Y0 & Y1``
     - 3.469
   * - ``!A0 & !A1 & B0 & !B1 & !Y0 & Y1``
     - 2.883
   * - ``!A0 & A1 & !B0 & !B1 & !Y0 & Y1``
     - 2.963
   * - ``!A0 & !A1 & !B0 & B1 & Y0 & !Y1``
     - 2.867
   * - ``!A0 & A1 & !B0 & !B1 & Y0 & !Y1``
     - 2.963
   * - Mean of the 17 states
     - 2.880
