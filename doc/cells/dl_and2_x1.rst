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
     - 6.31
     - 6.21
   * - A1
     - input
     - Input of Y0, Y1
     - 5.74
     - 5.64
   * - B0
     - input
     - Input of Y0, Y1
     - 3.87
     - 3.81
   * - B1
     - input
     - Input of Y0, Y1
     - 3.26
     - 3.20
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
     - 30.0288
   * - nFETs
     - 14
   * - pFETs
     - 12
   * - Transistors
     - 26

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
     - 5.991
     - 7.658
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
   * - A0
     - rise
     - ``(B0 & !A1 & !B1) | (B1 & !A1 & !B0)``
     - Y0 rise
     - 147.8
     - 209.3
     - 629.2
   * - A0
     - fall
     - ``!A1 & !B0 & !B1``
     - Y0 fall
     - 373.5
     - 427.0
     - 652.5
   * - A1
     - rise
     - ``B0 & !A0 & !B1``
     - Y0 rise
     - 154.5
     - 212.6
     - 630.2
   * - A1
     - fall
     - ``!A0 & !B0 & !B1``
     - Y0 fall
     - 401.6
     - 455.2
     - 681.3
   * - B0
     - rise
     - ``(A0 & !A1 & !B1) | (A1 & !A0 & !B1)``
     - Y0 rise
     - 154.6
     - 217.2
     - 637.7
   * - B0
     - fall
     - ``!A0 & !A1 & !B1``
     - Y0 fall
     - 423.2
     - 476.7
     - 702.2
   * - B1
     - rise
     - ``A0 & !A1 & !B0``
     - Y0 rise
     - 153.2
     - 215.1
     - 635.1
   * - B1
     - fall
     - ``!A0 & !A1 & !B0``
     - Y0 fall
     - 430.0
     - 483.5
     - 709.1
   * - A0
     - fall
     - ``!A1 & !B0 & !B1``
     - Y1 fall
     - 299.4
     - 349.0
     - 565.6
   * - A1
     - rise
     - ``B1 & !A0 & !B0``
     - Y1 rise
     - 159.2
     - 217.5
     - 635.7
   * - A1
     - fall
     - ``!A0 & !B0 & !B1``
     - Y1 fall
     - 395.9
     - 448.4
     - 672.3
   * - B0
     - fall
     - ``!A0 & !A1 & !B1``
     - Y1 fall
     - 358.7
     - 408.3
     - 625.1
   * - B1
     - rise
     - ``A1 & !A0 & !B0``
     - Y1 rise
     - 155.9
     - 214.4
     - 632.7
   * - B1
     - fall
     - ``!A0 & !A1 & !B0``
     - Y1 fall
     - 411.7
     - 464.1
     - 687.5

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
     - 53.1
     - 117.1
     - 654.9
   * - A0
     - fall
     - ``!A1 & !B0 & !B1``
     - Y0 fall
     - 58.3
     - 93.2
     - 290.1
   * - A1
     - rise
     - ``B0 & !A0 & !B1``
     - Y0 rise
     - 48.8
     - 113.6
     - 653.5
   * - A1
     - fall
     - ``!A0 & !B0 & !B1``
     - Y0 fall
     - 58.3
     - 93.2
     - 290.1
   * - B0
     - rise
     - ``(A0 & !A1 & !B1) | (A1 & !A0 & !B1)``
     - Y0 rise
     - 54.9
     - 117.8
     - 655.1
   * - B0
     - fall
     - ``!A0 & !A1 & !B1``
     - Y0 fall
     - 58.3
     - 93.2
     - 290.1
   * - B1
     - rise
     - ``A0 & !A1 & !B0``
     - Y0 rise
     - 53.7
     - 117.3
     - 654.9
   * - B1
     - fall
     - ``!A0 & !A1 & !B0``
     - Y0 fall
     - 58.2
     - 93.2
     - 290.1
   * - A0
     - fall
     - ``!A1 & !B0 & !B1``
     - Y1 fall
     - 59.9
     - 93.6
     - 289.7
   * - A1
     - rise
     - ``B1 & !A0 & !B0``
     - Y1 rise
     - 50.9
     - 115.6
     - 655.4
   * - A1
     - fall
     - ``!A0 & !B0 & !B1``
     - Y1 fall
     - 61.0
     - 95.3
     - 291.2
   * - B0
     - fall
     - ``!A0 & !A1 & !B1``
     - Y1 fall
     - 60.0
     - 93.6
     - 289.6
   * - B1
     - rise
     - ``A1 & !A0 & !B0``
     - Y1 rise
     - 50.8
     - 115.5
     - 655.3
   * - B1
     - fall
     - ``!A0 & !A1 & !B0``
     - Y1 fall
     - 61.0
     - 95.3
     - 291.2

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
     - 19.44
     - ``!A1 & !B0 & !B1``
     - 30.25
     - 49.70
   * - A1
     - Y0
     - ``B0 & !A0 & !B1``
     - 24.34
     - ``!A0 & !B0 & !B1``
     - 28.67
     - 53.00
   * - B0
     - Y0
     - ``(A0 & !A1 & !B1) | (A1 & !A0 & !B1)``
     - 21.64
     - ``!A0 & !A1 & !B1``
     - 28.41
     - 50.05
   * - B1
     - Y0
     - ``A0 & !A1 & !B0``
     - 21.70
     - ``!A0 & !A1 & !B0``
     - 29.24
     - 50.94
   * - A0
     - Y1
     -
     -
     - ``!A1 & !B0 & !B1``
     - 22.83
     -
   * - A1
     - Y1
     - ``B1 & !A0 & !B0``
     - 26.08
     - ``!A0 & !B0 & !B1``
     - 28.44
     - 54.52
   * - B0
     - Y1
     -
     -
     - ``!A0 & !A1 & !B1``
     - 23.07
     -
   * - B1
     - Y1
     - ``A1 & !A0 & !B0``
     - 22.91
     - ``!A0 & !A1 & !B0``
     - 29.07
     - 51.97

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
     - -4.42
     - 9.96
     - 5.53
   * - A0
     - ``B1 & Y0 & !A1 & !B0 & !Y1``
     - -6.52
     - 11.98
     - 5.45
   * - A0
     - ``B1 & Y0 & Y1 & !A1 & !B0``
     - -5.39
     - 11.31
     - 5.92
   * - A0
     - ``B0 & Y0 & !A1 & !B1 & !Y1``
     - -6.76
     - 10.96
     - 4.20
   * - A0
     - ``B0 & Y0 & Y1 & !A1 & !B1``
     - -5.50
     - 12.76
     - 7.26
   * - A1
     - ``!A0 & !B0 & !B1 & !Y0 & !Y1``
     - -2.10
     - 7.29
     - 5.18
   * - A1
     - ``B1 & Y1 & !A0 & !B0 & !Y0``
     - -4.21
     - 7.23
     - 3.02
   * - A1
     - ``B1 & Y0 & Y1 & !A0 & !B0``
     - -2.54
     - 5.95
     - 3.41
   * - A1
     - ``B0 & Y0 & !A0 & !B1 & !Y1``
     - -1.06
     - 7.47
     - 6.41
   * - A1
     - ``B0 & Y0 & Y1 & !A0 & !B1``
     - -2.70
     - 6.73
     - 4.03
   * - B0
     - ``!A0 & !A1 & !B1 & !Y0 & !Y1``
     - -5.66
     - 5.86
     - 0.21
   * - B0
     - ``A1 & Y0 & !A0 & !B1 & !Y1``
     - -5.52
     - 5.82
     - 0.30
   * - B0
     - ``A1 & Y0 & Y1 & !A0 & !B1``
     - -5.09
     - 5.18
     - 0.09
   * - B0
     - ``A0 & Y0 & !A1 & !B1 & !Y1``
     - -5.28
     - 5.16
     - -0.12
   * - B0
     - ``A0 & Y0 & Y1 & !A1 & !B1``
     - -4.87
     - 4.74
     - -0.13
   * - B1
     - ``!A0 & !A1 & !B0 & !Y0 & !Y1``
     - -5.13
     - 5.33
     - 0.20
   * - B1
     - ``A1 & Y1 & !A0 & !B0 & !Y0``
     - -4.75
     - 4.93
     - 0.18
   * - B1
     - ``A1 & Y0 & Y1 & !A0 & !B0``
     - -4.79
     - 6.25
     - 1.45
   * - B1
     - ``A0 & Y0 & !A1 & !B0 & !Y1``
     - -4.83
     - 4.76
     - -0.07
   * - B1
     - ``A0 & Y0 & Y1 & !A1 & !B0``
     - -4.77
     - 7.35
     - 2.59

