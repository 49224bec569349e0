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
     - 6.44
     - 6.34
   * - A1
     - input
     - Input of Y0, Y1
     - 6.24
     - 6.14
   * - B0
     - input
     - Input of Y0, Y1
     - 3.93
     - 3.87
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
     - 5.983
     - 7.644
   * - Internal node, distance from its rail at the end
     - %
     - 0.000
     - 0.001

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
     - 147.0
     - 204.9
     - 621.7
   * - A0
     - fall
     - ``!A1 & !B0 & !B1``
     - Y0 fall
     - 370.0
     - 424.9
     - 655.6
   * - A1
     - rise
     - ``B1 & !A0 & !B0``
     - Y0 rise
     - 161.7
     - 220.4
     - 638.8
   * - A1
     - fall
     - ``!A0 & !B0 & !B1``
     - Y0 fall
     - 425.1
     - 480.2
     - 711.6
   * - B0
     - rise
     - ``A0 & !A1 & !B1``
     - Y0 rise
     - 141.2
     - 199.4
     - 616.5
   * - B0
     - fall
     - ``!A0 & !A1 & !B1``
     - Y0 fall
     - 450.6
     - 505.5
     - 736.2
   * - B1
     - rise
     - ``A1 & !A0 & !B0``
     - Y0 rise
     - 155.7
     - 214.4
     - 632.7
   * - B1
     - fall
     - ``!A0 & !A1 & !B0``
     - Y0 fall
     - 454.6
     - 509.5
     - 740.2
   * - A0
     - rise
     - ``B1 & !A1 & !B0``
     - Y1 rise
     - 155.3
     - 213.9
     - 631.7
   * - A0
     - fall
     - ``!A1 & !B0 & !B1``
     - Y1 fall
     - 363.8
     - 417.5
     - 644.9
   * - A1
     - rise
     - ``B0 & !A0 & !B1``
     - Y1 rise
     - 163.6
     - 222.4
     - 641.0
   * - A1
     - fall
     - ``!A0 & !B0 & !B1``
     - Y1 fall
     - 405.7
     - 459.5
     - 687.6
   * - B0
     - rise
     - ``A1 & !A0 & !B1``
     - Y1 rise
     - 159.6
     - 218.5
     - 637.3
   * - B0
     - fall
     - ``!A0 & !A1 & !B1``
     - Y1 fall
     - 418.5
     - 472.2
     - 699.9
   * - B1
     - rise
     - ``A0 & !A1 & !B0``
     - Y1 rise
     - 151.2
     - 210.1
     - 628.3
   * - B1
     - fall
     - ``!A0 & !A1 & !B0``
     - Y1 fall
     - 421.7
     - 475.4
     - 703.0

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
     - 48.7
     - 113.5
     - 653.5
   * - A0
     - fall
     - ``!A1 & !B0 & !B1``
     - Y0 fall
     - 60.1
     - 95.6
     - 294.4
   * - A1
     - rise
     - ``B1 & !A0 & !B0``
     - Y0 rise
     - 49.7
     - 114.4
     - 654.0
   * - A1
     - fall
     - ``!A0 & !B0 & !B1``
     - Y0 fall
     - 60.1
     - 95.6
     - 294.3
   * - B0
     - rise
     - ``A0 & !A1 & !B1``
     - Y0 rise
     - 48.7
     - 113.4
     - 653.5
   * - B0
     - fall
     - ``!A0 & !A1 & !B1``
     - Y0 fall
     - 60.1
     - 95.7
     - 294.4
   * - B1
     - rise
     - ``A1 & !A0 & !B0``
     - Y0 rise
     - 49.6
     - 114.3
     - 653.9
   * - B1
     - fall
     - ``!A0 & !A1 & !B0``
     - Y0 fall
     - 60.0
     - 95.7
     - 294.3
   * - A0
     - rise
     - ``B1 & !A1 & !B0``
     - Y1 rise
     - 51.6
     - 116.1
     - 655.5
   * - A0
     - fall
     - ``!A1 & !B0 & !B1``
     - Y1 fall
     - 63.2
     - 98.3
     - 295.4
   * - A1
     - rise
     - ``B0 & !A0 & !B1``
     - Y1 rise
     - 51.6
     - 116.2
     - 655.6
   * - A1
     - fall
     - ``!A0 & !B0 & !B1``
     - Y1 fall
     - 63.2
     - 98.4
     - 295.4
   * - B0
     - rise
     - ``A1 & !A0 & !B1``
     - Y1 rise
     - 51.6
     - 116.1
     - 655.6
   * - B0
     - fall
     - ``!A0 & !A1 & !B1``
     - Y1 fall
     - 63.3
     - 98.4
     - 295.4
   * - B1
     - rise
     - ``A0 & !A1 & !B0``
     - Y1 rise
     - 51.4
     - 115.9
     - 655.5
   * - B1
     - fall
     - ``!A0 & !A1 & !B0``
     - Y1 fall
     - 63.2
     - 98.3
     - 295.4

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
     - 20.02
     - ``!A1 & !B0 & !B1``
     - 30.83
     - 50.85
   * - A1
     - Y0
     - ``B1 & !A0 & !B0``
     - 26.27
     - ``!A0 & !B0 & !B1``
     - 29.98
     - 56.25
   * - B0
     - Y0
     - ``A0 & !A1 & !B1``
     - 19.39
     - ``!A0 & !A1 & !B1``
     - 29.46
     - 48.85
   * - B1
     - Y0
     - ``A1 & !A0 & !B0``
     - 22.39
     - ``!A0 & !A1 & !B0``
     - 30.18
     - 52.57
   * - A0
     - Y1
     - ``B1 & !A1 & !B0``
     - 22.47
     - ``!A1 & !B0 & !B1``
     - 31.34
     - 53.81
   * - A1
     - Y1
     - ``B0 & !A0 & !B1``
     - 24.99
     - ``!A0 & !B0 & !B1``
     - 30.67
     - 55.66
   * - B0
     - Y1
     - ``A1 & !A0 & !B1``
     - 22.25
     - ``!A0 & !A1 & !B1``
     - 29.46
     - 51.71
   * - B1
     - Y1
     - ``A0 & !A1 & !B0``
     - 21.35
     - ``!A0 & !A1 & !B0``
     - 30.26
     - 51.61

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
     - -4.95
     - 10.23
     - 5.29
   * - A0
     - ``B1 & Y1 & !A1 & !B0 & !Y0``
     - -7.32
     - 11.78
     - 4.46
   * - A0
     - ``B1 & Y0 & Y1 & !A1 & !B0``
     - -5.19
     - 15.70
     - 10.51
   * - A0
     - ``B0 & Y0 & !A1 & !B1 & !Y1``
     - -7.11
     - 12.46
     - 5.35
   * - A0
     - ``B0 & Y0 & Y1 & !A1 & !B1``
     - -5.56
     - 13.66
     - 8.10
   * - A1
     - ``!A0 & !B0 & !B1 & !Y0 & !Y1``
     - -3.05
     - 8.32
     - 5.27
   * - A1
     - ``B1 & Y0 & !A0 & !B0 & !Y1``
     - -4.21
     - 9.15
     - 4.94
   * - A1
     - ``B1 & Y0 & Y1 & !A0 & !B0``
     - -2.20
     - 7.89
     - 5.70
   * - A1
     - ``B0 & Y1 & !A0 & !B1 & !Y0``
     - -5.55
     - 7.04
     - 1.49
   * - A1
     - ``B0 & Y0 & Y1 & !A0 & !B1``
     - -2.91
     - 4.52
     - 1.62
   * - B0
     - ``!A0 & !A1 & !B1 & !Y0 & !Y1``
     - -5.70
     - 5.97
     - 0.27
   * - B0
     - ``A1 & Y1 & !A0 & !B1 & !Y0``
     - -5.16
     - 5.52
     - 0.36
   * - B0
     - ``A1 & Y0 & Y1 & !A0 & !B1``
     - -5.05
     - 5.67
     - 0.62
   * - B0
     - ``A0 & Y0 & !A1 & !B1 & !Y1``
     - -5.26
     - 5.45
     - 0.19
   * - B0
     - ``A0 & Y0 & Y1 & !A1 & !B1``
     - -4.85
     - 4.76
     - -0.09
   * - B1
     - ``!A0 & !A1 & !B0 & !Y0 & !Y1``
     - -5.13
     - 5.34
     - 0.21
   * - B1
     - ``A1 & Y0 & !A0 & !B0 & !Y1``
     - -4.81
     - 5.04
     - 0.24
   * - B1
     - ``A1 & Y0 & Y1 & !A0 & !B0``
     - -4.79
     - 6.22
     - 1.43
   * - B1
     - ``A0 & Y1 & !A1 & !B0 & !Y0``
     - -4.70
     - 4.85
     - 0.15
   * - B1
     - ``A0 & Y0 & Y1 & !A1 & !B0``
     - -4.77
     - 4.73
     - -0.04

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
     - 299.8
   * - ``A0 & !A1 & !B0 & B1 & !Y0 & Y1``
     - 300.2
   * - ``!A0 & A1 & B0 & !B1 & !Y0 & Y1``
     - 302.8
   * - ``!A0 & A1 & !B0 & B1 & Y0 & !Y1``
     - 303.2
   * - ``!A0 & !A1 & B0 & !B1 & Y0 & !Y1``
     - 399.5
   * - ``A0 & !A1 & !B0 & !B1 & Y0 & !Y1``
     - 520.8
   * - ``!A0 & !A1 & !B0 & B1 & !Y0 & Y1``
     - 400.1
   * - ``A0 & !A1 & !B0 & !B1 & !Y0 & Y1``
     - 520.8
   * - ``!A0 & !A1 & B0 & !B1 & !Y0 & Y1``
     - 399.5
   * - ``!A0 & A1 & !B0 & !B1 & !Y0 & Y1``
     - 414.2
   * - ``!A0 & !A1 & !B0 & B1 & Y0 & !Y1``
     - 400.1
   * - ``!A0 & A1 & !B0 & !B1 & Y0 & !Y1``
     - 414.2
   * - ``!A0 & A1 & B0 & !B1 & Y0 & Y1``
     - 91.4
   * - ``A0 & !A1 & !B0 & B1 & Y0 & Y1``
     - 86.1
   * - ``!A0 & A1 & !B0 & B1 & Y0 & Y1``
     - 92.0
   * - ``A0 & !A1 & B0 & !B1 & Y0 & Y1``
     - 85.4
   * - ``!A0 & !A1 & B0 & !B1 & Y0 & Y1``
     - 306.4
   * - ``!A0 & A1 & !B0 & !B1 & Y0 & Y1``
     - 314.1
   * - ``!A0 & !A1 & !B0 & B1 & Y0 & Y1``
     - 307.5
   * - ``A0 & !A1 & !B0 & !B1 & Y0 & Y1``
     - 527.4
   * - Mean of the 25 states
     - 358.8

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
     - 222.8
     - 310.4
     - 902.7
   * - A0
     - fall
     - ``!A1 & !B0 & !B1``
     - Y0 fall
     - 550.1
     - 630.9
     - 971.0
   * - A1
     - rise
     - ``B1 & !A0 & !B0``
     - Y0 rise
     - 251.2
     - 340.6
     - 936.8
   * - A1
     - fall
     - ``!A0 & !B0 & !B1``
     - Y0 fall
     - 632.8
     - 713.8
     - 1055.2
   * - B0
     - rise
     - ``A0 & !A1 & !B1``
     - Y0 rise
     - 225.1
     - 313.0
     - 905.8
   * - B0
     - fall
     - ``!A0 & !A1 & !B1``
     - Y0 fall
     - 660.4
     - 741.1
     - 1081.1
   * - B1
     - rise
     - ``A1 & !A0 & !B0``
     - Y0 rise
     - 251.6
     - 341.1
     - 937.0
   * - B1
     - fall
     - ``!A0 & !A1 & !B0``
     - Y0 fall
     - 666.1
     - 746.8
     - 1086.8
   * - A0
     - rise
     - ``B1 & !A1 & !B0``
     - Y1 rise
     - 237.8
     - 327.1
     - 921.6
   * - A0
     - fall
     - ``!A1 & !B0 & !B1``
     - Y1 fall
     - 542.4
     - 621.6
     - 957.3
   * - A1
     - rise
     - ``B0 & !A0 & !B1``
     - Y1 rise
     - 254.9
     - 344.6
     - 941.2
   * - A1
     - fall
     - ``!A0 & !B0 & !B1``
     - Y1 fall
     - 604.5
     - 684.0
     - 1021.0
   * - B0
     - rise
     - ``A1 & !A0 & !B1``
     - Y1 rise
     - 258.6
     - 348.5
     - 945.2
   * - B0
     - fall
     - ``!A0 & !A1 & !B1``
     - Y1 fall
     - 619.4
     - 698.7
     - 1034.7
   * - B1
     - rise
     - ``A0 & !A1 & !B0``
     - Y1 rise
     - 241.7
     - 331.3
     - 926.3
   * - B1
     - fall
     - ``!A0 & !A1 & !B0``
     - Y1 fall
     - 621.8
     - 701.0
     - 1036.8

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
     - 72.8
     - 159.4
     - 878.1
   * - A0
     - fall
     - ``!A1 & !B0 & !B1``
     - Y0 fall
     - 86.8
     - 140.9
     - 452.1
   * - A1
     - rise
     - ``B1 & !A0 & !B0``
     - Y0 rise
     - 74.9
     - 161.3
     - 879.3
   * - A1
     - fall
     - ``!A0 & !B0 & !B1``
     - Y0 fall
     - 86.8
     - 140.8
     - 452.0
   * - B0
     - rise
     - ``A0 & !A1 & !B1``
     - Y0 rise
     - 72.8
     - 159.3
     - 878.0
   * - B0
     - fall
     - ``!A0 & !A1 & !B1``
     - Y0 fall
     - 86.8
     - 140.9
     - 452.1
   * - B1
     - rise
     - ``A1 & !A0 & !B0``
     - Y0 rise
     - 74.9
     - 161.1
     - 879.1
   * - B1
     - fall
     - ``!A0 & !A1 & !B0``
     - Y0 fall
     - 86.8
     - 140.9
     - 452.1
   * - A0
     - rise
     - ``B1 & !A1 & !B0``
     - Y1 rise
     - 77.5
     - 163.9
     - 881.5
   * - A0
     - fall
     - ``!A1 & !B0 & !B1``
     - Y1 fall
     - 91.3
     - 144.6
     - 453.1
   * - A1
     - rise
     - ``B0 & !A0 & !B1``
     - Y1 rise
     - 77.9
     - 164.1
     - 881.8
   * - A1
     - fall
     - ``!A0 & !B0 & !B1``
     - Y1 fall
     - 91.4
     - 144.7
     - 453.1
   * - B0
     - rise
     - ``A1 & !A0 & !B1``
     - Y1 rise
     - 77.9
     - 164.0
     - 881.7
   * - B0
     - fall
     - ``!A0 & !A1 & !B1``
     - Y1 fall
     - 91.4
     - 144.7
     - 453.1
   * - B1
     - rise
     - ``A0 & !A1 & !B0``
     - Y1 rise
     - 77.3
     - 163.7
     - 881.3
   * - B1
     - fall
     - ``!A0 & !A1 & !B0``
     - Y1 fall
     - 91.4
     - 144.6
     - 453.1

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
     - 16.52
     - ``!A1 & !B0 & !B1``
     - 24.73
     - 41.26
   * - A1
     - Y0
     - ``B1 & !A0 & !B0``
     - 22.01
     - ``!A0 & !B0 & !B1``
     - 24.18
     - 46.20
   * - B0
     - Y0
     - ``A0 & !A1 & !B1``
     - 16.57
     - ``!A0 & !A1 & !B1``
     - 23.57
     - 40.14
   * - B1
     - Y0
     - ``A1 & !A0 & !B0``
     - 19.38
     - ``!A0 & !A1 & !B0``
     - 24.12
     - 43.50
   * - A0
     - Y1
     - ``B1 & !A1 & !B0``
     - 18.74
     - ``!A1 & !B0 & !B1``
     - 25.10
     - 43.83
   * - A1
     - Y1
     - ``B0 & !A0 & !B1``
     - 21.14
     - ``!A0 & !B0 & !B1``
     - 24.65
     - 45.79
   * - B0
     - Y1
     - ``A1 & !A0 & !B1``
     - 19.36
     - ``!A0 & !A1 & !B1``
     - 23.62
     - 42.98
   * - B1
     - Y1
     - ``A0 & !A1 & !B0``
     - 18.27
     - ``!A0 & !A1 & !B0``
     - 24.20
     - 42.47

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
     - -3.82
     - 8.10
     - 4.28
   * - A0
     - ``B1 & Y1 & !A1 & !B0 & !Y0``
     - -5.61
     - 9.49
     - 3.88
   * - A0
     - ``B1 & Y0 & Y1 & !A1 & !B0``
     - -3.81
     - 12.95
     - 9.14
   * - A0
     - ``B0 & Y0 & !A1 & !B1 & !Y1``
     - -5.44
     - 10.17
     - 4.73
   * - A0
     - ``B0 & Y0 & Y1 & !A1 & !B1``
     - -4.33
     - 11.31
     - 6.98
   * - A1
     - ``!A0 & !B0 & !B1 & !Y0 & !Y1``
     - -2.32
     - 6.61
     - 4.29
   * - A1
     - ``B1 & Y0 & !A0 & !B0 & !Y1``
     - -3.02
     - 7.47
     - 4.45
   * - A1
     - ``B1 & Y0 & Y1 & !A0 & !B0``
     - -1.31
     - 6.52
     - 5.21
   * - A1
     - ``B0 & Y1 & !A0 & !B1 & !Y0``
     - -4.21
     - 5.59
     - 1.38
   * - A1
     - ``B0 & Y0 & Y1 & !A0 & !B1``
     - -2.13
     - 3.74
     - 1.60
   * - B0
     - ``!A0 & !A1 & !B1 & !Y0 & !Y1``
     - -4.49
     - 4.69
     - 0.20
   * - B0
     - ``A1 & Y1 & !A0 & !B1 & !Y0``
     - -3.98
     - 4.37
     - 0.39
   * - B0
     - ``A1 & Y0 & Y1 & !A0 & !B1``
     - -3.91
     - 4.48
     - 0.57
   * - B0
     - ``A0 & Y0 & !A1 & !B1 & !Y1``
     - -4.07
     - 4.29
     - 0.23
   * - B0
     - ``A0 & Y0 & Y1 & !A1 & !B1``
     - -3.77
     - 3.75
     - -0.02
   * - B1
     - ``!A0 & !A1 & !B0 & !Y0 & !Y1``
     - -4.04
     - 4.18
     - 0.14
   * - B1
     - ``A1 & Y0 & !A0 & !B0 & !Y1``
     - -3.71
     - 4.01
     - 0.31
   * - B1
     - ``A1 & Y0 & Y1 & !A0 & !B0``
     - -3.72
     - 4.90
     - 1.18
   * - B1
     - ``A0 & Y1 & !A1 & !B0 & !Y0``
     - -3.64
     - 3.84
     - 0.21
   * - B1
     - ``A0 & Y0 & Y1 & !A1 & !B0``
     - -3.73
     - 3.71
     - -0.02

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
     - 2.063
   * - ``A0 & !A1 & !B0 & B1 & !Y0 & Y1``
     - 2.060
   * - ``!A0 & A1 & B0 & !B1 & !Y0 & Y1``
     - 2.055
   * - ``!A0 & A1 & !B0 & B1 & Y0 & !Y1``
     - 2.061
   * - ``!A0 & !A1 & B0 & !B1 & Y0 & !Y1``
     - 2.873
   * - ``A0 & !A1 & !B0 & !B1 & Y0 & !Y1``
     - 3.442
   * - ``!A0 & !A1 & !B0 & B1 & !Y0 & Y1``
     - 2.845
   * - ``A0 & !A1 & !B0 & !B1 & !Y0 & Y1``
     - 3.443
   * - ``!A0 & !A1 & B0 & !B1 & !Y0 & Y1``
     - 2.867
   * - ``!A0 & A1 & !B0 & !B1 & !Y0 & Y1``
     - 2.937
   * - ``!A0 & !A1 & !B0 & B1 & Y0 & !Y1``
     - 2.851
   * - ``!A0 & A1 & !B0 & !B1 & Y0 & !Y1``
     - 2.938
   * - ``!A0 & A1 & B0 & !B1 & Y0 & Y1``
     - 0.817
   * - ``A0 & !A1 & !B0 & B1 & Y0 & Y1``
     - 0.826
   * - ``!A0 & A1 & !B0 & B1 & Y0 & Y1``
     - 0.819
   * - ``A0 & !A1 & B0 & !B1 & Y0 & Y1``
     - 0.823
   * - ``!A0 & !A1 & B0 & !B1 & Y0 & Y1``
     - 2.494
   * - ``!A0 & A1 & !B0 & !B1 & Y0 & Y1``
     - 2.577
   * - ``!A0 & !A1 & !B0 & B1 & Y0 & Y1``
     - 2.450
   * - ``A0 & !A1 & !B0 & !B1 & Y0 & Y1``
     - 3.588
   * - Mean of the 25 states
     - 2.521
