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
     - 6.32
     - 6.21
   * - A1
     - input
     - Input of Y0, Y1
     - 5.76
     - 5.66
   * - B0
     - input
     - Input of Y0, Y1
     - 3.88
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
     - 369.8
     - 423.4
     - 650.1
   * - A1
     - rise
     - ``B0 & !A0 & !B1``
     - Y0 rise
     - 154.4
     - 212.5
     - 630.2
   * - A1
     - fall
     - ``!A0 & !B0 & !B1``
     - Y0 fall
     - 398.7
     - 452.4
     - 679.7
   * - B0
     - rise
     - ``(A0 & !A1 & !B1) | (A1 & !A0 & !B1)``
     - Y0 rise
     - 154.7
     - 217.3
     - 637.8
   * - B0
     - fall
     - ``!A0 & !A1 & !B1``
     - Y0 fall
     - 434.6
     - 488.2
     - 714.7
   * - B1
     - rise
     - ``A0 & !A1 & !B0``
     - Y0 rise
     - 153.3
     - 215.2
     - 635.2
   * - B1
     - fall
     - ``!A0 & !A1 & !B0``
     - Y0 fall
     - 440.0
     - 493.6
     - 720.2
   * - A0
     - fall
     - ``!A1 & !B0 & !B1``
     - Y1 fall
     - 297.7
     - 347.2
     - 563.9
   * - A1
     - rise
     - ``B1 & !A0 & !B0``
     - Y1 rise
     - 159.2
     - 217.6
     - 635.7
   * - A1
     - fall
     - ``!A0 & !B0 & !B1``
     - Y1 fall
     - 396.0
     - 448.5
     - 672.4
   * - B0
     - fall
     - ``!A0 & !A1 & !B1``
     - Y1 fall
     - 364.3
     - 413.9
     - 630.7
   * - B1
     - rise
     - ``A1 & !A0 & !B0``
     - Y1 rise
     - 156.0
     - 214.5
     - 632.7
   * - B1
     - fall
     - ``!A0 & !A1 & !B0``
     - Y1 fall
     - 411.8
     - 464.2
     - 687.6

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
     - 655.0
   * - A0
     - fall
     - ``!A1 & !B0 & !B1``
     - Y0 fall
     - 58.4
     - 93.4
     - 291.4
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
     - 93.4
     - 291.4
   * - B0
     - rise
     - ``(A0 & !A1 & !B1) | (A1 & !A0 & !B1)``
     - Y0 rise
     - 55.0
     - 117.9
     - 655.1
   * - B0
     - fall
     - ``!A0 & !A1 & !B1``
     - Y0 fall
     - 58.4
     - 93.4
     - 291.4
   * - B1
     - rise
     - ``A0 & !A1 & !B0``
     - Y0 rise
     - 53.8
     - 117.3
     - 654.9
   * - B1
     - fall
     - ``!A0 & !A1 & !B0``
     - Y0 fall
     - 58.4
     - 93.4
     - 291.4
   * - A0
     - fall
     - ``!A1 & !B0 & !B1``
     - Y1 fall
     - 60.0
     - 93.6
     - 289.6
   * - A1
     - rise
     - ``B1 & !A0 & !B0``
     - Y1 rise
     - 51.0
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
     - 291.3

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
     - 19.43
     - ``!A1 & !B0 & !B1``
     - 30.28
     - 49.71
   * - A1
     - Y0
     - ``B0 & !A0 & !B1``
     - 24.29
     - ``!A0 & !B0 & !B1``
     - 28.73
     - 53.01
   * - B0
     - Y0
     - ``(A0 & !A1 & !B1) | (A1 & !A0 & !B1)``
     - 21.66
     - ``!A0 & !A1 & !B1``
     - 28.63
     - 50.28
   * - B1
     - Y0
     - ``A0 & !A1 & !B0``
     - 21.70
     - ``!A0 & !A1 & !B0``
     - 29.45
     - 51.15
   * - A0
     - Y1
     -
     -
     - ``!A1 & !B0 & !B1``
     - 22.84
     -
   * - A1
     - Y1
     - ``B1 & !A0 & !B0``
     - 26.05
     - ``!A0 & !B0 & !B1``
     - 28.49
     - 54.55
   * - B0
     - Y1
     -
     -
     - ``!A0 & !A1 & !B1``
     - 23.17
     -
   * - B1
     - Y1
     - ``A1 & !A0 & !B0``
     - 22.91
     - ``!A0 & !A1 & !B0``
     - 29.07
     - 51.98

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
     - -4.44
     - 9.98
     - 5.54
   * - A0
     - ``B1 & Y0 & !A1 & !B0 & !Y1``
     - -6.49
     - 12.86
     - 6.37
   * - A0
     - ``B1 & Y0 & Y1 & !A1 & !B0``
     - -5.38
     - 12.27
     - 6.88
   * - A0
     - ``B0 & Y0 & !A1 & !B1 & !Y1``
     - -6.74
     - 11.91
     - 5.17
   * - A0
     - ``B0 & Y0 & Y1 & !A1 & !B1``
     - -5.48
     - 13.77
     - 8.28
   * - A1
     - ``!A0 & !B0 & !B1 & !Y0 & !Y1``
     - -2.16
     - 7.34
     - 5.19
   * - A1
     - ``B1 & Y1 & !A0 & !B0 & !Y0``
     - -4.23
     - 7.31
     - 3.08
   * - A1
     - ``B1 & Y0 & Y1 & !A0 & !B0``
     - -2.51
     - 6.08
     - 3.57
   * - A1
     - ``B0 & Y0 & !A0 & !B1 & !Y1``
     - -0.99
     - 8.46
     - 7.46
   * - A1
     - ``B0 & Y0 & Y1 & !A0 & !B1``
     - -2.69
     - 7.71
     - 5.02
   * - B0
     - ``!A0 & !A1 & !B1 & !Y0 & !Y1``
     - -5.66
     - 5.86
     - 0.20
   * - B0
     - ``A1 & Y0 & !A0 & !B1 & !Y1``
     - -5.51
     - 5.81
     - 0.29
   * - B0
     - ``A1 & Y0 & Y1 & !A0 & !B1``
     - -5.08
     - 5.17
     - 0.09
   * - B0
     - ``A0 & Y0 & !A1 & !B1 & !Y1``
     - -5.29
     - 5.19
     - -0.10
   * - B0
     - ``A0 & Y0 & Y1 & !A1 & !B1``
     - -4.87
     - 4.75
     - -0.12
   * - B1
     - ``!A0 & !A1 & !B0 & !Y0 & !Y1``
     - -5.13
     - 5.33
     - 0.20
   * - B1
     - ``A1 & Y1 & !A0 & !B0 & !Y0``
     - -4.75
     - 4.96
     - 0.20
   * - B1
     - ``A1 & Y0 & Y1 & !A0 & !B0``
     - -4.80
     - 6.36
     - 1.56
   * - B1
     - ``A0 & Y0 & !A1 & !B0 & !Y1``
     - -4.83
     - 4.80
     - -0.04
   * - B1
     - ``A0 & Y0 & Y1 & !A1 & !B0``
     - -4.77
     - 7.37
     - 2.60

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
     - 221.7
     - 317.1
     - 917.9
   * - A0
     - fall
     - ``!A1 & !B0 & !B1``
     - Y0 fall
     - 548.1
     - 627.1
     - 962.1
   * - A1
     - rise
     - ``B0 & !A0 & !B1``
     - Y0 rise
     - 238.8
     - 327.1
     - 921.7
   * - A1
     - fall
     - ``!A0 & !B0 & !B1``
     - Y0 fall
     - 592.6
     - 671.7
     - 1007.8
   * - B0
     - rise
     - ``(A0 & !A1 & !B1) | (A1 & !A0 & !B1)``
     - Y0 rise
     - 243.4
     - 343.4
     - 946.9
   * - B0
     - fall
     - ``!A0 & !A1 & !B1``
     - Y0 fall
     - 636.8
     - 715.7
     - 1050.4
   * - B1
     - rise
     - ``A0 & !A1 & !B0``
     - Y0 rise
     - 241.8
     - 339.6
     - 941.4
   * - B1
     - fall
     - ``!A0 & !A1 & !B0``
     - Y0 fall
     - 644.5
     - 723.4
     - 1058.2
   * - A0
     - fall
     - ``!A1 & !B0 & !B1``
     - Y1 fall
     - 440.1
     - 514.4
     - 837.8
   * - A1
     - rise
     - ``B1 & !A0 & !B0``
     - Y1 rise
     - 246.7
     - 335.3
     - 930.6
   * - A1
     - fall
     - ``!A0 & !B0 & !B1``
     - Y1 fall
     - 587.4
     - 664.8
     - 995.3
   * - B0
     - fall
     - ``!A0 & !A1 & !B1``
     - Y1 fall
     - 534.3
     - 608.6
     - 932.2
   * - B1
     - rise
     - ``A1 & !A0 & !B0``
     - Y1 rise
     - 251.5
     - 340.3
     - 935.6
   * - B1
     - fall
     - ``!A0 & !A1 & !B0``
     - Y1 fall
     - 604.8
     - 681.9
     - 1011.4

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
     - 84.6
     - 138.0
     - 448.5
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
     - 84.7
     - 138.0
     - 448.5
   * - B0
     - rise
     - ``(A0 & !A1 & !B1) | (A1 & !A0 & !B1)``
     - Y0 rise
     - 87.3
     - 170.1
     - 882.3
   * - B0
     - fall
     - ``!A0 & !A1 & !B1``
     - Y0 fall
     - 84.6
     - 138.0
     - 448.5
   * - B1
     - rise
     - ``A0 & !A1 & !B0``
     - Y0 rise
     - 84.1
     - 168.6
     - 882.0
   * - B1
     - fall
     - ``!A0 & !A1 & !B0``
     - Y0 fall
     - 84.6
     - 138.0
     - 448.5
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
     - 140.3
     - 447.5
   * - B0
     - fall
     - ``!A0 & !A1 & !B1``
     - Y1 fall
     - 87.2
     - 138.8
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
     - 16.04
     - ``!A1 & !B0 & !B1``
     - 24.34
     - 40.38
   * - A1
     - Y0
     - ``B0 & !A0 & !B1``
     - 20.35
     - ``!A0 & !B0 & !B1``
     - 23.15
     - 43.50
   * - B0
     - Y0
     - ``(A0 & !A1 & !B1) | (A1 & !A0 & !B1)``
     - 18.44
     - ``!A0 & !A1 & !B1``
     - 22.94
     - 41.38
   * - B1
     - Y0
     - ``A0 & !A1 & !B0``
     - 18.47
     - ``!A0 & !A1 & !B0``
     - 23.58
     - 42.05
   * - A0
     - Y1
     -
     -
     - ``!A1 & !B0 & !B1``
     - 18.27
     -
   * - A1
     - Y1
     - ``B1 & !A0 & !B0``
     - 21.85
     - ``!A0 & !B0 & !B1``
     - 22.87
     - 44.72
   * - B0
     - Y1
     -
     -
     - ``!A0 & !A1 & !B1``
     - 18.52
     -
   * - B1
     - Y1
     - ``A1 & !A0 & !B0``
     - 19.76
     - ``!A0 & !A1 & !B0``
     - 23.21
     - 42.97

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
     - -3.44
     - 7.91
     - 4.46
   * - A0
     - ``B1 & Y0 & !A1 & !B0 & !Y1``
     - -4.95
     - 10.50
     - 5.55
   * - A0
     - ``B1 & Y0 & Y1 & !A1 & !B0``
     - -4.11
     - 10.11
     - 5.99
   * - A0
     - ``B0 & Y0 & !A1 & !B1 & !Y1``
     - -5.20
     - 9.76
     - 4.55
   * - A0
     - ``B0 & Y0 & Y1 & !A1 & !B1``
     - -4.20
     - 11.42
     - 7.22
   * - A1
     - ``!A0 & !B0 & !B1 & !Y0 & !Y1``
     - -1.64
     - 5.84
     - 4.20
   * - A1
     - ``B1 & Y1 & !A0 & !B0 & !Y0``
     - -3.11
     - 5.87
     - 2.76
   * - A1
     - ``B1 & Y0 & Y1 & !A0 & !B0``
     - -1.73
     - 5.08
     - 3.34
   * - A1
     - ``B0 & Y0 & !A0 & !B1 & !Y1``
     - -0.40
     - 6.92
     - 6.52
   * - A1
     - ``B0 & Y0 & Y1 & !A0 & !B1``
     - -1.90
     - 6.42
     - 4.52
   * - B0
     - ``!A0 & !A1 & !B1 & !Y0 & !Y1``
     - -4.46
     - 4.60
     - 0.14
   * - B0
     - ``A1 & Y0 & !A0 & !B1 & !Y1``
     - -4.26
     - 4.59
     - 0.33
   * - B0
     - ``A1 & Y0 & Y1 & !A0 & !B1``
     - -3.93
     - 4.10
     - 0.17
   * - B0
     - ``A0 & Y0 & !A1 & !B1 & !Y1``
     - -4.12
     - 4.07
     - -0.05
   * - B0
     - ``A0 & Y0 & Y1 & !A1 & !B1``
     - -3.78
     - 3.72
     - -0.05
   * - B1
     - ``!A0 & !A1 & !B0 & !Y0 & !Y1``
     - -4.04
     - 4.17
     - 0.14
   * - B1
     - ``A1 & Y1 & !A0 & !B0 & !Y0``
     - -3.67
     - 3.94
     - 0.27
   * - B1
     - ``A1 & Y0 & Y1 & !A0 & !B0``
     - -3.72
     - 4.97
     - 1.25
   * - B1
     - ``A0 & Y0 & !A1 & !B0 & !Y1``
     - -3.78
     - 3.75
     - -0.02
   * - B1
     - ``A0 & Y0 & Y1 & !A1 & !B0``
     - -3.73
     - 5.76
     - 2.04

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
     - 2.028
   * - ``A0 & !A1 & !B0 & B1 & Y0 & !Y1``
     - 2.029
   * - ``!A0 & A1 & B0 & !B1 & Y0 & !Y1``
     - 2.044
   * - ``!A0 & A1 & !B0 & B1 & !Y0 & Y1``
     - 2.049
   * - ``!A0 & !A1 & B0 & !B1 & Y0 & !Y1``
     - 2.857
   * - ``A0 & !A1 & !B0 & !B1 & Y0 & !Y1``
     - 3.408
   * - ``!A0 & !A1 & !B0 & B1 & Y0 & !Y1``
     - 2.842
   * - ``!A0 & A1 & !B0 & !B1 & Y0 & !Y1``
     - 2.921
   * - ``!A0 & !A1 & !B0 & B1 & !Y0 & Y1``
     - 2.847
   * - ``!A0 & A1 & !B0 & !B1 & !Y0 & Y1``
     - 2.930
   * - ``!A0 & A1 & !B0 & B1 & Y0 & Y1``
     - 0.819
   * - ``A0 & !A1 & !B0 & B1 & Y0 & Y1``
     - 0.826
   * - ``!A0 & A1 & B0 & !B1 & Y0 & Y1``
     - 0.817
   * - ``!A0 & !A1 & !B0 & B1 & Y0 & Y1``
     - 2.450
   * - ``!A0 & A1 & !B0 & !B1 & Y0 & Y1``
     - 2.577
   * - ``A0 & !A1 & !B0 & !B1 & Y0 & Y1``
     - 3.588
   * - ``!A0 & !A1 & B0 & !B1 & Y0 & Y1``
     - 2.494
   * - ``A0 & !A1 & B0 & !B1 & Y0 & Y1``
     - 0.823
   * - Mean of the 23 states
     - 2.458
