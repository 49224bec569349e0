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
     - 6.33
   * - A1
     - input
     - Input of Y0, Y1
     - 6.22
     - 6.13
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
     - 204.8
     - 621.7
   * - A0
     - fall
     - ``!A1 & !B0 & !B1``
     - Y0 fall
     - 373.6
     - 428.4
     - 658.2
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
     - 428.1
     - 483.1
     - 713.6
   * - B0
     - rise
     - ``A0 & !A1 & !B1``
     - Y0 rise
     - 141.1
     - 199.3
     - 616.4
   * - B0
     - fall
     - ``!A0 & !A1 & !B1``
     - Y0 fall
     - 440.0
     - 494.8
     - 724.6
   * - B1
     - rise
     - ``A1 & !A0 & !B0``
     - Y0 rise
     - 155.5
     - 214.3
     - 632.6
   * - B1
     - fall
     - ``!A0 & !A1 & !B0``
     - Y0 fall
     - 445.2
     - 500.1
     - 729.9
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
     - 159.5
     - 218.5
     - 637.2
   * - B0
     - fall
     - ``!A0 & !A1 & !B1``
     - Y1 fall
     - 418.5
     - 472.2
     - 699.8
   * - B1
     - rise
     - ``A0 & !A1 & !B0``
     - Y1 rise
     - 151.1
     - 210.1
     - 628.2
   * - B1
     - fall
     - ``!A0 & !A1 & !B0``
     - Y1 fall
     - 421.7
     - 475.3
     - 702.9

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
     - 48.6
     - 113.5
     - 653.5
   * - A0
     - fall
     - ``!A1 & !B0 & !B1``
     - Y0 fall
     - 60.0
     - 95.5
     - 293.3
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
     - 59.9
     - 95.4
     - 293.1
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
     - 60.0
     - 95.5
     - 293.2
   * - B1
     - rise
     - ``A1 & !A0 & !B0``
     - Y0 rise
     - 49.6
     - 114.2
     - 653.9
   * - B1
     - fall
     - ``!A0 & !A1 & !B0``
     - Y0 fall
     - 60.0
     - 95.4
     - 293.2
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
     - 98.3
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
     - 20.03
     - ``!A1 & !B0 & !B1``
     - 30.81
     - 50.84
   * - A1
     - Y0
     - ``B1 & !A0 & !B0``
     - 26.31
     - ``!A0 & !B0 & !B1``
     - 29.93
     - 56.25
   * - B0
     - Y0
     - ``A0 & !A1 & !B1``
     - 19.38
     - ``!A0 & !A1 & !B1``
     - 29.28
     - 48.66
   * - B1
     - Y0
     - ``A1 & !A0 & !B0``
     - 22.38
     - ``!A0 & !A1 & !B0``
     - 30.01
     - 52.39
   * - A0
     - Y1
     - ``B1 & !A1 & !B0``
     - 22.49
     - ``!A1 & !B0 & !B1``
     - 31.33
     - 53.82
   * - A1
     - Y1
     - ``B0 & !A0 & !B1``
     - 25.02
     - ``!A0 & !B0 & !B1``
     - 30.62
     - 55.64
   * - B0
     - Y1
     - ``A1 & !A0 & !B1``
     - 22.23
     - ``!A0 & !A1 & !B1``
     - 29.46
     - 51.69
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
     - -4.93
     - 10.21
     - 5.28
   * - A0
     - ``B1 & Y1 & !A1 & !B0 & !Y0``
     - -7.31
     - 11.73
     - 4.43
   * - A0
     - ``B1 & Y0 & Y1 & !A1 & !B0``
     - -5.23
     - 14.81
     - 9.58
   * - A0
     - ``B0 & Y0 & !A1 & !B1 & !Y1``
     - -7.15
     - 11.50
     - 4.35
   * - A0
     - ``B0 & Y0 & Y1 & !A1 & !B1``
     - -5.56
     - 12.70
     - 7.14
   * - A1
     - ``!A0 & !B0 & !B1 & !Y0 & !Y1``
     - -3.00
     - 8.27
     - 5.27
   * - A1
     - ``B1 & Y0 & !A0 & !B0 & !Y1``
     - -4.24
     - 8.33
     - 4.09
   * - A1
     - ``B1 & Y0 & Y1 & !A0 & !B0``
     - -2.23
     - 6.92
     - 4.69
   * - A1
     - ``B0 & Y1 & !A0 & !B1 & !Y0``
     - -5.53
     - 7.00
     - 1.47
   * - A1
     - ``B0 & Y0 & Y1 & !A0 & !B1``
     - -2.91
     - 4.46
     - 1.55
   * - B0
     - ``!A0 & !A1 & !B1 & !Y0 & !Y1``
     - -5.69
     - 5.97
     - 0.28
   * - B0
     - ``A1 & Y1 & !A0 & !B1 & !Y0``
     - -5.17
     - 5.52
     - 0.35
   * - B0
     - ``A1 & Y0 & Y1 & !A0 & !B1``
     - -5.06
     - 5.51
     - 0.45
   * - B0
     - ``A0 & Y0 & !A1 & !B1 & !Y1``
     - -5.25
     - 5.42
     - 0.17
   * - B0
     - ``A0 & Y0 & Y1 & !A1 & !B1``
     - -4.85
     - 4.74
     - -0.11
   * - B1
     - ``!A0 & !A1 & !B0 & !Y0 & !Y1``
     - -5.13
     - 5.34
     - 0.21
   * - B1
     - ``A1 & Y0 & !A0 & !B0 & !Y1``
     - -4.80
     - 5.00
     - 0.20
   * - B1
     - ``A1 & Y0 & Y1 & !A0 & !B0``
     - -4.78
     - 6.22
     - 1.43
   * - B1
     - ``A0 & Y1 & !A1 & !B0 & !Y0``
     - -4.69
     - 4.82
     - 0.13
   * - B1
     - ``A0 & Y0 & Y1 & !A1 & !B0``
     - -4.77
     - 4.70
     - -0.06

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
     - 222.7
     - 310.3
     - 902.6
   * - A0
     - fall
     - ``!A1 & !B0 & !B1``
     - Y0 fall
     - 555.6
     - 636.2
     - 974.4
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
     - 637.3
     - 718.0
     - 1057.5
   * - B0
     - rise
     - ``A0 & !A1 & !B1``
     - Y0 rise
     - 225.0
     - 312.8
     - 905.6
   * - B0
     - fall
     - ``!A0 & !A1 & !B1``
     - Y0 fall
     - 646.1
     - 726.6
     - 1064.8
   * - B1
     - rise
     - ``A1 & !A0 & !B0``
     - Y0 rise
     - 251.5
     - 340.9
     - 936.7
   * - B1
     - fall
     - ``!A0 & !A1 & !B0``
     - Y0 fall
     - 653.2
     - 733.6
     - 1071.8
   * - A0
     - rise
     - ``B1 & !A1 & !B0``
     - Y1 rise
     - 237.7
     - 327.1
     - 921.5
   * - A0
     - fall
     - ``!A1 & !B0 & !B1``
     - Y1 fall
     - 542.3
     - 621.6
     - 957.2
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
     - 1020.9
   * - B0
     - rise
     - ``A1 & !A0 & !B1``
     - Y1 rise
     - 258.6
     - 348.4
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
     - 241.6
     - 331.2
     - 926.2
   * - B1
     - fall
     - ``!A0 & !A1 & !B0``
     - Y1 fall
     - 621.7
     - 700.9
     - 1036.7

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
     - 86.7
     - 140.5
     - 450.2
   * - A1
     - rise
     - ``B1 & !A0 & !B0``
     - Y0 rise
     - 74.8
     - 161.3
     - 879.3
   * - A1
     - fall
     - ``!A0 & !B0 & !B1``
     - Y0 fall
     - 86.6
     - 140.3
     - 450.0
   * - B0
     - rise
     - ``A0 & !A1 & !B1``
     - Y0 rise
     - 72.7
     - 159.2
     - 878.0
   * - B0
     - fall
     - ``!A0 & !A1 & !B1``
     - Y0 fall
     - 86.7
     - 140.4
     - 450.1
   * - B1
     - rise
     - ``A1 & !A0 & !B0``
     - Y0 rise
     - 74.8
     - 161.1
     - 879.1
   * - B1
     - fall
     - ``!A0 & !A1 & !B0``
     - Y0 fall
     - 86.6
     - 140.4
     - 450.1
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
     - 144.5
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
     - 144.6
     - 453.1
   * - B0
     - rise
     - ``A1 & !A0 & !B1``
     - Y1 rise
     - 77.8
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
     - 16.54
     - ``!A1 & !B0 & !B1``
     - 24.72
     - 41.26
   * - A1
     - Y0
     - ``B1 & !A0 & !B0``
     - 22.06
     - ``!A0 & !B0 & !B1``
     - 24.14
     - 46.20
   * - B0
     - Y0
     - ``A0 & !A1 & !B1``
     - 16.56
     - ``!A0 & !A1 & !B1``
     - 23.43
     - 40.00
   * - B1
     - Y0
     - ``A1 & !A0 & !B0``
     - 19.38
     - ``!A0 & !A1 & !B0``
     - 23.99
     - 43.37
   * - A0
     - Y1
     - ``B1 & !A1 & !B0``
     - 18.76
     - ``!A1 & !B0 & !B1``
     - 25.08
     - 43.84
   * - A1
     - Y1
     - ``B0 & !A0 & !B1``
     - 21.17
     - ``!A0 & !B0 & !B1``
     - 24.61
     - 45.78
   * - B0
     - Y1
     - ``A1 & !A0 & !B1``
     - 19.35
     - ``!A0 & !A1 & !B1``
     - 23.61
     - 42.96
   * - B1
     - Y1
     - ``A0 & !A1 & !B0``
     - 18.27
     - ``!A0 & !A1 & !B0``
     - 24.19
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
     - -3.81
     - 8.09
     - 4.28
   * - A0
     - ``B1 & Y1 & !A1 & !B0 & !Y0``
     - -5.59
     - 9.45
     - 3.85
   * - A0
     - ``B1 & Y0 & Y1 & !A1 & !B0``
     - -3.87
     - 12.16
     - 8.29
   * - A0
     - ``B0 & Y0 & !A1 & !B1 & !Y1``
     - -5.50
     - 9.32
     - 3.82
   * - A0
     - ``B0 & Y0 & Y1 & !A1 & !B1``
     - -4.33
     - 10.46
     - 6.14
   * - A1
     - ``!A0 & !B0 & !B1 & !Y0 & !Y1``
     - -2.29
     - 6.57
     - 4.28
   * - A1
     - ``B1 & Y0 & !A0 & !B0 & !Y1``
     - -3.07
     - 6.74
     - 3.66
   * - A1
     - ``B1 & Y0 & Y1 & !A0 & !B0``
     - -1.38
     - 5.68
     - 4.31
   * - A1
     - ``B0 & Y1 & !A0 & !B1 & !Y0``
     - -4.20
     - 5.55
     - 1.36
   * - A1
     - ``B0 & Y0 & Y1 & !A0 & !B1``
     - -2.15
     - 3.64
     - 1.48
   * - B0
     - ``!A0 & !A1 & !B1 & !Y0 & !Y1``
     - -4.48
     - 4.69
     - 0.21
   * - B0
     - ``A1 & Y1 & !A0 & !B1 & !Y0``
     - -3.98
     - 4.36
     - 0.38
   * - B0
     - ``A1 & Y0 & Y1 & !A0 & !B1``
     - -3.91
     - 4.36
     - 0.45
   * - B0
     - ``A0 & Y0 & !A1 & !B1 & !Y1``
     - -4.06
     - 4.27
     - 0.21
   * - B0
     - ``A0 & Y0 & Y1 & !A1 & !B1``
     - -3.76
     - 3.72
     - -0.03
   * - B1
     - ``!A0 & !A1 & !B0 & !Y0 & !Y1``
     - -4.04
     - 4.18
     - 0.15
   * - B1
     - ``A1 & Y0 & !A0 & !B0 & !Y1``
     - -3.70
     - 3.98
     - 0.28
   * - B1
     - ``A1 & Y0 & Y1 & !A0 & !B0``
     - -3.71
     - 4.89
     - 1.18
   * - B1
     - ``A0 & Y1 & !A1 & !B0 & !Y0``
     - -3.62
     - 3.82
     - 0.19
   * - B1
     - ``A0 & Y0 & Y1 & !A1 & !B0``
     - -3.72
     - 3.68
     - -0.03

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
     - 2.064
   * - ``A0 & !A1 & !B0 & B1 & !Y0 & Y1``
     - 2.060
   * - ``!A0 & A1 & B0 & !B1 & !Y0 & Y1``
     - 2.055
   * - ``!A0 & A1 & !B0 & B1 & Y0 & !Y1``
     - 2.062
   * - ``!A0 & !A1 & B0 & !B1 & Y0 & !Y1``
     - 2.874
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
     - 2.852
   * - ``!A0 & A1 & !B0 & !B1 & Y0 & !Y1``
     - 2.938
   * - ``!A0 & A1 & B0 & !B1 & Y0 & Y1``
     - 0.818
   * - ``A0 & !A1 & !B0 & B1 & Y0 & Y1``
     - 0.827
   * - ``!A0 & A1 & !B0 & B1 & Y0 & Y1``
     - 0.820
   * - ``A0 & !A1 & B0 & !B1 & Y0 & Y1``
     - 0.825
   * - ``!A0 & !A1 & B0 & !B1 & Y0 & Y1``
     - 2.496
   * - ``!A0 & A1 & !B0 & !B1 & Y0 & Y1``
     - 2.577
   * - ``!A0 & !A1 & !B0 & B1 & Y0 & Y1``
     - 2.452
   * - ``A0 & !A1 & !B0 & !B1 & Y0 & Y1``
     - 3.588
   * - Mean of the 25 states
     - 2.521
