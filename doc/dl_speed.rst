.. written by `python -m wisp_rail.studies.dlspeed --runs build/study/dlspeed --report build/doc/dl_speed.rst --jobs 7`; edit the study, not this

Direct-logic speed study
========================

Each output rail of dl_and2_x1 and dl_xor2_x1 is a generalized C-element. The study compares two ways of holding the internal node high while its rail is low, and three reset stacks, on schematics that carry the junction areas the fet PCell draws (``python -m wisp_rail.studies.variants``), so that every variant, the drawn one included, is measured on the same terms. The chosen variant is then run again on its extracted netlist.

.. list-table::
   :header-rows: 1

   * - Variant
     - Hold high
     - Reset
   * - gated_one
     - each node held high by a pFET gated by its rail, which the set network overpowers
     - a stack of every input per rail, one 0.675 um finger a device
   * - gated_two
     - each node held high by a pFET gated by its rail, which the set network overpowers
     - a stack of every input per rail, two 0.675 um fingers a device
   * - gated_shared
     - each node held high by a pFET gated by its rail, which the set network overpowers
     - A0 and A1 shared by both rails at two fingers, then B0, B1 and the other rail's output per rail at one finger; the output device parts the rails once either is set
   * - dual_one
     - each node held high by its rail's feedback pFET in series with the dual of its set network
     - a stack of every input per rail, one 0.675 um finger a device
   * - dual_two
     - each node held high by its rail's feedback pFET in series with the dual of its set network
     - a stack of every input per rail, two 0.675 um fingers a device
   * - dual_shared
     - each node held high by its rail's feedback pFET in series with the dual of its set network
     - A0 and A1 shared by both rails at two fingers, then B0, B1 and the other rail's output per rail at one finger; the output device parts the rails once either is set

The variant drawn when this page was written is gated_one. Delays are in ps from the last input's 50 % crossing to the rail's, the worst over every codeword and order of the dualrail bench. The bench's loads are four kit inv_1 inputs on each output, and own loads are four inputs of the same variant (its A0 pin, the other pins low). The kit's buffers and loads are those that signoff extracted for its dualrail run. Energy is per four-phase cycle in fJ, from the circuit's own supply, and with its input buffers' supply added. Input capacitance is in fF at tt, the greater of the charge over the pin's rising and falling edges over VPWR, with the other pins low. Columns are measured for the drawn variant, and otherwise estimated as the drawn gate's columns per gate line times the gate lines that a one-row plan of the variant needs (per input, the greater of its n and p devices). Hold is the worse distance of an output from its rail after 100 us, in % of VPWR (sf and fs at 1.6 V and 100 C), and writability the least margin of a set or reset stack past the inverter's switching point, in mV. An estimate over the column limit excludes a variant, and no such variant was drawn.

===================  ========================================================  ===========================================
Netlists             Path                                                      Written by
===================  ========================================================  ===========================================
variants             ``build/speed/variants/GATE/VARIANT.spice``               this study, from wisp_rail.studies.variants
kit buffer and load  ``build/signoff/wisp_rail/spec/dualrail/tt/cells.spice``  signoff run, dualrail bench at tt
drawn gates          ``build/extracted/GATE.spice``                            signoff extract
===================  ========================================================  ===========================================

dl_and2_x1
----------

====================  ===========  =========  ===========  =========  ======================  ====================  ======================  ====================
Variant               Codeword tt  Return tt  Codeword ss  Return ss  Codeword tt, own loads  Return tt, own loads  Codeword ss, own loads  Return ss, own loads
====================  ===========  =========  ===========  =========  ======================  ====================  ======================  ====================
gated_one             192          314        299          469        210                     322                   330                     483
gated_two             218          229        345          341        303                     257                   469                     387
gated_shared          218          384        347          560        239                     393                   381                     575
dual_one              167          316        250          472        204                     331                   301                     497
dual_two              189          230        286          344        277                     264                   406                     398
dual_shared           192          384        290          560        227                     401                   341                     587
gated_one, extracted  246          468        393          698        366                     541                   570                     807
====================  ===========  =========  ===========  =========  ======================  ====================  ======================  ====================

====================  =========  ===============  =========  ===============  ====  ====  ====  ====  ===========  =============
Variant               Energy tt  With drivers tt  Energy ss  With drivers ss  A0    A1    B0    B1    Transistors  Columns
====================  =========  ===============  =========  ===============  ====  ====  ====  ====  ===========  =============
gated_one             68.3       121.3            54.7       97.6             2.61  2.61  2.57  2.57  26           24
gated_two             73.6       136.6            59.1       109.9            4.09  4.09  4.04  4.04  34           35 (estimate)
gated_shared          76.9       129.9            61.6       104.4            2.61  2.61  2.57  2.57  28           28 (estimate)
dual_one              58.3       116.6            45.8       92.8             3.06  3.51  3.46  3.46  33           33 (estimate)
dual_two              62.8       131.1            49.5       104.3            4.54  4.98  4.94  4.94  41           47 (estimate)
dual_shared           65.7       124.0            51.5       98.4             3.06  3.51  3.46  3.46  35           36 (estimate)
gated_one, extracted  87.7       151.8            70.9       122.5            5.23  4.69  3.62  3.14  26           24
====================  =========  ===============  =========  ===============  ====  ====  ====  ====  ===========  =============

