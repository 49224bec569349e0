from . import c2_x1, dl_and2_x1, dl_xor2_x1, iso_spc_x1

DRAWN = {module.NAME: module for module in (c2_x1, dl_and2_x1, dl_xor2_x1, iso_spc_x1)}