Leakage
~~~~~~~

Leakage in pW for each state of the inputs and the output. From ``lib/wisp_rail__tt_025C_1v80.lib``, written by ``python -m wisp_rail liberty``.

.. list-table::
   :header-rows: 1
   :widths: 30 16

   * - State
     - Leakage (pW)
   * - ``!A0 & !A1 & !B0 & !B1 & !Y0 & !Y1``
     - 486.3
   * - ``A0 & !A1 & !B0 & !B1 & !Y0 & !Y1``
     - 506.9
   * - ``!A0 & A1 & !B0 & !B1 & !Y0 & !Y1``
     - 506.9
   * - ``!A0 & !A1 & B0 & !B1 & !Y0 & !Y1``
     - 492.0
   * - ``!A0 & !A1 & !B0 & B1 & !Y0 & !Y1``
     - 492.0
   * - ``A0 & !A1 & B0 & !B1 & Y0 & !Y1``
     - 285.2
   * - ``A0 & !A1 & !B0 & B1 & Y0 & !Y1``
     - 285.5
   * - ``!A0 & A1 & B0 & !B1 & Y0 & !Y1``
     - 297.5
   * - ``!A0 & A1 & !B0 & B1 & !Y0 & Y1``
     - 304.8
   * - ``!A0 & !A1 & B0 & !B1 & Y0 & !Y1``
     - 394.1
   * - ``A0 & !A1 & !B0 & !B1 & Y0 & !Y1``
     - 506.2
   * - ``!A0 & !A1 & !B0 & B1 & Y0 & !Y1``
     - 396.2
   * - ``!A0 & A1 & !B0 & !B1 & Y0 & !Y1``
     - 408.8
   * - ``!A0 & !A1 & !B0 & B1 & !Y0 & Y1``
     - 403.3
   * - ``!A0 & A1 & !B0 & !B1 & !Y0 & Y1``
     - 415.9
   * - ``!A0 & A1 & !B0 & B1 & Y0 & Y1``
     - 92.0
   * - ``A0 & !A1 & !B0 & B1 & Y0 & Y1``
     - 86.1
   * - ``!A0 & A1 & B0 & !B1 & Y0 & Y1``
     - 91.4
   * - ``!A0 & !A1 & !B0 & B1 & Y0 & Y1``
     - 307.5
   * - ``!A0 & A1 & !B0 & !B1 & Y0 & Y1``
     - 314.1
   * - ``A0 & !A1 & !B0 & !B1 & Y0 & Y1``
     - 527.4
   * - ``!A0 & !A1 & B0 & !B1 & Y0 & Y1``
     - 306.4
   * - ``A0 & !A1 & B0 & !B1 & Y0 & Y1``
     - 85.4
   * - Mean of the 23 states
     - 347.5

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
     - 221.8
     - 317.1
     - 917.9
   * - A0
     - fall
     - ``!A1 & !B0 & !B1``
     - Y0 fall
     - 553.7
     - 632.4
     - 965.3
   * - A1
     - rise
     - ``B0 & !A0 & !B1``
     - Y0 rise
     - 239.0
     - 327.3
     - 921.9
   * - A1
     - fall
     - ``!A0 & !B0 & !B1``
     - Y0 fall
     - 596.8
     - 675.6
     - 1009.6
   * - B0
     - rise
     - ``(A0 & !A1 & !B1) | (A1 & !A0 & !B1)``
     - Y0 rise
     - 243.2
     - 343.2
     - 946.6
   * - B0
     - fall
     - ``!A0 & !A1 & !B1``
     - Y0 fall
     - 621.4
     - 700.0
     - 1032.7
   * - B1
     - rise
     - ``A0 & !A1 & !B0``
     - Y0 rise
     - 241.7
     - 339.4
     - 941.2
   * - B1
     - fall
     - ``!A0 & !A1 & !B0``
     - Y0 fall
     - 630.9
     - 709.4
     - 1042.2
   * - A0
     - fall
     - ``!A1 & !B0 & !B1``
     - Y1 fall
     - 442.9
     - 517.2
     - 840.5
   * - A1
     - rise
     - ``B1 & !A0 & !B0``
     - Y1 rise
     - 246.6
     - 335.3
     - 930.6
   * - A1
     - fall
     - ``!A0 & !B0 & !B1``
     - Y1 fall
     - 587.3
     - 664.7
     - 995.1
   * - B0
     - fall
     - ``!A0 & !A1 & !B1``
     - Y1 fall
     - 526.9
     - 601.2
     - 924.8
   * - B1
     - rise
     - ``A1 & !A0 & !B0``
     - Y1 rise
     - 251.4
     - 340.2
     - 935.5
   * - B1
     - fall
     - ``!A0 & !A1 & !B0``
     - Y1 fall
     - 604.7
     - 681.8
     - 1011.2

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
     - 80.3
     - 167.4
     - 882.0
   * - A0
     - fall
     - ``!A1 & !B0 & !B1``
     - Y0 fall
     - 84.4
     - 137.5
     - 446.4
   * - A1
     - rise
     - ``B0 & !A0 & !B1``
     - Y0 rise
     - 73.3
     - 159.8
     - 878.4
   * - A1
     - fall
     - ``!A0 & !B0 & !B1``
     - Y0 fall
     - 84.4
     - 137.5
     - 446.3
   * - B0
     - rise
     - ``(A0 & !A1 & !B1) | (A1 & !A0 & !B1)``
     - Y0 rise
     - 87.2
     - 170.1
     - 882.3
   * - B0
     - fall
     - ``!A0 & !A1 & !B1``
     - Y0 fall
     - 84.4
     - 137.5
     - 446.4
   * - B1
     - rise
     - ``A0 & !A1 & !B0``
     - Y0 rise
     - 84.0
     - 168.6
     - 882.0
   * - B1
     - fall
     - ``!A0 & !A1 & !B0``
     - Y0 fall
     - 84.4
     - 137.5
     - 446.4
   * - A0
     - fall
     - ``!A1 & !B0 & !B1``
     - Y1 fall
     - 87.2
     - 138.7
     - 446.2
   * - A1
     - rise
     - ``B1 & !A0 & !B0``
     - Y1 rise
     - 76.4
     - 162.8
     - 881.1
   * - A1
     - fall
     - ``!A0 & !B0 & !B1``
     - Y1 fall
     - 88.1
     - 140.2
     - 447.5
   * - B0
     - fall
     - ``!A0 & !A1 & !B1``
     - Y1 fall
     - 87.2
     - 138.7
     - 446.1
   * - B1
     - rise
     - ``A1 & !A0 & !B0``
     - Y1 rise
     - 76.4
     - 162.7
     - 881.0
   * - B1
     - fall
     - ``!A0 & !A1 & !B0``
     - Y1 fall
     - 88.1
     - 140.3
     - 447.5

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
     - 16.06
     - ``!A1 & !B0 & !B1``
     - 24.32
     - 40.38
   * - A1
     - Y0
     - ``B0 & !A0 & !B1``
     - 20.41
     - ``!A0 & !B0 & !B1``
     - 23.10
     - 43.51
   * - B0
     - Y0
     - ``(A0 & !A1 & !B1) | (A1 & !A0 & !B1)``
     - 18.43
     - ``!A0 & !A1 & !B1``
     - 22.77
     - 41.20
   * - B1
     - Y0
     - ``A0 & !A1 & !B0``
     - 18.47
     - ``!A0 & !A1 & !B0``
     - 23.42
     - 41.89
   * - A0
     - Y1
     -
     -
     - ``!A1 & !B0 & !B1``
     - 18.26
     -
   * - A1
     - Y1
     - ``B1 & !A0 & !B0``
     - 21.87
     - ``!A0 & !B0 & !B1``
     - 22.83
     - 44.70
   * - B0
     - Y1
     -
     -
     - ``!A0 & !A1 & !B1``
     - 18.44
     -
   * - B1
     - Y1
     - ``A1 & !A0 & !B0``
     - 19.76
     - ``!A0 & !A1 & !B0``
     - 23.20
     - 42.96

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
     - -3.43
     - 7.89
     - 4.46
   * - A0
     - ``B1 & Y0 & !A1 & !B0 & !Y1``
     - -5.01
     - 9.72
     - 4.72
   * - A0
     - ``B1 & Y0 & Y1 & !A1 & !B0``
     - -4.13
     - 9.28
     - 5.16
   * - A0
     - ``B0 & Y0 & !A1 & !B1 & !Y1``
     - -5.24
     - 8.91
     - 3.67
   * - A0
     - ``B0 & Y0 & Y1 & !A1 & !B1``
     - -4.23
     - 10.53
     - 6.30
   * - A1
     - ``!A0 & !B0 & !B1 & !Y0 & !Y1``
     - -1.60
     - 5.79
     - 4.19
   * - A1
     - ``B1 & Y1 & !A0 & !B0 & !Y0``
     - -3.10
     - 5.80
     - 2.71
   * - A1
     - ``B1 & Y0 & Y1 & !A0 & !B0``
     - -1.76
     - 4.92
     - 3.16
   * - A1
     - ``B0 & Y0 & !A0 & !B1 & !Y1``
     - -0.48
     - 6.03
     - 5.55
   * - A1
     - ``B0 & Y0 & Y1 & !A0 & !B1``
     - -1.94
     - 5.53
     - 3.59
   * - B0
     - ``!A0 & !A1 & !B1 & !Y0 & !Y1``
     - -4.45
     - 4.60
     - 0.15
   * - B0
     - ``A1 & Y0 & !A0 & !B1 & !Y1``
     - -4.26
     - 4.60
     - 0.34
   * - B0
     - ``A1 & Y0 & Y1 & !A0 & !B1``
     - -3.94
     - 4.11
     - 0.18
   * - B0
     - ``A0 & Y0 & !A1 & !B1 & !Y1``
     - -4.11
     - 4.05
     - -0.07
   * - B0
     - ``A0 & Y0 & Y1 & !A1 & !B1``
     - -3.77
     - 3.71
     - -0.06
   * - B1
     - ``!A0 & !A1 & !B0 & !Y0 & !Y1``
     - -4.04
     - 4.18
     - 0.14
   * - B1
     - ``A1 & Y1 & !A0 & !B0 & !Y0``
     - -3.66
     - 3.91
     - 0.25
   * - B1
     - ``A1 & Y0 & Y1 & !A0 & !B0``
     - -3.72
     - 4.89
     - 1.18
   * - B1
     - ``A0 & Y0 & !A1 & !B0 & !Y1``
     - -3.77
     - 3.72
     - -0.04
   * - B1
     - ``A0 & Y0 & Y1 & !A1 & !B0``
     - -3.72
     - 5.74
     - 2.03

