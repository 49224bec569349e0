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
     - 369.7
     - 424.8
     - 655.6
   * - A1
     - rise
     - ``B1 & !A0 & !B0``
     - Y0 rise
     - 161.8
     - 220.6
     - 638.8
   * - A1
     - fall
     - ``!A0 & !B0 & !B1``
     - Y0 fall
     - 422.2
     - 477.5
     - 709.6
   * - B0
     - rise
     - ``A0 & !A1 & !B1``
     - Y0 rise
     - 140.4
     - 198.6
     - 615.7
   * - B0
     - fall
     - ``!A0 & !A1 & !B1``
     - Y0 fall
     - 436.2
     - 491.2
     - 722.1
   * - B1
     - rise
     - ``A1 & !A0 & !B0``
     - Y0 rise
     - 154.8
     - 213.5
     - 631.5
   * - B1
     - fall
     - ``!A0 & !A1 & !B0``
     - Y0 fall
     - 436.4
     - 491.4
     - 722.1
   * - A0
     - rise
     - ``B1 & !A1 & !B0``
     - Y1 rise
     - 155.4
     - 214.0
     - 631.7
   * - A0
     - fall
     - ``!A1 & !B0 & !B1``
     - Y1 fall
     - 363.7
     - 417.4
     - 644.9
   * - A1
     - rise
     - ``B0 & !A0 & !B1``
     - Y1 rise
     - 163.7
     - 222.5
     - 641.0
   * - A1
     - fall
     - ``!A0 & !B0 & !B1``
     - Y1 fall
     - 403.2
     - 457.2
     - 685.7
   * - B0
     - rise
     - ``A1 & !A0 & !B1``
     - Y1 rise
     - 158.9
     - 217.8
     - 636.4
   * - B0
     - fall
     - ``!A0 & !A1 & !B1``
     - Y1 fall
     - 411.3
     - 465.1
     - 692.8
   * - B1
     - rise
     - ``A0 & !A1 & !B0``
     - Y1 rise
     - 150.3
     - 209.2
     - 627.1
   * - B1
     - fall
     - ``!A0 & !A1 & !B0``
     - Y1 fall
     - 410.7
     - 464.4
     - 692.0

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
     - 49.8
     - 113.8
     - 653.5
   * - A0
     - fall
     - ``!A1 & !B0 & !B1``
     - Y0 fall
     - 60.3
     - 96.1
     - 294.4
   * - A1
     - rise
     - ``B1 & !A0 & !B0``
     - Y0 rise
     - 50.8
     - 114.8
     - 654.0
   * - A1
     - fall
     - ``!A0 & !B0 & !B1``
     - Y0 fall
     - 60.6
     - 96.0
     - 294.3
   * - B0
     - rise
     - ``A0 & !A1 & !B1``
     - Y0 rise
     - 49.6
     - 113.8
     - 653.5
   * - B0
     - fall
     - ``!A0 & !A1 & !B1``
     - Y0 fall
     - 60.5
     - 96.0
     - 294.4
   * - B1
     - rise
     - ``A1 & !A0 & !B0``
     - Y0 rise
     - 50.9
     - 114.6
     - 653.9
   * - B1
     - fall
     - ``!A0 & !A1 & !B0``
     - Y0 fall
     - 60.4
     - 96.0
     - 294.3
   * - A0
     - rise
     - ``B1 & !A1 & !B0``
     - Y1 rise
     - 52.6
     - 116.5
     - 655.5
   * - A0
     - fall
     - ``!A1 & !B0 & !B1``
     - Y1 fall
     - 63.5
     - 98.7
     - 295.4
   * - A1
     - rise
     - ``B0 & !A0 & !B1``
     - Y1 rise
     - 52.7
     - 116.4
     - 655.6
   * - A1
     - fall
     - ``!A0 & !B0 & !B1``
     - Y1 fall
     - 63.6
     - 98.8
     - 295.4
   * - B0
     - rise
     - ``A1 & !A0 & !B1``
     - Y1 rise
     - 52.4
     - 116.5
     - 655.6
   * - B0
     - fall
     - ``!A0 & !A1 & !B1``
     - Y1 fall
     - 63.5
     - 98.8
     - 295.4
   * - B1
     - rise
     - ``A0 & !A1 & !B0``
     - Y1 rise
     - 52.3
     - 116.3
     - 655.5
   * - B1
     - fall
     - ``!A0 & !A1 & !B0``
     - Y1 fall
     - 63.4
     - 98.8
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
     - 19.91
     - ``!A1 & !B0 & !B1``
     - 30.86
     - 50.77
   * - A1
     - Y0
     - ``B1 & !A0 & !B0``
     - 26.31
     - ``!A0 & !B0 & !B1``
     - 29.97
     - 56.27
   * - B0
     - Y0
     - ``A0 & !A1 & !B1``
     - 19.52
     - ``!A0 & !A1 & !B1``
     - 29.28
     - 48.80
   * - B1
     - Y0
     - ``A1 & !A0 & !B0``
     - 22.54
     - ``!A0 & !A1 & !B0``
     - 29.86
     - 52.40
   * - A0
     - Y1
     - ``B1 & !A1 & !B0``
     - 22.49
     - ``!A1 & !B0 & !B1``
     - 31.37
     - 53.86
   * - A1
     - Y1
     - ``B0 & !A0 & !B1``
     - 24.92
     - ``!A0 & !B0 & !B1``
     - 30.66
     - 55.58
   * - B0
     - Y1
     - ``A1 & !A0 & !B1``
     - 22.43
     - ``!A0 & !A1 & !B1``
     - 29.34
     - 51.77
   * - B1
     - Y1
     - ``A0 & !A1 & !B0``
     - 21.48
     - ``!A0 & !A1 & !B0``
     - 30.00
     - 51.48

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
     - -4.96
     - 10.23
     - 5.26
   * - A0
     - ``B1 & Y1 & !A1 & !B0 & !Y0``
     - -7.33
     - 11.78
     - 4.45
   * - A0
     - ``B1 & Y0 & Y1 & !A1 & !B0``
     - -5.19
     - 15.69
     - 10.50
   * - A0
     - ``B0 & Y0 & !A1 & !B1 & !Y1``
     - -7.12
     - 12.45
     - 5.34
   * - A0
     - ``B0 & Y0 & Y1 & !A1 & !B1``
     - -5.57
     - 13.66
     - 8.09
   * - A1
     - ``!A0 & !B0 & !B1 & !Y0 & !Y1``
     - -3.06
     - 8.32
     - 5.26
   * - A1
     - ``B1 & Y0 & !A0 & !B0 & !Y1``
     - -4.21
     - 9.15
     - 4.94
   * - A1
     - ``B1 & Y0 & Y1 & !A0 & !B0``
     - -2.20
     - 7.89
     - 5.69
   * - A1
     - ``B0 & Y1 & !A0 & !B1 & !Y0``
     - -5.55
     - 7.04
     - 1.49
   * - A1
     - ``B0 & Y0 & Y1 & !A0 & !B1``
     - -2.91
     - 4.52
     - 1.61
   * - B0
     - ``!A0 & !A1 & !B1 & !Y0 & !Y1``
     - -5.70
     - 5.97
     - 0.27
   * - B0
     - ``A1 & Y1 & !A0 & !B1 & !Y0``
     - -5.17
     - 5.51
     - 0.34
   * - B0
     - ``A1 & Y0 & Y1 & !A0 & !B1``
     - -5.06
     - 5.66
     - 0.60
   * - B0
     - ``A0 & Y0 & !A1 & !B1 & !Y1``
     - -5.26
     - 5.44
     - 0.18
   * - B0
     - ``A0 & Y0 & Y1 & !A1 & !B1``
     - -4.86
     - 4.75
     - -0.10
   * - B1
     - ``!A0 & !A1 & !B0 & !Y0 & !Y1``
     - -5.13
     - 5.33
     - 0.20
   * - B1
     - ``A1 & Y0 & !A0 & !B0 & !Y1``
     - -4.81
     - 5.04
     - 0.23
   * - B1
     - ``A1 & Y0 & Y1 & !A0 & !B0``
     - -4.79
     - 6.22
     - 1.43
   * - B1
     - ``A0 & Y1 & !A1 & !B0 & !Y0``
     - -4.70
     - 4.85
     - 0.14
   * - B1
     - ``A0 & Y0 & Y1 & !A1 & !B0``
     - -4.78
     - 4.73
     - -0.05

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
     - 222.5
     - 310.3
     - 902.7
   * - A0
     - fall
     - ``!A1 & !B0 & !B1``
     - Y0 fall
     - 549.9
     - 630.7
     - 971.0
   * - A1
     - rise
     - ``B1 & !A0 & !B0``
     - Y0 rise
     - 250.8
     - 340.5
     - 936.8
   * - A1
     - fall
     - ``!A0 & !B0 & !B1``
     - Y0 fall
     - 628.8
     - 710.2
     - 1052.9
   * - B0
     - rise
     - ``A0 & !A1 & !B1``
     - Y0 rise
     - 222.9
     - 310.9
     - 903.9
   * - B0
     - fall
     - ``!A0 & !A1 & !B1``
     - Y0 fall
     - 637.1
     - 717.8
     - 1057.9
   * - B1
     - rise
     - ``A1 & !A0 & !B0``
     - Y0 rise
     - 248.7
     - 338.3
     - 934.4
   * - B1
     - fall
     - ``!A0 & !A1 & !B0``
     - Y0 fall
     - 635.5
     - 716.1
     - 1056.2
   * - A0
     - rise
     - ``B1 & !A1 & !B0``
     - Y1 rise
     - 237.5
     - 327.0
     - 921.6
   * - A0
     - fall
     - ``!A1 & !B0 & !B1``
     - Y1 fall
     - 542.3
     - 621.6
     - 957.3
   * - A1
     - rise
     - ``B0 & !A0 & !B1``
     - Y1 rise
     - 254.6
     - 344.4
     - 941.2
   * - A1
     - fall
     - ``!A0 & !B0 & !B1``
     - Y1 fall
     - 601.0
     - 680.7
     - 1018.5
   * - B0
     - rise
     - ``A1 & !A0 & !B1``
     - Y1 rise
     - 256.1
     - 346.2
     - 943.3
   * - B0
     - fall
     - ``!A0 & !A1 & !B1``
     - Y1 fall
     - 608.3
     - 687.6
     - 1023.8
   * - B1
     - rise
     - ``A0 & !A1 & !B0``
     - Y1 rise
     - 238.9
     - 328.7
     - 923.8
   * - B1
     - fall
     - ``!A0 & !A1 & !B0``
     - Y1 fall
     - 603.4
     - 682.6
     - 1018.3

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
     - 73.6
     - 159.7
     - 878.1
   * - A0
     - fall
     - ``!A1 & !B0 & !B1``
     - Y0 fall
     - 87.2
     - 141.1
     - 452.1
   * - A1
     - rise
     - ``B1 & !A0 & !B0``
     - Y0 rise
     - 75.8
     - 161.7
     - 879.3
   * - A1
     - fall
     - ``!A0 & !B0 & !B1``
     - Y0 fall
     - 87.2
     - 141.1
     - 452.0
   * - B0
     - rise
     - ``A0 & !A1 & !B1``
     - Y0 rise
     - 73.6
     - 159.5
     - 878.0
   * - B0
     - fall
     - ``!A0 & !A1 & !B1``
     - Y0 fall
     - 87.1
     - 141.3
     - 452.1
   * - B1
     - rise
     - ``A1 & !A0 & !B0``
     - Y0 rise
     - 75.5
     - 161.5
     - 879.1
   * - B1
     - fall
     - ``!A0 & !A1 & !B0``
     - Y0 fall
     - 87.0
     - 141.2
     - 452.0
   * - A0
     - rise
     - ``B1 & !A1 & !B0``
     - Y1 rise
     - 78.1
     - 164.3
     - 881.5
   * - A0
     - fall
     - ``!A1 & !B0 & !B1``
     - Y1 fall
     - 91.5
     - 144.9
     - 453.1
   * - A1
     - rise
     - ``B0 & !A0 & !B1``
     - Y1 rise
     - 78.6
     - 164.4
     - 881.8
   * - A1
     - fall
     - ``!A0 & !B0 & !B1``
     - Y1 fall
     - 91.7
     - 145.0
     - 453.1
   * - B0
     - rise
     - ``A1 & !A0 & !B1``
     - Y1 rise
     - 78.4
     - 164.4
     - 881.7
   * - B0
     - fall
     - ``!A0 & !A1 & !B1``
     - Y1 fall
     - 91.7
     - 144.9
     - 453.1
   * - B1
     - rise
     - ``A0 & !A1 & !B0``
     - Y1 rise
     - 78.1
     - 164.0
     - 881.3
   * - B1
     - fall
     - ``!A0 & !A1 & !B0``
     - Y1 fall
     - 91.5
     - 144.9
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
     - 16.40
     - ``!A1 & !B0 & !B1``
     - 24.76
     - 41.16
   * - A1
     - Y0
     - ``B1 & !A0 & !B0``
     - 21.98
     - ``!A0 & !B0 & !B1``
     - 24.18
     - 46.16
   * - B0
     - Y0
     - ``A0 & !A1 & !B1``
     - 16.61
     - ``!A0 & !A1 & !B1``
     - 23.43
     - 40.04
   * - B1
     - Y0
     - ``A1 & !A0 & !B0``
     - 19.39
     - ``!A0 & !A1 & !B0``
     - 23.84
     - 43.24
   * - A0
     - Y1
     - ``B1 & !A1 & !B0``
     - 18.70
     - ``!A1 & !B0 & !B1``
     - 25.12
     - 43.82
   * - A1
     - Y1
     - ``B0 & !A0 & !B1``
     - 21.02
     - ``!A0 & !B0 & !B1``
     - 24.64
     - 45.66
   * - B0
     - Y1
     - ``A1 & !A0 & !B1``
     - 19.42
     - ``!A0 & !A1 & !B1``
     - 23.52
     - 42.94
   * - B1
     - Y1
     - ``A0 & !A1 & !B0``
     - 18.27
     - ``!A0 & !A1 & !B0``
     - 23.98
     - 42.25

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
     - -3.83
     - 8.10
     - 4.27
   * - A0
     - ``B1 & Y1 & !A1 & !B0 & !Y0``
     - -5.61
     - 9.48
     - 3.87
   * - A0
     - ``B1 & Y0 & Y1 & !A1 & !B0``
     - -3.81
     - 12.94
     - 9.13
   * - A0
     - ``B0 & Y0 & !A1 & !B1 & !Y1``
     - -5.44
     - 10.17
     - 4.72
   * - A0
     - ``B0 & Y0 & Y1 & !A1 & !B1``
     - -4.33
     - 11.31
     - 6.98
   * - A1
     - ``!A0 & !B0 & !B1 & !Y0 & !Y1``
     - -2.33
     - 6.61
     - 4.28
   * - A1
     - ``B1 & Y0 & !A0 & !B0 & !Y1``
     - -3.02
     - 7.47
     - 4.44
   * - A1
     - ``B1 & Y0 & Y1 & !A0 & !B0``
     - -1.31
     - 6.52
     - 5.21
   * - A1
     - ``B0 & Y1 & !A0 & !B1 & !Y0``
     - -4.21
     - 5.60
     - 1.38
   * - A1
     - ``B0 & Y0 & Y1 & !A0 & !B1``
     - -2.13
     - 3.74
     - 1.60
   * - B0
     - ``!A0 & !A1 & !B1 & !Y0 & !Y1``
     - -4.49
     - 4.68
     - 0.19
   * - B0
     - ``A1 & Y1 & !A0 & !B1 & !Y0``
     - -3.98
     - 4.36
     - 0.38
   * - B0
     - ``A1 & Y0 & Y1 & !A0 & !B1``
     - -3.91
     - 4.48
     - 0.56
   * - B0
     - ``A0 & Y0 & !A1 & !B1 & !Y1``
     - -4.07
     - 4.29
     - 0.22
   * - B0
     - ``A0 & Y0 & Y1 & !A1 & !B1``
     - -3.77
     - 3.74
     - -0.03
   * - B1
     - ``!A0 & !A1 & !B0 & !Y0 & !Y1``
     - -4.04
     - 4.17
     - 0.14
   * - B1
     - ``A1 & Y0 & !A0 & !B0 & !Y1``
     - -3.71
     - 4.01
     - 0.30
   * - B1
     - ``A1 & Y0 & Y1 & !A0 & !B0``
     - -3.72
     - 4.90
     - 1.18
   * - B1
     - ``A0 & Y1 & !A1 & !B0 & !Y0``
     - -3.64
     - 3.84
     - 0.20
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
