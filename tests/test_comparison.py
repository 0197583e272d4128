import pytest

from hilint import comparison, liberty


def test_interpolation_by_hand():
    # u = v = 0.5, so the mean of the four corners: (1 + 3 + 2 + 6) / 4 = 3
    value, on_grid = comparison.interpolate([0.0, 1.0], [0.0, 2.0], [[1.0, 3.0], [2.0, 6.0]], 0.5, 1.0)
    assert value == pytest.approx(3.0)
    assert not on_grid


def test_interpolation_on_the_grid_is_the_entry():
    value, on_grid = comparison.interpolate([0.0, 1.0, 2.0], [0.0, 2.0], [[1, 3], [2, 6], [5, 9]], 2.0, 2.0)
    assert (value, on_grid) == (9, True)


def test_interpolation_outside_the_table_fails():
    with pytest.raises(liberty.LibertyError, match="load 2.5 lies outside"):
        comparison.interpolate([0.0, 1.0], [0.0, 2.0], [[1, 3], [2, 6]], 0.5, 2.5)


def timing(related, rise, fall):
    group = liberty.Group("timing", [], 1, attributes={"related_pin": related})
    for kind, value in (("cell_rise", rise), ("cell_fall", fall)):
        table = liberty.Group(kind, ["delay"], 1)
        table.complex = {"index_1": [["0.1, 0.2"]], "index_2": [["0.01, 0.02"]],
                         "values": [[f"{value}, {value}", f"{value}, {value}"]]}
        group.groups.append(table)
    return group


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_slowest_arc_in_both_orders(order):
    arcs = [timing("A", 0.1, 0.4), timing("B", 0.3, 0.2)]
    pin = liberty.Group("pin", ["Y"], 1, groups=[arcs[order[0]], arcs[order[1]]])
    cell = liberty.Group("cell", ["nand_two"], 1, attributes={"area": "2"}, groups=[pin])
    area, rise, fall, on_grid = comparison.delays(cell, "case.lib", 0.1, 0.01)
    assert (area, rise, fall, on_grid) == (2.0, pytest.approx(300), pytest.approx(400), True)