Leakage
~~~~~~~

Leakage in nW for each state of the inputs and the output. From ``lib/wisp_rail__ss_100C_1v60.lib``, written by ``python -m wisp_rail liberty``.

.. list-table::
   :header-rows: 1
   :widths: 30 16

   * - State
     - Leakage (nW)
   * - ``!A0 & !A1 & !B0 & !B1 & !Y0 & !Y1``
     - 3.210
   * - ``A0 & !A1 & !B0 & !B1 & !Y0 & !Y1``
     - 3.251
   * - ``!A0 & A1 & !B0 & !B1 & !Y0 & !Y1``
     - 3.251
   * - ``!A0 & !A1 & B0 & !B1 & !Y0 & !Y1``
     - 3.239
   * - ``!A0 & !A1 & !B0 & B1 & !Y0 & !Y1``
     - 3.239
   * - ``A0 & !A1 & B0 & !B1 & Y0 & !Y1``
     - 2.029
   * - ``A0 & !A1 & !B0 & B1 & Y0 & !Y1``
     - 2.031
   * - ``!A0 & A1 & B0 & !B1 & Y0 & !Y1``
     - 2.045
   * - ``!A0 & A1 & !B0 & B1 & !Y0 & Y1``
     - 2.049
   * - ``!A0 & !A1 & B0 & !B1 & Y0 & !Y1``
     - 2.858
   * - ``A0 & !A1 & !B0 & !B1 & Y0 & !Y1``
     - 3.408
   * - ``!A0 & !A1 & !B0 & B1 & Y0 & !Y1``
     - 2.844
   * - ``!A0 & A1 & !B0 & !B1 & Y0 & !Y1``
     - 2.921
   * - ``!A0 & !A1 & !B0 & B1 & !Y0 & Y1``
     - 2.847
   * - ``!A0 & A1 & !B0 & !B1 & !Y0 & Y1``
     - 2.930
   * - ``!A0 & A1 & !B0 & B1 & Y0 & Y1``
     - 0.820
   * - ``A0 & !A1 & !B0 & B1 & Y0 & Y1``
     - 0.827
   * - ``!A0 & A1 & B0 & !B1 & Y0 & Y1``
     - 0.818
   * - ``!A0 & !A1 & !B0 & B1 & Y0 & Y1``
     - 2.452
   * - ``!A0 & A1 & !B0 & !B1 & Y0 & Y1``
     - 2.577
   * - ``A0 & !A1 & !B0 & !B1 & Y0 & Y1``
     - 3.588
   * - ``!A0 & !A1 & B0 & !B1 & Y0 & Y1``
     - 2.496
   * - ``A0 & !A1 & B0 & !B1 & Y0 & Y1``
     - 0.825
   * - Mean of the 23 states
     - 2.459
