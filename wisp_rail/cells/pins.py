from ..frame import PIN_PITCH_X, PIN_X0, pin_points
from ..rules import rule, snap


class PinError(ValueError):
    pass


def signal(drawing, name, box, columns, layer="li1"):
    """A signal pin: the li1 shape as a pin, labelled at a point of the pin grid that it covers."""
    points = [(x, y) for x, y in pin_points(columns) if box.contains(x, y)]
    if not points:
        raise PinError(f"pin {name} at ({box.x0}, {box.y0}; {box.x1}, {box.y1}) covers no point of the pin grid")
    drawing.box(f"{layer}.pin", box)
    x, y = min(points, key=lambda point: (abs(point[0] - box.cx) + abs(point[1] - box.cy)))
    drawing.label(f"{layer}.label", name, x, y)
    return x, y


def grid_columns(columns):
    return [snap(PIN_X0 + PIN_PITCH_X * i) for i in range(columns)]


def nearest_column(x, columns):
    return min(grid_columns(columns), key=lambda column: abs(column - x))


def aligned(least, reach, columns):
    """The smallest centre at or right of least whose span of +-reach covers a pin grid column."""
    for column in grid_columns(columns):
        if column + reach >= least - 1e-9:
            return snap(max(least, column - reach))
    raise PinError(f"no pin grid column lies right of {least} um in {columns} columns")


def gate_pin(drawing, licon, columns, y):
    """li1 over a gate contact, widened to an mcon's room on the nearest pin column and raised to y."""
    half, reach = rule("mcon.size") / 2, rule("li1.licon_enclosure_one_way")
    column = nearest_column(licon.cx, columns)
    return drawing.rect("li1", snap(min(licon.x0 - reach, column - half)), licon.y0,
                        snap(max(licon.x1 + reach, column + half)), snap(max(licon.y1, y + half)))
