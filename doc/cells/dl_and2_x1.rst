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
     - 6.22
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
     - 153.2
     - 214.8
     - 635.0
   * - A0
     - fall
     - ``!A1 & !B0 & !B1``
     - Y0 fall
     - 369.6
     - 423.4
     - 650.1
   * - A1
     - rise
     - ``B0 & !A0 & !B1``
     - Y0 rise
     - 154.6
     - 212.6
     - 630.2
   * - A1
     - fall
     - ``!A0 & !B0 & !B1``
     - Y0 fall
     - 395.7
     - 449.6
     - 677.5
   * - B0
     - rise
     - ``(A0 & !A1 & !B1) | (A1 & !A0 & !B1)``
     - Y0 rise
     - 151.3
     - 213.7
     - 633.7
   * - B0
     - fall
     - ``!A0 & !A1 & !B1``
     - Y0 fall
     - 420.0
     - 473.7
     - 700.3
   * - B1
     - rise
     - ``A0 & !A1 & !B0``
     - Y0 rise
     - 150.0
     - 211.8
     - 631.4
   * - B1
     - fall
     - ``!A0 & !A1 & !B0``
     - Y0 fall
     - 421.6
     - 475.3
     - 702.0
   * - A0
     - fall
     - ``!A1 & !B0 & !B1``
     - Y1 fall
     - 297.6
     - 347.2
     - 563.9
   * - A1
     - rise
     - ``B1 & !A0 & !B0``
     - Y1 rise
     - 159.4
     - 217.7
     - 635.7
   * - A1
     - fall
     - ``!A0 & !B0 & !B1``
     - Y1 fall
     - 393.6
     - 446.4
     - 670.8
   * - B0
     - fall
     - ``!A0 & !A1 & !B1``
     - Y1 fall
     - 353.5
     - 403.1
     - 620.0
   * - B1
     - rise
     - ``A1 & !A0 & !B0``
     - Y1 rise
     - 155.1
     - 213.6
     - 631.6
   * - B1
     - fall
     - ``!A0 & !A1 & !B0``
     - Y1 fall
     - 400.9
     - 453.5
     - 676.9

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
     - 54.2
     - 117.6
     - 655.0
   * - A0
     - fall
     - ``!A1 & !B0 & !B1``
     - Y0 fall
     - 58.5
     - 93.7
     - 291.4
   * - A1
     - rise
     - ``B0 & !A0 & !B1``
     - Y0 rise
     - 50.0
     - 113.9
     - 653.5
   * - A1
     - fall
     - ``!A0 & !B0 & !B1``
     - Y0 fall
     - 58.8
     - 93.8
     - 291.4
   * - B0
     - rise
     - ``(A0 & !A1 & !B1) | (A1 & !A0 & !B1)``
     - Y0 rise
     - 55.3
     - 118.1
     - 655.1
   * - B0
     - fall
     - ``!A0 & !A1 & !B1``
     - Y0 fall
     - 58.6
     - 93.8
     - 291.4
   * - B1
     - rise
     - ``A0 & !A1 & !B0``
     - Y0 rise
     - 54.3
     - 117.5
     - 654.9
   * - B1
     - fall
     - ``!A0 & !A1 & !B0``
     - Y0 fall
     - 58.9
     - 93.8
     - 291.4
   * - A0
     - fall
     - ``!A1 & !B0 & !B1``
     - Y1 fall
     - 60.0
     - 93.9
     - 289.6
   * - A1
     - rise
     - ``B1 & !A0 & !B0``
     - Y1 rise
     - 51.7
     - 116.0
     - 655.4
   * - A1
     - fall
     - ``!A0 & !B0 & !B1``
     - Y1 fall
     - 61.5
     - 95.8
     - 291.2
   * - B0
     - fall
     - ``!A0 & !A1 & !B1``
     - Y1 fall
     - 60.3
     - 93.9
     - 289.6
   * - B1
     - rise
     - ``A1 & !A0 & !B0``
     - Y1 rise
     - 52.0
     - 115.9
     - 655.3
   * - B1
     - fall
     - ``!A0 & !A1 & !B0``
     - Y1 fall
     - 61.4
     - 95.7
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
     - 19.84
     - ``!A1 & !B0 & !B1``
     - 30.29
     - 50.13
   * - A1
     - Y0
     - ``B0 & !A0 & !B1``
     - 24.21
     - ``!A0 & !B0 & !B1``
     - 28.71
     - 52.93
   * - B0
     - Y0
     - ``(A0 & !A1 & !B1) | (A1 & !A0 & !B1)``
     - 21.48
     - ``!A0 & !A1 & !B1``
     - 28.44
     - 49.91
   * - B1
     - Y0
     - ``A0 & !A1 & !B0``
     - 21.58
     - ``!A0 & !A1 & !B0``
     - 29.15
     - 50.73
   * - A0
     - Y1
     -
     -
     - ``!A1 & !B0 & !B1``
     - 22.85
     -
   * - A1
     - Y1
     - ``B1 & !A0 & !B0``
     - 26.09
     - ``!A0 & !B0 & !B1``
     - 28.48
     - 54.57
   * - B0
     - Y1
     -
     -
     - ``!A0 & !A1 & !B1``
     - 23.01
     -
   * - B1
     - Y1
     - ``A1 & !A0 & !B0``
     - 23.06
     - ``!A0 & !A1 & !B0``
     - 28.82
     - 51.88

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
     - -4.46
     - 9.97
     - 5.52
   * - A0
     - ``B1 & Y0 & !A1 & !B0 & !Y1``
     - -6.49
     - 12.85
     - 6.35
   * - A0
     - ``B1 & Y0 & Y1 & !A1 & !B0``
     - -5.38
     - 12.25
     - 6.87
   * - A0
     - ``B0 & Y0 & !A1 & !B1 & !Y1``
     - -6.74
     - 11.90
     - 5.15
   * - A0
     - ``B0 & Y0 & Y1 & !A1 & !B1``
     - -5.48
     - 13.76
     - 8.28
   * - A1
     - ``!A0 & !B0 & !B1 & !Y0 & !Y1``
     - -2.17
     - 7.34
     - 5.17
   * - A1
     - ``B1 & Y1 & !A0 & !B0 & !Y0``
     - -4.23
     - 7.31
     - 3.08
   * - A1
     - ``B1 & Y0 & Y1 & !A0 & !B0``
     - -2.51
     - 6.07
     - 3.56
   * - A1
     - ``B0 & Y0 & !A0 & !B1 & !Y1``
     - -1.00
     - 8.46
     - 7.47
   * - A1
     - ``B0 & Y0 & Y1 & !A0 & !B1``
     - -2.69
     - 7.72
     - 5.03
   * - B0
     - ``!A0 & !A1 & !B1 & !Y0 & !Y1``
     - -5.66
     - 5.86
     - 0.20
   * - B0
     - ``A1 & Y0 & !A0 & !B1 & !Y1``
     - -5.52
     - 5.80
     - 0.28
   * - B0
     - ``A1 & Y0 & Y1 & !A0 & !B1``
     - -5.09
     - 5.16
     - 0.08
   * - B0
     - ``A0 & Y0 & !A1 & !B1 & !Y1``
     - -5.29
     - 5.18
     - -0.11
   * - B0
     - ``A0 & Y0 & Y1 & !A1 & !B1``
     - -4.88
     - 4.74
     - -0.14
   * - B1
     - ``!A0 & !A1 & !B0 & !Y0 & !Y1``
     - -5.13
     - 5.33
     - 0.19
   * - B1
     - ``A1 & Y1 & !A0 & !B0 & !Y0``
     - -4.76
     - 4.95
     - 0.19
   * - B1
     - ``A1 & Y0 & Y1 & !A0 & !B0``
     - -4.80
     - 6.36
     - 1.56
   * - B1
     - ``A0 & Y0 & !A1 & !B0 & !Y1``
     - -4.84
     - 4.79
     - -0.05
   * - B1
     - ``A0 & Y0 & Y1 & !A1 & !B0``
     - -4.78
     - 7.37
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
     - 230.3
     - 326.5
     - 928.8
   * - A0
     - fall
     - ``!A1 & !B0 & !B1``
     - Y0 fall
     - 548.0
     - 627.0
     - 962.1
   * - A1
     - rise
     - ``B0 & !A0 & !B1``
     - Y0 rise
     - 238.5
     - 327.0
     - 921.7
   * - A1
     - fall
     - ``!A0 & !B0 & !B1``
     - Y0 fall
     - 588.4
     - 667.8
     - 1004.9
   * - B0
     - rise
     - ``(A0 & !A1 & !B1) | (A1 & !A0 & !B1)``
     - Y0 rise
     - 239.9
     - 334.4
     - 936.6
   * - B0
     - fall
     - ``!A0 & !A1 & !B1``
     - Y0 fall
     - 613.2
     - 692.1
     - 1027.0
   * - B1
     - rise
     - ``A0 & !A1 & !B0``
     - Y0 rise
     - 234.6
     - 330.9
     - 931.6
   * - B1
     - fall
     - ``!A0 & !A1 & !B0``
     - Y0 fall
     - 613.2
     - 692.1
     - 1026.9
   * - A0
     - fall
     - ``!A1 & !B0 & !B1``
     - Y1 fall
     - 440.0
     - 514.4
     - 837.8
   * - A1
     - rise
     - ``B1 & !A0 & !B0``
     - Y1 rise
     - 246.4
     - 335.2
     - 930.7
   * - A1
     - fall
     - ``!A0 & !B0 & !B1``
     - Y1 fall
     - 584.2
     - 661.8
     - 993.2
   * - B0
     - fall
     - ``!A0 & !A1 & !B1``
     - Y1 fall
     - 517.0
     - 591.3
     - 915.1
   * - B1
     - rise
     - ``A1 & !A0 & !B0``
     - Y1 rise
     - 248.7
     - 337.6
     - 933.1
   * - B1
     - fall
     - ``!A0 & !A1 & !B0``
     - Y1 fall
     - 587.0
     - 664.1
     - 993.7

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
     - 81.7
     - 168.0
     - 882.0
   * - A0
     - fall
     - ``!A1 & !B0 & !B1``
     - Y0 fall
     - 85.0
     - 138.4
     - 448.5
   * - A1
     - rise
     - ``B0 & !A0 & !B1``
     - Y0 rise
     - 74.0
     - 160.2
     - 878.4
   * - A1
     - fall
     - ``!A0 & !B0 & !B1``
     - Y0 fall
     - 85.0
     - 138.4
     - 448.5
   * - B0
     - rise
     - ``(A0 & !A1 & !B1) | (A1 & !A0 & !B1)``
     - Y0 rise
     - 74.0
     - 169.6
     - 882.3
   * - B0
     - fall
     - ``!A0 & !A1 & !B1``
     - Y0 fall
     - 84.9
     - 138.3
     - 448.6
   * - B1
     - rise
     - ``A0 & !A1 & !B0``
     - Y0 rise
     - 82.3
     - 168.2
     - 882.0
   * - B1
     - fall
     - ``!A0 & !A1 & !B0``
     - Y0 fall
     - 84.9
     - 138.3
     - 448.6
   * - A0
     - fall
     - ``!A1 & !B0 & !B1``
     - Y1 fall
     - 87.5
     - 139.0
     - 446.2
   * - A1
     - rise
     - ``B1 & !A0 & !B0``
     - Y1 rise
     - 77.1
     - 163.2
     - 881.1
   * - A1
     - fall
     - ``!A0 & !B0 & !B1``
     - Y1 fall
     - 88.2
     - 140.5
     - 447.5
   * - B0
     - fall
     - ``!A0 & !A1 & !B1``
     - Y1 fall
     - 87.4
     - 138.9
     - 446.1
   * - B1
     - rise
     - ``A1 & !A0 & !B0``
     - Y1 rise
     - 77.2
     - 163.1
     - 881.0
   * - B1
     - fall
     - ``!A0 & !A1 & !B0``
     - Y1 fall
     - 88.4
     - 140.6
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
     - 16.44
     - ``!A1 & !B0 & !B1``
     - 24.34
     - 40.78
   * - A1
     - Y0
     - ``B0 & !A0 & !B1``
     - 20.23
     - ``!A0 & !B0 & !B1``
     - 23.14
     - 43.37
   * - B0
     - Y0
     - ``(A0 & !A1 & !B1) | (A1 & !A0 & !B1)``
     - 18.12
     - ``!A0 & !A1 & !B1``
     - 22.79
     - 40.91
   * - B1
     - Y0
     - ``A0 & !A1 & !B0``
     - 18.19
     - ``!A0 & !A1 & !B0``
     - 23.31
     - 41.51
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
     - 21.81
     - ``!A0 & !B0 & !B1``
     - 22.86
     - 44.68
   * - B0
     - Y1
     -
     -
     - ``!A0 & !A1 & !B1``
     - 18.38
     -
   * - B1
     - Y1
     - ``A1 & !A0 & !B0``
     - 19.77
     - ``!A0 & !A1 & !B0``
     - 23.00
     - 42.77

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
     - -3.45
     - 7.90
     - 4.45
   * - A0
     - ``B1 & Y0 & !A1 & !B0 & !Y1``
     - -4.96
     - 10.49
     - 5.54
   * - A0
     - ``B1 & Y0 & Y1 & !A1 & !B0``
     - -4.11
     - 10.10
     - 5.98
   * - A0
     - ``B0 & Y0 & !A1 & !B1 & !Y1``
     - -5.21
     - 9.75
     - 4.55
   * - A0
     - ``B0 & Y0 & Y1 & !A1 & !B1``
     - -4.20
     - 11.42
     - 7.22
   * - A1
     - ``!A0 & !B0 & !B1 & !Y0 & !Y1``
     - -1.65
     - 5.83
     - 4.19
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
     - 6.93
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
     - -4.27
     - 4.59
     - 0.32
   * - B0
     - ``A1 & Y0 & Y1 & !A0 & !B1``
     - -3.93
     - 4.10
     - 0.16
   * - B0
     - ``A0 & Y0 & !A1 & !B1 & !Y1``
     - -4.12
     - 4.06
     - -0.06
   * - B0
     - ``A0 & Y0 & Y1 & !A1 & !B1``
     - -3.78
     - 3.72
     - -0.06
   * - B1
     - ``!A0 & !A1 & !B0 & !Y0 & !Y1``
     - -4.04
     - 4.17
     - 0.13
   * - B1
     - ``A1 & Y1 & !A0 & !B0 & !Y0``
     - -3.67
     - 3.94
     - 0.26
   * - B1
     - ``A1 & Y0 & Y1 & !A0 & !B0``
     - -3.73
     - 4.97
     - 1.24
   * - B1
     - ``A0 & Y0 & !A1 & !B0 & !Y1``
     - -3.78
     - 3.75
     - -0.03
   * - B1
     - ``A0 & Y0 & Y1 & !A1 & !B0``
     - -3.73
     - 5.76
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
