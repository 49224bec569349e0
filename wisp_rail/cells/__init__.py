from . import c2_x1

DRAWN = {c2_x1.NAME: c2_x1}