====================  ============  =======  =======  =======  =======  ==============  ==============  ==============  =============================================================
Variant               Switch level  Hold tt  Hold ss  Hold sf  Hold fs  Writability ss  Writability fs  Writability sf  Chosen from
====================  ============  =======  =======  =======  =======  ==============  ==============  ==============  =============================================================
gated_one             pass          0.000    0.000    0.000    0.003    474             390             454             yes
gated_two             pass          0.000    0.000    0.000    0.003    474             390             454             no: 35 columns (estimate) over 28
gated_shared          2 violations  0.000    0.000    0.000    0.003    474             390             454             no: switch level: 2 violations
dual_one              pass          0.000    0.000    0.000    0.003    767             761             599             no: 33 columns (estimate) over 28
dual_two              pass          0.000    0.000    0.000    0.003    767             761             599             no: 47 columns (estimate) over 28
dual_shared           2 violations  0.000    0.000    0.000    0.003    767             761             599             no: switch level: 2 violations; 36 columns (estimate) over 28
gated_one, extracted  pass          0.000    0.000    0.000    0.003    474             390             454             yes
====================  ============  =======  =======  =======  =======  ==============  ==============  ==============  =============================================================

The drawn gate's extracted netlist beside the schematic of gated_one with junction areas, with the bench's loads, in ps.

======  ==================  ==================  =====  ================  ================  =====
Corner  Codeword extracted  Codeword schematic  Ratio  Return extracted  Return schematic  Ratio
======  ==================  ==================  =====  ================  ================  =====
tt      246                 192                 1.28   468               314               1.49
ss      393                 299                 1.31   698               469               1.49
======  ==================  ==================  =====  ================  ================  =====

The input capacitance of the drawn gate's extracted netlist beside the characteriser's in ``lib/wisp_rail__tt_025C_1v80.lib``, in fF, as a second method for the study's figure.

===  =====  =======  =====
Pin  Study  Liberty  Ratio
===  =====  =======  =====
A0   5.23   6.31     0.83
A1   4.69   5.74     0.82
B0   3.62   3.87     0.93
B1   3.14   3.26     0.96
===  =====  =======  =====

Internal nodes of the drawn gate, read from its extracted netlist beside the junction-annotated schematic of the drawn variant: wiring capacitance to the supplies and to every other net in fF, the largest of those couplings, and the drain and source area that the devices on the node carry.

====  ===========  ==========  ========  ================  ==============  ==================
Node  Supplies fF  Coupled fF  Total fF  Largest coupling  Area drawn um2  Area schematic um2
====  ===========  ==========  ========  ================  ==============  ==================
n1    0.50         1.35        1.85      h 0.54            0.724           0.285
q     0.36         0.69        1.05      A0 0.17           0.424           0.218
n0    0.38         0.89        1.27      h 0.29            0.811           0.430
r     0.12         0.82        0.94      A1 0.23           0.489           0.218
h     1.07         1.04        2.11      n1 0.54           0.685           0.353
p1a   0.01         0.02        0.03      A0 0.01           0.236           0.142
p1b   0.01         0.03        0.04      A1 0.02           0.358           0.142
p1c   0.01         0.02        0.02      B0 0.01           0.236           0.142
p0a   0.01         0.03        0.04      A0 0.02           0.358           0.142
p0b   0.01         0.06        0.07      q 0.02            0.633           0.142
p0c   0.00         0.03        0.03      q 0.01            0.236           0.142
====  ===========  ==========  ========  ================  ==============  ==================

Chosen: gated_one, the least cycle at tt with the bench's loads among the variants that pass every check within 28 columns.

dl_xor2_x1
----------

====================  ===========  =========  ===========  =========  ======================  ====================  ======================  ====================
Variant               Codeword tt  Return tt  Codeword ss  Return ss  Codeword tt, own loads  Return tt, own loads  Codeword ss, own loads  Return ss, own loads
====================  ===========  =========  ===========  =========  ======================  ====================  ======================  ====================
gated_one             189          303        293          452        207                     311                   324                     466
gated_two             214          223        339          332        300                     251                   463                     377
gated_shared          205          356        323          520        228                     365                   360                     535
dual_one              168          305        249          455        218                     328                   319                     490
dual_two              189          225        286          335        296                     264                   430                     397
dual_shared           181          357        272          522        237                     381                   348                     558
gated_one, extracted  253          486        406          730        374                     562                   584                     842
====================  ===========  =========  ===========  =========  ======================  ====================  ======================  ====================

