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
     - 153.2
     - 214.7
     - 635.0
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
     - 395.9
     - 449.8
     - 677.5
   * - B0
     - rise
     - ``(A0 & !A1 & !B1) | (A1 & !A0 & !B1)``
     - Y0 rise
     - 151.2
     - 213.4
     - 633.7
   * - B0
     - fall
     - ``!A0 & !A1 & !B1``
     - Y0 fall
     - 420.2
     - 473.8
     - 700.3
   * - B1
     - rise
     - ``A0 & !A1 & !B0``
     - Y0 rise
     - 149.8
     - 211.5
     - 631.4
   * - B1
     - fall
     - ``!A0 & !A1 & !B0``
     - Y0 fall
     - 421.8
     - 475.4
     - 702.0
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
     - 393.8
     - 446.5
     - 670.8
   * - B0
     - fall
     - ``!A0 & !A1 & !B1``
     - Y1 fall
     - 353.6
     - 403.2
     - 620.0
   * - B1
     - rise
     - ``A1 & !A0 & !B0``
     - Y1 rise
     - 154.8
     - 213.3
     - 631.6
   * - B1
     - fall
     - ``!A0 & !A1 & !B0``
     - Y1 fall
     - 401.1
     - 453.6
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
     - 53.2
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
     - 54.2
     - 117.7
     - 655.1
   * - B0
     - fall
     - ``!A0 & !A1 & !B1``
     - Y0 fall
     - 58.3
     - 93.4
     - 291.4
   * - B1
     - rise
     - ``A0 & !A1 & !B0``
     - Y0 rise
     - 53.3
     - 117.2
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
     - 95.4
     - 291.2
   * - B0
     - fall
     - ``!A0 & !A1 & !B1``
     - Y1 fall
     - 60.0
     - 93.7
     - 289.6
   * - B1
     - rise
     - ``A1 & !A0 & !B0``
     - Y1 rise
     - 50.9
     - 115.5
     - 655.3
   * - B1
     - fall
     - ``!A0 & !A1 & !B0``
     - Y1 fall
     - 61.0
     - 95.4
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
     - 19.80
     - ``!A1 & !B0 & !B1``
     - 30.28
     - 50.08
   * - A1
     - Y0
     - ``B0 & !A0 & !B1``
     - 24.16
     - ``!A0 & !B0 & !B1``
     - 28.71
     - 52.87
   * - B0
     - Y0
     - ``(A0 & !A1 & !B1) | (A1 & !A0 & !B1)``
     - 21.42
     - ``!A0 & !A1 & !B1``
     - 28.44
     - 49.86
   * - B1
     - Y0
     - ``A0 & !A1 & !B0``
     - 21.52
     - ``!A0 & !A1 & !B0``
     - 29.15
     - 50.67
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
     - 26.04
     - ``!A0 & !B0 & !B1``
     - 28.47
     - 54.51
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
     - 22.99
     - ``!A0 & !A1 & !B0``
     - 28.82
     - 51.81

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
     - 230.6
     - 326.6
     - 928.8
   * - A0
     - fall
     - ``!A1 & !B0 & !B1``
     - Y0 fall
     - 548.2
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
     - 588.5
     - 667.9
     - 1004.9
   * - B0
     - rise
     - ``(A0 & !A1 & !B1) | (A1 & !A0 & !B1)``
     - Y0 rise
     - 240.0
     - 334.2
     - 936.6
   * - B0
     - fall
     - ``!A0 & !A1 & !B1``
     - Y0 fall
     - 613.4
     - 692.2
     - 1027.0
   * - B1
     - rise
     - ``A0 & !A1 & !B0``
     - Y0 rise
     - 234.6
     - 330.8
     - 931.6
   * - B1
     - fall
     - ``!A0 & !A1 & !B0``
     - Y0 fall
     - 613.3
     - 692.1
     - 1026.9
   * - A0
     - fall
     - ``!A1 & !B0 & !B1``
     - Y1 fall
     - 440.1
     - 514.5
     - 837.8
   * - A1
     - rise
     - ``B1 & !A0 & !B0``
     - Y1 rise
     - 246.7
     - 335.3
     - 930.7
   * - A1
     - fall
     - ``!A0 & !B0 & !B1``
     - Y1 fall
     - 584.3
     - 661.9
     - 993.2
   * - B0
     - fall
     - ``!A0 & !A1 & !B1``
     - Y1 fall
     - 517.1
     - 591.4
     - 915.1
   * - B1
     - rise
     - ``A1 & !A0 & !B0``
     - Y1 rise
     - 248.8
     - 337.6
     - 933.1
   * - B1
     - fall
     - ``!A0 & !A1 & !B0``
     - Y1 fall
     - 587.2
     - 664.2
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
     - 80.9
     - 167.6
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
     - 84.6
     - 138.0
     - 448.5
   * - B0
     - rise
     - ``(A0 & !A1 & !B1) | (A1 & !A0 & !B1)``
     - Y0 rise
     - 73.2
     - 169.2
     - 882.3
   * - B0
     - fall
     - ``!A0 & !A1 & !B1``
     - Y0 fall
     - 84.6
     - 138.0
     - 448.6
   * - B1
     - rise
     - ``A0 & !A1 & !B0``
     - Y0 rise
     - 81.6
     - 167.9
     - 882.0
   * - B1
     - fall
     - ``!A0 & !A1 & !B0``
     - Y0 fall
     - 84.6
     - 138.1
     - 448.6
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
     - 16.44
     - ``!A1 & !B0 & !B1``
     - 24.34
     - 40.77
   * - A1
     - Y0
     - ``B0 & !A0 & !B1``
     - 20.24
     - ``!A0 & !B0 & !B1``
     - 23.14
     - 43.37
   * - B0
     - Y0
     - ``(A0 & !A1 & !B1) | (A1 & !A0 & !B1)``
     - 18.11
     - ``!A0 & !A1 & !B1``
     - 22.79
     - 40.90
   * - B1
     - Y0
     - ``A0 & !A1 & !B0``
     - 18.18
     - ``!A0 & !A1 & !B0``
     - 23.31
     - 41.50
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
     - 21.82
     - ``!A0 & !B0 & !B1``
     - 22.86
     - 44.69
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
     - 23.01
     - 42.78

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
