Parts to come
=============

These rules bind parts that are not built yet. Each part's own page takes them over when
it is built, and each stands in ``signoff/pending`` until then.

Characterisation tables
-----------------------

Tables are 5 by 5 for cells of up to 60 transistors, 4 by 4 for larger cells, and 3 by 3
for fa_dl_x1 and fa_dims_x1. The interpolation error and the time of one point were
measured on a full-adder schematic when the characteriser was built (the table study of
the characterisation page). The time of a point holds, but the 3 by 3 grid interpolates
with up to 16 % error, and the characteriser's quiet-edge and leakage runs take the
estimate to 33 minutes on 2 cores. The grid and the time of the full adders are settled
when fa_dl_x1 is drawn.

Adder Liberty and release
-------------------------

The Liberty of add4_dl and add4_dims is written from the leaf cells' Liberty by OpenSTA's
timing model writer, and its delays are compared with the adder bench. No release is cut
while ``signoff/pending`` holds a row, so the first release follows the last part above.
