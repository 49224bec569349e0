from types import SimpleNamespace

import pytest

from wisp_rail.characterise.conditions import Table
from wisp_rail.studies.grid import bilinear, worst_arc, worst_error


def test_bilinear_lookup():
    slews, loads = [0.0, 1.0], [0.0, 2.0]
    values = [[1.0, 3.0], [2.0, 6.0]]
    assert bilinear(slews, loads, values, 0.0, 2.0) == 3.0
    assert bilinear(slews, loads, values, 0.5, 1.0) == pytest.approx((1 + 3 + 2 + 6) / 4)
    with pytest.raises(ValueError, match="outside"):
        bilinear(slews, loads, values, 1.01, 1.0)
    with pytest.raises(ValueError, match="increase"):
        bilinear([1.0, 0.0], loads, values, 0.5, 1.0)


def flat_table(bumps):
    table = Table((0.0, 1.0, 2.0, 3.0, 4.0), (0.0, 1.0, 2.0, 3.0, 4.0))
    values = [[10.0 for _ in range(5)] for _ in range(5)]
    for (i, j), bump in bumps.items():
        values[i][j] += bump
    return table, values


@pytest.mark.parametrize("first, second", [(0.5, 2.0), (2.0, 0.5)])
def test_worst_interpolation_error_in_both_orders(first, second):
    table, values = flat_table({(1, 1): first, (3, 3): second})
    error, share, point = worst_error(table, values, (0, 2, 4))
    assert point == ((1.0, 1.0) if first > second else (3.0, 3.0))
    assert error == pytest.approx(-max(first, second))
    assert share == pytest.approx(max(first, second) / (10 + max(first, second)))


@pytest.mark.parametrize("order", [0, 1])
def test_worst_arc_in_both_orders(order):
    table, mild = flat_table({(1, 1): 0.1})
    _, rough = flat_table({(1, 3): 1.0})
    items = [SimpleNamespace(arc="mild", delay=mild), SimpleNamespace(arc="rough", delay=rough)]
    if order:
        items.reverse()
    assert worst_arc(items, "delay", table, (0, 2, 4))[1] == "rough"
    with pytest.raises(ValueError):
        worst_arc([], "delay", table, (0, 2, 4))
