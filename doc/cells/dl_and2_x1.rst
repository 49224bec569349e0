.. written by `python -m wisp_rail datasheet` from the Liberty files and the schematic; edit those, not this

dl_and2_x1
==========

Dual-rail AND. A rail rises once both pairs hold a codeword of its value, and falls once both are back at 00.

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
     - 6.63
     - 6.53
   * - A1
     - input
     - Input of Y0, Y1
     - 5.60
     - 5.54
   * - B0
     - input
     - Input of Y0, Y1
     - 3.98
     - 3.91
   * - B1
     - input
     - Input of Y0, Y1
     - 3.47
     - 3.40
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
     - ``A0 & B0 | A0 & B1 | A1 & B0``
     - 1 (set)
   * - Y0
     - ``!A0 & !A1 & !B0 & !B1``
     - 0 (reset)
   * - Y0
     - any other input
     - Y0 (hold)
   * - Y1
     - ``A1 & B1``
     - 1 (set)
   * - Y1
     - ``!A0 & !A1 & !B0 & !B1``
     - 0 (reset)
   * - Y1
     - any other input
     - Y1 (hold)

Area and transistors
--------------------

The area is the Liberty ``area`` of ``lib/wisp_rail__tt_025C_1v80.lib`` and ``lib/wisp_rail__ss_100C_1v60.lib``, written by ``python -m wisp_rail liberty``. The transistors are counted in the schematic ``cells/dl_and2_x1.spice``.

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
     - ``(B0 & !A1 & !B1) | (B1 & !A1 & !B0)``
     - Y0 rise
     - 131.4
     - 188.7
     - 589.2
   * - A0
     - fall
     - ``!A1 & !B0 & !B1``
     - Y0 fall
     - 385.8
     - 434.1
     - 632.9
   * - A1
     - rise
     - ``B0 & !A0 & !B1``
     - Y0 rise
     - 138.5
     - 192.6
     - 591.5
   * - A1
     - fall
     - ``!A0 & !B0 & !B1``
     - Y0 fall
     - 407.2
     - 455.8
     - 655.7
   * - B0
     - rise
     - ``(A0 & !A1 & !B1) | (A1 & !A0 & !B1)``
     - Y0 rise
     - 137.4
     - 194.8
     - 595.3
   * - B0
     - fall
     - ``!A0 & !A1 & !B1``
     - Y0 fall
     - 426.7
     - 475.0
     - 673.7
   * - B1
     - rise
     - ``A0 & !A1 & !B0``
     - Y0 rise
     - 136.5
     - 193.6
     - 594.0
   * - B1
     - fall
     - ``!A0 & !A1 & !B0``
     - Y0 fall
     - 428.2
     - 476.5
     - 675.2
   * - A1
     - rise
     - ``B1 & !A0 & !B0``
     - Y1 rise
     - 141.3
     - 195.4
     - 594.6
   * - A1
     - fall
     - ``!A0 & !B0 & !B1``
     - Y1 fall
     - 399.2
     - 446.2
     - 641.6
   * - B1
     - rise
     - ``A1 & !A0 & !B0``
     - Y1 rise
     - 137.3
     - 191.5
     - 590.7
   * - B1
     - fall
     - ``!A0 & !A1 & !B0``
     - Y1 fall
     - 402.2
     - 448.8
     - 643.2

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
     - ``(B0 & !A1 & !B1) | (B1 & !A1 & !B0)``
     - Y0 rise
     - 52.9
     - 115.2
     - 648.2
   * - A0
     - fall
     - ``!A1 & !B0 & !B1``
     - Y0 fall
     - 58.8
     - 88.4
     - 249.6
   * - A1
     - rise
     - ``B0 & !A0 & !B1``
     - Y0 rise
     - 48.1
     - 111.9
     - 647.2
   * - A1
     - fall
     - ``!A0 & !B0 & !B1``
     - Y0 fall
     - 58.7
     - 88.4
     - 249.5
   * - B0
     - rise
     - ``(A0 & !A1 & !B1) | (A1 & !A0 & !B1)``
     - Y0 rise
     - 53.0
     - 115.2
     - 648.2
   * - B0
     - fall
     - ``!A0 & !A1 & !B1``
     - Y0 fall
     - 58.7
     - 88.4
     - 249.6
   * - B1
     - rise
     - ``A0 & !A1 & !B0``
     - Y0 rise
     - 52.4
     - 114.8
     - 648.1
   * - B1
     - fall
     - ``!A0 & !A1 & !B0``
     - Y0 fall
     - 58.5
     - 88.4
     - 249.5
   * - A1
     - rise
     - ``B1 & !A0 & !B0``
     - Y1 rise
     - 50.0
     - 113.6
     - 648.8
   * - A1
     - fall
     - ``!A0 & !B0 & !B1``
     - Y1 fall
     - 60.2
     - 89.3
     - 248.2
   * - B1
     - rise
     - ``A1 & !A0 & !B0``
     - Y1 rise
     - 49.7
     - 113.5
     - 648.8
   * - B1
     - fall
     - ``!A0 & !A1 & !B0``
     - Y1 fall
     - 60.7
     - 89.5
     - 248.2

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
     - ``(B0 & !A1 & !B1) | (B1 & !A1 & !B0)``
     - 17.42
     - ``!A1 & !B0 & !B1``
     - 32.49
     - 49.91
   * - A1
     - Y0
     - ``B0 & !A0 & !B1``
     - 23.94
     - ``!A0 & !B0 & !B1``
     - 30.79
     - 54.73
   * - B0
     - Y0
     - ``(A0 & !A1 & !B1) | (A1 & !A0 & !B1)``
     - 20.79
     - ``!A0 & !A1 & !B1``
     - 30.16
     - 50.95
   * - B1
     - Y0
     - ``A0 & !A1 & !B0``
     - 20.99
     - ``!A0 & !A1 & !B0``
     - 30.88
     - 51.87
   * - A1
     - Y1
     - ``B1 & !A0 & !B0``
     - 25.74
     - ``!A0 & !B0 & !B1``
     - 29.99
     - 55.73
   * - B1
     - Y1
     - ``A1 & !A0 & !B0``
     - 23.08
     - ``!A0 & !A1 & !B0``
     - 30.02
     - 53.10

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
     - -3.77
     -
     -
   * - A0
     - ``B1 & Y0 & !A1 & !B0 & !Y1``
     -
     - 12.85
     -
   * - A0
     - ``B0 & Y0 & !A1 & !B1 & !Y1``
     -
     - 11.90
     -
   * - A1
     - ``!A0 & !B0 & !B1 & !Y0 & !Y1``
     - -1.49
     -
     -
   * - A1
     - ``B1 & Y1 & !A0 & !B0 & !Y0``
     -
     - 7.43
     -
   * - A1
     - ``B0 & Y0 & !A0 & !B1 & !Y1``
     -
     - 8.58
     -
   * - B0
     - ``!A0 & !A1 & !B1 & !Y0 & !Y1``
     - -5.65
     -
     -
   * - B0
     - ``A1 & Y0 & !A0 & !B1 & !Y1``
     -
     - 5.81
     -
   * - B0
     - ``A0 & Y0 & !A1 & !B1 & !Y1``
     -
     - 5.18
     -
   * - B1
     - ``!A0 & !A1 & !B0 & !Y0 & !Y1``
     - -5.13
     -
     -
   * - B1
     - ``A1 & Y1 & !A0 & !B0 & !Y0``
     -
     - 4.97
     -
   * - B1
     - ``A0 & Y0 & !A1 & !B0 & !Y1``
     -
     - 4.79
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
     - 286.8
   * - ``A0 & !A1 & !B0 & B1 & Y0 & !Y1``
     - 287.2
   * - ``!A0 & A1 & B0 & !B1 & Y0 & !Y1``
     - 299.5
   * - ``!A0 & A1 & !B0 & B1 & !Y0 & Y1``
     - 307.1
   * - ``!A0 & !A1 & B0 & !B1 & Y0 & !Y1``
     - 395.1
   * - ``A0 & !A1 & !B0 & !B1 & Y0 & !Y1``
     - 507.8
   * - ``!A0 & !A1 & !B0 & B1 & Y0 & !Y1``
     - 397.9
   * - ``!A0 & A1 & !B0 & !B1 & Y0 & !Y1``
     - 410.9
   * - ``!A0 & !A1 & !B0 & B1 & !Y0 & Y1``
     - 405.0
   * - ``!A0 & A1 & !B0 & !B1 & !Y0 & Y1``
     - 418.2
   * - Mean of the 15 states
     - 413.7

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
     - ``(B0 & !A1 & !B1) | (B1 & !A1 & !B0)``
     - Y0 rise
     - 192.3
     - 276.5
     - 833.3
   * - A0
     - fall
     - ``!A1 & !B0 & !B1``
     - Y0 fall
     - 572.4
     - 642.5
     - 929.2
   * - A1
     - rise
     - ``B0 & !A0 & !B1``
     - Y0 rise
     - 204.7
     - 283.4
     - 836.9
   * - A1
     - fall
     - ``!A0 & !B0 & !B1``
     - Y0 fall
     - 606.5
     - 677.2
     - 965.6
   * - B0
     - rise
     - ``(A0 & !A1 & !B1) | (A1 & !A0 & !B1)``
     - Y0 rise
     - 207.7
     - 293.5
     - 851.2
   * - B0
     - fall
     - ``!A0 & !A1 & !B1``
     - Y0 fall
     - 623.6
     - 693.6
     - 980.0
   * - B1
     - rise
     - ``A0 & !A1 & !B0``
     - Y0 rise
     - 206.5
     - 291.4
     - 848.3
   * - B1
     - fall
     - ``!A0 & !A1 & !B0``
     - Y0 fall
     - 623.4
     - 693.4
     - 979.7
   * - A1
     - rise
     - ``B1 & !A0 & !B0``
     - Y1 rise
     - 208.6
     - 287.2
     - 840.9
   * - A1
     - fall
     - ``!A0 & !B0 & !B1``
     - Y1 fall
     - 592.4
     - 660.5
     - 941.9
   * - B1
     - rise
     - ``A1 & !A0 & !B0``
     - Y1 rise
     - 209.9
     - 288.5
     - 842.0
   * - B1
     - fall
     - ``!A0 & !A1 & !B0``
     - Y1 fall
     - 588.1
     - 655.7
     - 935.2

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
     - ``(B0 & !A1 & !B1) | (B1 & !A1 & !B0)``
     - Y0 rise
     - 75.6
     - 160.6
     - 867.2
   * - A0
     - fall
     - ``!A1 & !B0 & !B1``
     - Y0 fall
     - 83.1
     - 127.4
     - 372.0
   * - A1
     - rise
     - ``B0 & !A0 & !B1``
     - Y0 rise
     - 69.4
     - 154.3
     - 864.9
   * - A1
     - fall
     - ``!A0 & !B0 & !B1``
     - Y0 fall
     - 83.1
     - 127.3
     - 371.9
   * - B0
     - rise
     - ``(A0 & !A1 & !B1) | (A1 & !A0 & !B1)``
     - Y0 rise
     - 78.3
     - 161.5
     - 867.2
   * - B0
     - fall
     - ``!A0 & !A1 & !B1``
     - Y0 fall
     - 83.1
     - 127.4
     - 372.0
   * - B1
     - rise
     - ``A0 & !A1 & !B0``
     - Y0 rise
     - 76.7
     - 160.6
     - 867.1
   * - B1
     - fall
     - ``!A0 & !A1 & !B0``
     - Y0 fall
     - 83.1
     - 127.4
     - 372.0
   * - A1
     - rise
     - ``B1 & !A0 & !B0``
     - Y1 rise
     - 71.2
     - 156.5
     - 867.1
   * - A1
     - fall
     - ``!A0 & !B0 & !B1``
     - Y1 fall
     - 85.2
     - 128.3
     - 369.2
   * - B1
     - rise
     - ``A1 & !A0 & !B0``
     - Y1 rise
     - 71.2
     - 156.4
     - 867.0
   * - B1
     - fall
     - ``!A0 & !A1 & !B0``
     - Y1 fall
     - 85.3
     - 128.2
     - 369.2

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
     - ``(B0 & !A1 & !B1) | (B1 & !A1 & !B0)``
     - 13.92
     - ``!A1 & !B0 & !B1``
     - 26.11
     - 40.03
   * - A1
     - Y0
     - ``B0 & !A0 & !B1``
     - 19.33
     - ``!A0 & !B0 & !B1``
     - 24.82
     - 44.16
   * - B0
     - Y0
     - ``(A0 & !A1 & !B1) | (A1 & !A0 & !B1)``
     - 17.07
     - ``!A0 & !A1 & !B1``
     - 24.17
     - 41.24
   * - B1
     - Y0
     - ``A0 & !A1 & !B0``
     - 17.21
     - ``!A0 & !A1 & !B0``
     - 24.69
     - 41.90
   * - A1
     - Y1
     - ``B1 & !A0 & !B0``
     - 20.81
     - ``!A0 & !B0 & !B1``
     - 24.07
     - 44.87
   * - B1
     - Y1
     - ``A1 & !A0 & !B0``
     - 19.15
     - ``!A0 & !A1 & !B0``
     - 23.93
     - 43.08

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
     - -2.85
     -
     -
   * - A0
     - ``B1 & Y0 & !A1 & !B0 & !Y1``
     -
     - 10.50
     -
   * - A0
     - ``B0 & Y0 & !A1 & !B1 & !Y1``
     -
     - 9.75
     -
   * - A1
     - ``!A0 & !B0 & !B1 & !Y0 & !Y1``
     - -1.05
     -
     -
   * - A1
     - ``B1 & Y1 & !A0 & !B0 & !Y0``
     -
     - 5.96
     -
   * - A1
     - ``B0 & Y0 & !A0 & !B1 & !Y1``
     -
     - 7.02
     -
   * - B0
     - ``!A0 & !A1 & !B1 & !Y0 & !Y1``
     - -4.45
     -
     -
   * - B0
     - ``A1 & Y0 & !A0 & !B1 & !Y1``
     -
     - 4.60
     -
   * - B0
     - ``A0 & Y0 & !A1 & !B1 & !Y1``
     -
     - 4.07
     -
   * - B1
     - ``!A0 & !A1 & !B0 & !Y0 & !Y1``
     - -4.04
     -
     -
   * - B1
     - ``A1 & Y1 & !A0 & !B0 & !Y0``
     -
     - 3.95
     -
   * - B1
     - ``A0 & Y0 & !A1 & !B0 & !Y1``
     -
     - 3.75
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
     - 2.042
   * - ``A0 & !A1 & !B0 & B1 & Y0 & !Y1``
     - 2.043
   * - ``!A0 & A1 & B0 & !B1 & Y0 & !Y1``
     - 2.062
   * - ``!A0 & A1 & !B0 & B1 & !Y0 & Y1``
     - 2.069
   * - ``!A0 & !A1 & B0 & !B1 & Y0 & !Y1``
     - 2.867
   * - ``A0 & !A1 & !B0 & !B1 & Y0 & !Y1``
     - 3.422
   * - ``!A0 & !A1 & !B0 & B1 & Y0 & !Y1``
     - 2.856
   * - ``!A0 & A1 & !B0 & !B1 & Y0 & !Y1``
     - 2.940
   * - ``!A0 & !A1 & !B0 & B1 & !Y0 & Y1``
     - 2.864
   * - ``!A0 & A1 & !B0 & !B1 & !Y0 & Y1``
     - 2.951
   * - Mean of the 15 states
     - 2.825
