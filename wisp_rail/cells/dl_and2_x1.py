from . import direct

NAME = "dl_and2_x1"
COLUMNS = 26


def draw():
    return direct.draw(NAME, COLUMNS, shared="n0", single="n1")
