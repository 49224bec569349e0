from . import direct

NAME = "dl_xor2_x1"
COLUMNS = 26


def draw():
    return direct.draw(NAME, COLUMNS, shared="n1", single="n0")
