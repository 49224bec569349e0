from . import direct

NAME = "dl_xor2_x1"
# the drawing needs 24 columns; at 24 and 25 the abutment array meets an LVTN corner between rows
# (LVTN reaches the ground rail along every lvt slice and no kit cell has it), at 26 it does not
COLUMNS = 24


def draw():
    return direct.draw(NAME, COLUMNS, shared="n1", single="n0")