====================  =========  ===============  =========  ===============  ====  ====  ====  ====  ===========  =============
Variant               Energy tt  With drivers tt  Energy ss  With drivers ss  A0    A1    B0    B1    Transistors  Columns
====================  =========  ===============  =========  ===============  ====  ====  ====  ====  ===========  =============
gated_one             66.8       119.2            53.4       95.8             2.61  2.61  2.57  2.57  26           24
gated_two             72.1       134.5            57.8       108.1            4.09  4.09  4.04  4.04  34           35 (estimate)
gated_shared          75.4       127.8            60.3       102.6            2.61  2.61  2.57  2.57  28           28 (estimate)
dual_one              57.2       115.6            44.9       92.0             3.51  3.51  3.46  3.46  34           35 (estimate)
dual_two              61.7       130.1            48.6       103.6            4.98  4.98  4.94  4.94  42           48 (estimate)
dual_shared           64.7       123.1            50.6       97.7             3.51  3.51  3.46  3.46  36           38 (estimate)
gated_one, extracted  87.9       152.1            71.1       122.9            5.28  4.87  3.63  3.14  26           24
====================  =========  ===============  =========  ===============  ====  ====  ====  ====  ===========  =============

====================  ============  =======  =======  =======  =======  ==============  ==============  ==============  =============================================================
Variant               Switch level  Hold tt  Hold ss  Hold sf  Hold fs  Writability ss  Writability fs  Writability sf  Chosen from
====================  ============  =======  =======  =======  =======  ==============  ==============  ==============  =============================================================
gated_one             pass          0.000    0.000    0.000    0.003    474             390             454             yes
gated_two             pass          0.000    0.000    0.000    0.003    474             390             454             no: 35 columns (estimate) over 28
gated_shared          2 violations  0.000    0.000    0.000    0.003    474             390             454             no: switch level: 2 violations
dual_one              pass          0.000    0.000    0.000    0.003    767             761             599             no: 35 columns (estimate) over 28
dual_two              pass          0.000    0.000    0.000    0.003    767             761             599             no: 48 columns (estimate) over 28
dual_shared           2 violations  0.000    0.000    0.000    0.003    767             761             599             no: switch level: 2 violations; 38 columns (estimate) over 28
gated_one, extracted  pass          0.000    0.000    0.000    0.003    474             390             454             yes
====================  ============  =======  =======  =======  =======  ==============  ==============  ==============  =============================================================

The drawn gate's extracted netlist beside the schematic of gated_one with junction areas, with the bench's loads, in ps.

======  ==================  ==================  =====  ================  ================  =====
Corner  Codeword extracted  Codeword schematic  Ratio  Return extracted  Return schematic  Ratio
======  ==================  ==================  =====  ================  ================  =====
tt      253                 189                 1.34   486               303               1.60
ss      406                 293                 1.38   730               452               1.61
======  ==================  ==================  =====  ================  ================  =====

The input capacitance of the drawn gate's extracted netlist beside the characteriser's in ``lib/wisp_rail__tt_025C_1v80.lib``, in fF, as a second method for the study's figure.

===  =====  =======  =====
Pin  Study  Liberty  Ratio
===  =====  =======  =====
A0   5.28   6.44     0.82
A1   4.87   6.22     0.78
B0   3.63   3.93     0.92
B1   3.14   3.26     0.96
===  =====  =======  =====

Internal nodes of the drawn gate, read from its extracted netlist beside the junction-annotated schematic of the drawn variant: wiring capacitance to the supplies and to every other net in fF, the largest of those couplings, and the drain and source area that the devices on the node carry.

====  ===========  ==========  ========  ================  ==============  ==================
Node  Supplies fF  Coupled fF  Total fF  Largest coupling  Area drawn um2  Area schematic um2
====  ===========  ==========  ========  ================  ==============  ==================
n1    0.51         1.66        2.17      h 0.67            0.786           0.358
q     0.11         0.93        1.03      n0 0.35           0.489           0.218
n0    0.42         1.36        1.78      q 0.35            0.748           0.358
r     0.35         0.71        1.07      A0 0.17           0.424           0.218
h     1.07         1.04        2.11      n1 0.67           0.685           0.353
p1a   0.01         0.02        0.03      A0 0.01           0.236           0.142
p1b   0.01         0.03        0.04      A1 0.02           0.358           0.142
p1c   0.01         0.02        0.02      B0 0.01           0.236           0.142
p0a   0.01         0.04        0.04      A0 0.02           0.358           0.142
p0b   0.01         0.06        0.07      r 0.02            0.633           0.142
p0c   0.00         0.03        0.03      r 0.01            0.236           0.142
====  ===========  ==========  ========  ================  ==============  ==================

Chosen: gated_one, the least cycle at tt with the bench's loads among the variants that pass every check within 28 columns.

Run with ngspice-45 on 2026-12-22.
