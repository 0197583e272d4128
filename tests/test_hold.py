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


def test_narrow_input_width_by_hand():
    # a 0.15 um device widens to 0.30 um at its drain contact, and the step keeps
    # 0.07 from the gate: 0.07 + 0.16 + 0.14 = 0.37 to the gate, then
    # 0.30 + 0.41 + 0.40 + 0.34, so 0.56 + 1.82 + 0.48 = 2.86 um, six sites
    units = [Unit(Stage(0.15, 0.15, 0.30, p_length=0.25), Stage(0.80, 1.20, 0.40))]
    assert hold.required_width(SPEC, units) == pytest.approx(2.86)
    assert hold_study.sites(SPEC, units) == 6
    assert hold_study.sites(SPEC, [Unit(Stage(0.15, 0.15, 0.325, p_length=0.25), Stage(0.80, 1.20, 0.40))]) == 7


def test_a_narrow_output_stage_is_refused():
    with pytest.raises(ValueError, match="narrower than a contact"):
        hold.required_width(SPEC, [Unit(Stage(0.15, 0.15, 0.30), Stage(0.15, 1.20, 0.40))])


def test_one_grid_step_longer_needs_a_site_more():
    assert hold_study.sites(SPEC, [Unit(Stage(0.30, 1.10, 1.055), FAST)]) == 8


def test_draw_refuses_too_few_sites():
    with pytest.raises(ValueError, match="more than 5 sites"):
        hold.draw(SPEC, "too_narrow", 5, hidly_hold_x1.UNITS)


def test_cells_take_the_least_sites():
    for cell in ("hidly_hold_x1", "hidly_hold_x2"):
        assert hold_study.own_candidate(cell, hold_study.candidates(), SPEC)


def test_a_cell_wider_than_it_needs_fails(monkeypatch):
    monkeypatch.setattr(hidly_hold_x1, "SITES", 7)
    with pytest.raises(CharacteriseError, match="7 sites, where the chain needs 6"):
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

LIMIT = 3.0


def row(name, area, rise, fall, input_ff=2.0):
    return {"name": name, "area_um2": area, "rise_ps": rise, "fall_ps": fall, "input_ff": input_ff}


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_least_area_in_both_orders(order):
    rows = [row("small", 15.5, 450, 440), row("large", 17.7, 470, 480)]
    assert hold_study.best([rows[order[0]], rows[order[1]]], 463.6, 480.2, LIMIT)["name"] == "small"


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_equal_areas_take_the_slower_rise_in_both_orders(order):
    rows = [row("fast", 15.5, 420, 440), row("slow", 15.5, 450, 430)]
    assert hold_study.best([rows[order[0]], rows[order[1]]], 463.6, 480.2, LIMIT)["name"] == "slow"


@pytest.mark.parametrize("rise, fall, inside", [
    (500.1, 400, False), (499.9, 400, True),      # 25 % over 400 ps is 500 ps
    (299.9, 400, False), (300.1, 400, True),      # and 25 % under it 300 ps
    (400, 500.1, False), (400, 299.9, False),     # the fall has the same window
])
def test_window_edges(rise, fall, inside):
    found = hold_study.best([row("edge", 15.5, rise, fall)], 400, 400, LIMIT)
    assert (found is not None) == inside


def test_a_small_cell_outside_the_window_is_passed_over():
    rows = [row("small_fast", 13.3, 250, 240), row("large", 17.7, 470, 480)]
    assert hold_study.best(rows, 463.6, 480.2, LIMIT)["name"] == "large"


@pytest.mark.parametrize("input_ff, inside", [(3.01, False), (2.99, True), (3.0, True)])
def test_input_limit_edges(input_ff, inside):
    found = hold_study.best([row("edge", 15.5, 450, 470, input_ff)], 463.6, 480.2, LIMIT)
    assert (found is not None) == inside


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_a_small_cell_over_the_input_limit_is_passed_over_in_both_orders(order):
    rows = [row("small_heavy", 15.5, 450, 470, 15.5), row("large_light", 17.7, 450, 470, 2.8)]
    assert hold_study.best([rows[order[0]], rows[order[1]]], 463.6, 480.2, LIMIT)["name"] == "large_light"


def test_input_limits_from_the_configuration():
    assert hold_study.input_limits() == {"hidly_hold_x1": 3.0, "hidly_hold_x2": 3.0}


def test_input_limits_of_a_garbled_configuration(tmp_path):
    path = tmp_path / "garbled.toml"
    path.write_text("[[spec]\nname = ")
    with pytest.raises(CharacteriseError, match="cannot read"):
        hold_study.input_limits(path)


def test_input_limit_row_without_a_max(tmp_path):
    path = tmp_path / "no_max.toml"
    path.write_text('[[spec]]\nname = "input_cap_x"\nfigure = "input_cap.x_ff"\nmin = 0.1\n')
    with pytest.raises(CharacteriseError, match="has no max"):
        hold_study.input_limits(path)


def chosen(name, area, rise, fall, input_ff=2.0):
    return {**row(name, area, rise, fall, input_ff), "chosen": True}


def test_judge_passes_the_least_area():
    hold_study.judge("cell", [chosen("own", 13.3, 450, 550), row("large", 15.5, 460, 480)], 463.6, 480.2, LIMIT)


def test_judge_fails_own_sizes_over_the_input_limit():
    rows = [chosen("own", 13.3, 450, 550, 3.05), row("large", 15.5, 460, 480)]
    with pytest.raises(CharacteriseError, match="over 3.0 fF"):
        hold_study.judge("cell", rows, 463.6, 480.2, LIMIT)


def test_judge_fails_a_smaller_candidate_in_the_window():
    rows = [chosen("own", 15.5, 450, 480), row("small", 13.3, 450, 480)]
    with pytest.raises(CharacteriseError, match="candidate small meets the window in 13.3"):
        hold_study.judge("cell", rows, 463.6, 480.2, LIMIT)


def test_judge_fails_when_no_candidate_meets_the_limit():
    with pytest.raises(CharacteriseError, match="no cell candidate"):
        hold_study.judge("cell", [chosen("own", 13.3, 450, 480, 15.5)], 463.6, 480.2, LIMIT)


def test_no_row_in_the_window():
    assert hold_study.best([row("fast", 13.3, 250, 240)], 463.6, 480.2, LIMIT) is None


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
