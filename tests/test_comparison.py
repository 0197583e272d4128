from pathlib import Path

import pytest

from hilint import comparison, gitstate, kit, liberty
from conftest import ROOT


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


def arc(group_kind, kinds, related, values):
    """A group whose tables hold one value each, over a 2 x 2 grid."""
    group = liberty.Group(group_kind, [], 1, attributes={"related_pin": related})
    for kind, value in zip(kinds, values):
        table = liberty.Group(kind, ["table"], 1)
        table.complex = {"index_1": [["0.1, 0.2"]], "index_2": [["0.01, 0.02"]],
                         "values": [[f"{value}, {value}", f"{value}, {value}"]]}
        group.groups.append(table)
    return group


def timing(related, rise, fall):
    return arc("timing", ("cell_rise", "cell_fall"), related, (rise, fall))


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_slowest_arc_in_both_orders(order):
    arcs = [timing("A", 0.1, 0.4), timing("B", 0.3, 0.2)]
    pin = liberty.Group("pin", ["Y"], 1, groups=[arcs[order[0]], arcs[order[1]]])
    cell = liberty.Group("cell", ["nand_two"], 1, attributes={"area": "2"}, groups=[pin])
    area, rise, fall, on_grid = comparison.delays(cell, "case.lib", 0.1, 0.01)
    assert (area, rise, fall, on_grid) == (2.0, pytest.approx(300), pytest.approx(400), True)


# POWER
CASES = ROOT / "tests" / "cases" / "comparison"
POINT = (0.0966, 0.0234)


def case_cell(name, cell="one_arc"):
    path = CASES / name
    library = liberty.parse(path)
    return library.one("cell", cell), path, comparison.units(library, path)


def test_energy_by_hand():
    # u = (0.0966 - 0.05) / 0.1 = 0.466 and v = (0.0234 - 0.01) / 0.04 = 0.335, so the rise is
    # 2 * 0.534 * 0.665 + 6 * 0.466 * 0.665 + 4 * 0.534 * 0.335 + 10 * 0.466 * 0.335 = 4.84622 fJ
    # (table in pJ, 1 pF times 1 V squared), and the fall table is 1 fJ everywhere.
    cell, path, scale = case_cell("energy.lib")
    capacitance, leakage, rise, fall, on_grid = comparison.power(cell, path, scale, *POINT)
    assert capacitance == pytest.approx(2.0)
    assert leakage == pytest.approx(250.0)
    assert rise == pytest.approx(4.84622, rel=1e-6)
    assert fall == pytest.approx(1.0)
    assert not on_grid


def test_energy_follows_the_capacitance_unit():
    cell, path, scale = case_cell("energy_ff.lib")
    capacitance, _leakage, rise, fall, _on_grid = comparison.power(cell, path, scale, *POINT)
    assert (capacitance, rise, fall) == (pytest.approx(0.002), pytest.approx(0.00484622, rel=1e-6),
                                         pytest.approx(0.001))


def test_kit_units_are_read():
    kit_path = kit.stdcell_liberty(kit.corners()[0])
    assert comparison.units(liberty.parse(kit_path), kit_path) == {
        "capacitance": 1e3, "leakage": 1.0, "energy": 1e3}


def power_arc(related, rise, fall):
    return arc("internal_power", ("rise_power", "fall_power"), related, (rise, fall))


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_greatest_input_capacitance_and_energy_in_both_orders(order):
    inputs = [liberty.Group("pin", [name], 1, attributes={"direction": "input", "capacitance": value})
              for name, value in (("A", "0.002"), ("B", "0.005"))]
    arcs = [power_arc("A", 0.001, 0.004), power_arc("B", 0.003, 0.002)]
    output = liberty.Group("pin", ["Y"], 1, attributes={"direction": "output"}, groups=[arcs[order[0]], arcs[order[1]]])
    cell = liberty.Group("cell", ["nand_two"], 1, attributes={"cell_leakage_power": "7"},
                         groups=[inputs[order[0]], inputs[order[1]], output])
    scale = {"capacitance": 1e3, "leakage": 1.0, "energy": 1e3}
    capacitance, leakage, rise, fall, on_grid = comparison.power(cell, "case.lib", scale, 0.1, 0.01)
    assert (capacitance, leakage, rise, fall, on_grid) == (
        pytest.approx(5.0), 7.0, pytest.approx(3.0), pytest.approx(4.0), True)


def test_garbled_unit_fails():
    path = CASES / "garbled_unit.lib"
    with pytest.raises(liberty.LibertyError, match="voltage_unit '1 volt'"):
        comparison.units(liberty.parse(path), path)


def test_missing_leakage_fails():
    cell, path, scale = case_cell("energy.lib")
    del cell.attributes["cell_leakage_power"]
    with pytest.raises(liberty.LibertyError, match="one_arc has no cell_leakage_power"):
        comparison.power(cell, path, scale, *POINT)


def test_cell_without_internal_power_fails():
    cell, path, scale = case_cell("energy.lib")
    cell.one("pin", "Y").groups.clear()
    with pytest.raises(liberty.LibertyError, match="one_arc has no internal_power table"):
        comparison.power(cell, path, scale, *POINT)


def test_missing_library_fails():
    with pytest.raises(liberty.LibertyError, match="cannot read"):
        liberty.parse(CASES / "nowhere.lib")


def test_input_pin_power_is_left_out():
    # the kit gives some input pins a one-index internal_power table, which has no load to read at
    passive = liberty.Group("internal_power", [], 1, groups=[liberty.Group("rise_power", ["passive"], 1)])
    pin = liberty.Group("pin", ["A"], 1, attributes={"direction": "input"}, groups=[passive])
    output = liberty.Group("pin", ["Y"], 1, attributes={"direction": "output"}, groups=[power_arc("A", 0.001, 0.002)])
    cell = liberty.Group("cell", ["inverter"], 1, groups=[pin, output])
    assert [(related, pin_name) for related, pin_name, _ in liberty.energy_tables(cell, "case.lib")] == [("A", "Y")]


def test_select_pins_are_left_out_of_the_input_capacitance():
    # hidly_prog4's S1 holds more than A, and the kit peer has no select
    pins = [liberty.Group("pin", [name], 1, attributes={"direction": "input", "capacitance": value})
            for name, value in (("A", "0.003"), ("S0", "0.002"), ("S1", "0.004"))]
    output = liberty.Group("pin", ["X"], 1, attributes={"direction": "output"}, groups=[power_arc("A", 0.001, 0.002)])
    cell = liberty.Group("cell", ["hidly_prog4"], 1, attributes={"cell_leakage_power": "7"}, groups=[*pins, output])
    scale = {"capacitance": 1e3, "leakage": 1.0, "energy": 1e3}
    capacitance, *_ = comparison.power(cell, "case.lib", scale, 0.1, 0.01)
    assert capacitance == pytest.approx(3.0)


# THE RUN THAT MADE THE REPORT
def test_the_report_names_its_generator_inputs_and_commit(tmp_path, capsys):
    out = tmp_path / "kit_comparison.md"
    assert comparison.main(["--out", str(out)]) == 0
    first = out.read_text().splitlines()[0]
    ours = ", ".join(f"lib/{Path(corner['lib'][0]).name}" for corner in kit.corners())
    theirs = ", ".join(kit.stdcell_liberty(corner).name for corner in kit.corners())
    project = gitstate.describe(["doc/reports/kit_comparison.md"])
    assert first == (f"<!-- Written by hilint.comparison from {ours} and the kit's {theirs} at {project}; "
                     "`make kit-comparison` writes it again. -->")
    assert project.startswith("commit ") and "unknown" not in project
