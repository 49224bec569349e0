.. written by `python -m wisp_rail.views.power --run build/signoff/wisp_rail` from the runs' spec/values.csv and powerdown logs, the Liberty files, the LEF and the schematics; edit those, not this

Power domains
=============

iso_spc_x1 stands where a dual-rail pair enters from a domain that can be switched off while VPWR stays up. While ISO is low each output rail follows its input. While ISO is high both rails are held at 0, the spacer, by the VPWR domain alone, so the datapath behind the cell sees an empty token however the sending domain powers down or up. Each data input drives a NAND with the inverted ISO, whose series nFET is off while ISO is high, so a data input at 0 V, at any level between the rails or left floating draws no crowbar current. Each output is a NOR of that NAND and ISO itself, so an nFET pulls the output low as soon as VPWR can turn it on during power-up.

The kit's isolation cell sky130_fd_sc_hd__lpflow_inputiso0p_1 serves one rail, so two of them are set beside one iso_spc_x1. Their area is that of the kit's LEF and their transistors are counted in the kit's SPICE netlist.

Area and transistors
--------------------

.. list-table::
   :header-rows: 1
   :widths: 30 14 20

   * - Figure
     - iso_spc_x1
     - two sky130_fd_sc_hd__lpflow_inputiso0p_1
   * - Area (um2)
     - 16.27
     - 15.01
   * - Transistors
     - 18
     - 16

Bench
-----

The powerdown bench (``benches/powerdown.sp``) runs three set-ups of iso_spc_x1, and the same three of the kit pair, side by side in one transient, each on its own VPWR source. In the first, ISO is high and the inverters that drive the data inputs lose their supply, which ramps from the corner's VPWR to 0 V in 100 us and stays there. In the second, the input domain stays at 0 V while the cell's own VPWR, with ISO tied to it, ramps up from 0 V in 100 us. In the third, ISO is high and both data inputs are held at half of VPWR, the level a floating input can settle at. Output excursions are given in % of the corner's VPWR. Static currents are read from the cell's VPWR source at the end of its hold.

Figures at tt (1.80 V, 25 C)
----------------------------

The bench figures come from the ``signoff run`` in ``build/signoff/wisp_rail``, on the extracted netlist of iso_spc_x1 and the extracted netlist of the kit's cell, with a time step of at most 100 ns. The delays are read from the Liberty tables at an input slew of 120 ps and a load of 6 fF, from the library's own file and the kit's file of the same corner. The kit's tables are the ones it ships, not runs of this project.

.. list-table::
   :header-rows: 1
   :widths: 34 10 12 18

   * - Figure
     - Unit
     - iso_spc_x1
     - two sky130_fd_sc_hd__lpflow_inputiso0p_1
   * - Largest output while the input domain ramps to 0 V
     - % of VPWR
     - 0.00
     - 0.00
   * - Largest output while VPWR ramps up from 0 V
     - % of VPWR
     - 5.91
     - 12.34
   * - Static current from VPWR, input domain at 0 V
     - nA
     - 0.030
     - 0.018
   * - Static current from VPWR, data inputs at half VPWR (floating)
     - nA
     - 0.034
     - 0.018
   * - Largest output, data inputs at half VPWR
     - % of VPWR
     - 0.00
     - 0.00
   * - Data to output, output rising
     - ps
     - 191.3
     - 154.2
   * - Data to output, output falling
     - ps
     - 146.4
     - 200.2
   * - ISO low to output rising
     - ps
     - 309.8
     - 236.8
   * - ISO high to output falling
     - ps
     - 67.2
     - 205.8
   * - Data input capacitance
     - fF
     - 1.82
     - 1.64
   * - Enable input capacitance
     - fF
     - 6.08
     - 3.12

Liberty: ``lib/wisp_rail__tt_025C_1v80.lib`` and the kit's ``sky130_fd_sc_hd__tt_025C_1v80.lib``.

Figures at ss (1.60 V, 100 C)
-----------------------------

The bench figures come from the ``signoff run`` in ``build/signoff/wisp_rail``, on the extracted netlist of iso_spc_x1 and the extracted netlist of the kit's cell, with a time step of at most 100 ns. The delays are read from the Liberty tables at an input slew of 120 ps and a load of 6 fF, from the library's own file and the kit's file of the same corner. The kit's tables are the ones it ships, not runs of this project.

.. list-table::
   :header-rows: 1
   :widths: 34 10 12 18

   * - Figure
     - Unit
     - iso_spc_x1
     - two sky130_fd_sc_hd__lpflow_inputiso0p_1
   * - Largest output while the input domain ramps to 0 V
     - % of VPWR
     - 0.00
     - 0.00
   * - Largest output while VPWR ramps up from 0 V
     - % of VPWR
     - 6.34
     - 8.39
   * - Static current from VPWR, input domain at 0 V
     - nA
     - 0.376
     - 0.020
   * - Static current from VPWR, data inputs at half VPWR (floating)
     - nA
     - 0.383
     - 0.020
   * - Largest output, data inputs at half VPWR
     - % of VPWR
     - 0.00
     - 0.00
   * - Data to output, output rising
     - ps
     - 276.9
     - 279.5
   * - Data to output, output falling
     - ps
     - 199.2
     - 369.9
   * - ISO low to output rising
     - ps
     - 432.8
     - 424.2
   * - ISO high to output falling
     - ps
     - 97.2
     - 405.6
   * - Data input capacitance
     - fF
     - 1.78
     - 1.57
   * - Enable input capacitance
     - fF
     - 5.99
     - 2.96

Liberty: ``lib/wisp_rail__ss_100C_1v60.lib`` and the kit's ``sky130_fd_sc_hd__ss_100C_1v60.lib``.
