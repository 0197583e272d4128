import json

import pytest

from cells import hidly_hold_x1, hold
from cells.hold import Stage, Unit
from conftest import ROOT
from hilint import hold_study, kit, lef, liberty, spec as spec_module
from hilint.characterise import CharacteriseError

SPEC = spec_module.load(ROOT / "template" / "hilint11t.yaml")
FAST = Stage(wn=0.80, wp=1.20, length=0.18)


# WIDTH OF THE CHAIN

def test_width_by_hand():
    # pad 0.15 + 0.07 + 0.15 = 0.37, to the Activ 0.08 + 0.18 - 0.07 = 0.19, the unit
    # 0.34 + 1.05 + 0.41 + 0.18 + 0.34 = 2.32, the ring 0.33 + 0.15: 3.36 um, seven sites
    units = [Unit(Stage(0.30, 1.10, 1.05), FAST)]
    assert hold.required_width(SPEC, units) == pytest.approx(3.36)
    assert hold_study.sites(SPEC, units) == 7


def test_one_grid_step_longer_needs_a_site_more():
    assert hold_study.sites(SPEC, [Unit(Stage(0.30, 1.10, 1.055), FAST)]) == 8


def test_draw_refuses_too_few_sites():
    with pytest.raises(ValueError, match="more than 6 sites"):
        hold.draw(SPEC, "too_narrow", 6, hidly_hold_x1.UNITS)


def test_cells_take_the_least_sites():
    for cell in ("hidly_hold_x1", "hidly_hold_x2"):
        assert hold_study.own_candidate(cell, hold_study.candidates(), SPEC)


def test_a_cell_wider_than_it_needs_fails(monkeypatch):
    monkeypatch.setattr(hidly_hold_x1, "SITES", 8)
    with pytest.raises(CharacteriseError, match="8 sites, where the chain needs 7"):
        hold_study.own_candidate("hidly_hold_x1", hold_study.candidates(), SPEC)


# SCHEMATIC OF A CANDIDATE

def test_schematic_of_two_units(tmp_path):
    units = [Unit(Stage(0.30, 1.20, 0.40), FAST), Unit(Stage(0.30, 1.20, 0.40), Stage(0.80, 1.20, 0.13, 2))]
    path = tmp_path / "four.cdl"
    path.write_text(hold_study.schematic("four", units))
    assert lef.read_pininfo(path, "four") == (["A", "X", "VDD", "VSS"],
                                              {"A": "INPUT", "X": "OUTPUT", "VDD": "INOUT", "VSS": "INOUT"})
    devices = [line.split() for line in path.read_text().splitlines() if line.startswith("M")]
    assert len(devices) == 10
    gates_to_drains = {(device[2], device[1]) for device in devices}
    assert gates_to_drains == {("A", "n1"), ("n1", "n2"), ("n2", "n3"), ("n3", "X")}
    assert devices[0][6:8] == ["w=0.30u", "l=0.40u"]


# LEAST AREA IN THE WINDOW

def row(name, area, rise, fall):
    return {"name": name, "area_um2": area, "rise_ps": rise, "fall_ps": fall}


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_least_area_in_both_orders(order):
    rows = [row("small", 15.5, 450, 440), row("large", 17.7, 470, 480)]
    assert hold_study.best([rows[order[0]], rows[order[1]]], 463.6, 480.2)["name"] == "small"


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_equal_areas_take_the_slower_rise_in_both_orders(order):
    rows = [row("fast", 15.5, 420, 440), row("slow", 15.5, 450, 430)]
    assert hold_study.best([rows[order[0]], rows[order[1]]], 463.6, 480.2)["name"] == "slow"


@pytest.mark.parametrize("rise, fall, inside", [
    (500.1, 400, False), (499.9, 400, True),      # 25 % over 400 ps is 500 ps
    (299.9, 400, False), (300.1, 400, True),      # and 25 % under it 300 ps
    (400, 500.1, False), (400, 299.9, False),     # the fall has the same window
])
def test_window_edges(rise, fall, inside):
    found = hold_study.best([row("edge", 15.5, rise, fall)], 400, 400)
    assert (found is not None) == inside


def test_a_small_cell_outside_the_window_is_passed_over():
    rows = [row("small_fast", 13.3, 250, 240), row("large", 17.7, 470, 480)]
    assert hold_study.best(rows, 463.6, 480.2)["name"] == "large"


def test_no_row_in_the_window():
    assert hold_study.best([row("fast", 13.3, 250, 240)], 463.6, 480.2) is None


# THE KIT CELL AT THE DATASHEET POINT

def test_kit_point_at_tt():
    slew, load, rise, fall = hold_study.kit_point(kit.corner("tt"))
    assert (slew, load) == (0.0966, 0.0234)
    assert (rise, fall) == (pytest.approx(463.611), pytest.approx(480.173))


def test_kit_point_needs_the_kit(monkeypatch):
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(kit.KitError, match="PDK_ROOT is not set"):
        hold_study.kit_point(kit.corner("tt"))


# THE COMMITTED TABLE AGAINST THE COMMITTED LIBERTY

def test_chosen_candidates_agree_with_the_typical_liberty():
    # The study and the characteriser run the same deck on the same extraction at
    # each cell's own second load index, so a stale table shows as a difference.
    data = json.loads(hold_study.OUT.read_text())
    lib_path = ROOT / "lib" / "hilint_tt_1p20V_25C.lib"
    library = liberty.parse(lib_path)
    for name, rows in data["cells"].items():
        [chosen] = [row for row in rows if row["chosen"]]
        cell = library.one("cell", name)
        [(_, _, tables)] = liberty.delay_tables(cell, lib_path)
        index_1, index_2, rise = tables["cell_rise"]
        assert index_2[1] * 1000 == pytest.approx(chosen["load_ff"])
        assert rise[1][1] * 1000 == pytest.approx(chosen["rise_ps"], abs=0.1)
        assert tables["cell_fall"][2][1][1] * 1000 == pytest.approx(chosen["fall_ps"], abs=0.1)
        capacitance = float(cell.one("pin", "A").attributes["capacitance"]) * 1000
        assert capacitance == pytest.approx(chosen["input_ff"], abs=0.01)
