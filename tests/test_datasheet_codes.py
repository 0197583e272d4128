import json

import pytest

from hilint import datasheet, liberty
from hilint.library import CELLS
from conftest import ROOT

CASES = ROOT / "tests" / "cases" / "prog4"
INDEX = ([0.1, 0.2], [0.01, 0.02])


# LEAST STEP BETWEEN CODES

def tables(*codes):
    """{code: {"cell_rise": table}} from 2 x 2 rows in ns."""
    return {number: {"cell_rise": (*INDEX, rows)} for number, rows in enumerate(codes)}


BASE = [[0.30, 0.40], [0.35, 0.45]]


def shifted(rows, step, at=None, other=0.05):
    """rows plus other everywhere, and plus step at one point."""
    return [[value + (step if (i, j) == at else other) for j, value in enumerate(row)] for i, row in enumerate(rows)]


@pytest.mark.parametrize("step, misses", [(-0.001, 1), (0.0, 1), (0.001, 0)])
def test_a_step_just_past_zero(step, misses):
    upper = shifted(BASE, step, at=(1, 0))
    (found,) = datasheet.least_steps(tables(BASE, upper), "cell_rise")
    assert (found.low, found.slew, found.load) == (0, 0.2, 0.01)
    assert found.least == pytest.approx(step, abs=1e-12)
    assert len(found.misses) == misses
    if misses:
        assert found.misses[0][:2] == (0.2, 0.01) and found.misses[0][2] == pytest.approx(step, abs=1e-12)


@pytest.mark.parametrize("order", [1, -1])
def test_least_step_of_each_pair_with_unequal_tables_in_both_orders(order):
    # code 0 to 1 steps least at (0.1, 0.02) by 0.01 ns, code 1 to 2 at (0.2, 0.01) by -0.02 ns
    middle = shifted(BASE, 0.01, at=(0, 1))
    upper = shifted(middle, -0.02, at=(1, 0))
    codes = tables(BASE, middle, upper)
    codes = dict(list(codes.items())[::order])
    first, second = datasheet.least_steps(codes, "cell_rise")
    assert (first.low, first.slew, first.load, first.misses) == (0, 0.1, 0.02, [])
    assert first.least == pytest.approx(0.01)
    assert (second.low, second.slew, second.load) == (1, 0.2, 0.01)
    assert second.least == pytest.approx(-0.02)
    assert [(slew, load) for slew, load, _ in second.misses] == [(0.2, 0.01)]


def test_a_missing_code_fails():
    codes = tables(BASE, shifted(BASE, 0.05), shifted(BASE, 0.1))
    del codes[1]
    with pytest.raises(datasheet.DatasheetError, match="codes 0, 2 are not 0 to a last code"):
        datasheet.least_steps(codes, "cell_rise")
    with pytest.raises(datasheet.DatasheetError, match="codes 0 are not"):
        datasheet.least_steps(tables(BASE), "cell_rise")


def test_codes_on_other_indices_fail():
    codes = tables(BASE, shifted(BASE, 0.05))
    codes[1]["cell_rise"] = ([0.1, 0.3], [0.01, 0.02], codes[1]["cell_rise"][2])
    with pytest.raises(datasheet.DatasheetError, match="cell_rise of codes 0 and 1 have different indices"):
        datasheet.least_steps(codes, "cell_rise")


# CODES FROM THE LIBERTY

@pytest.fixture
def case_sources(tmp_path):
    """Liberty at tt from the case results, and at ss the same 1.5 times slower with code 2 falling
    faster than code 1 at slew 174 ps and load 1 fF."""
    data = json.loads((CASES / "results.json").read_text())
    (tmp_path / "tt.json").write_text(json.dumps(data))
    data["library"], data["corner"] = "hilint_ss_1p08V_125C", {"name": "ss", "vdd": 1.08, "temp": 125}
    for arc in data["cells"]["hidly_prog4"]["arcs"]:
        for kind in ("cell_rise", "cell_fall"):
            arc[kind] = [[round(value * 1.5, 6) for value in row] for row in arc[kind]]
    data["cells"]["hidly_prog4"]["arcs"][3]["cell_fall"][2][0] = 0.55
    (tmp_path / "ss.json").write_text(json.dumps(data))
    for corner in ("tt", "ss"):
        liberty.write(tmp_path / f"{corner}.json", tmp_path / "lib")
    (tmp_path / "report.json").write_text(json.dumps({"figures": {"hidly_prog4.area_um2": 28.8}}))
    return datasheet.gather(tmp_path / "lib", tmp_path / "report.json", tmp_path / "candidates.json")


def test_code_tables_are_read_by_their_when(case_sources):
    ours = case_sources.corners[0][1]
    codes = datasheet.code_tables(ours, datasheet.find_cell(ours, "hidly_prog4"), ["S1", "S0"])
    assert list(codes) == [0, 1, 2, 3]
    assert [codes[number]["cell_rise"][2][1][1] for number in codes] == pytest.approx([0.31, 0.33, 0.35, 0.37])


def test_code_tables_with_a_missing_or_other_state_fail(case_sources, tmp_path):
    ours = case_sources.corners[0][1]
    group = datasheet.find_cell(ours, "hidly_prog4")
    with pytest.raises(datasheet.DatasheetError, match="when '!S1&!S0' is not a state of S1, S0, A"):
        datasheet.code_tables(ours, group, ["S1", "S0", "A"])
    timing = [arc for arc in group.one("pin", "X").all("timing") if arc.attributes.get("when") == "S1&!S0"][0]
    timing.attributes["when"] = "!S1&S0"
    with pytest.raises(datasheet.DatasheetError, match="two arcs for code 1"):
        datasheet.code_tables(ours, group, ["S1", "S0"])
    timing.attributes["when"] = "S1&&!S0"
    with pytest.raises(liberty.LibertyError, match="cannot read when 'S1&&!S0'"):
        datasheet.code_tables(ours, group, ["S1", "S0"])
    group.one("pin", "X").groups.remove(timing)
    with pytest.raises(datasheet.DatasheetError, match="no arc for code 2"):
        datasheet.code_tables(ours, group, ["S1", "S0"])


def test_code_is_counted_from_the_first_name():
    assert datasheet.code({"S1": 1, "S0": 0}, ["S1", "S0"]) == 2
    assert datasheet.formula(["S1", "S0"]) == "2*S1 + S0"
    assert datasheet.formula(["S2", "S1", "S0"]) == "4*S2 + 2*S1 + S0"


# DATASHEET

def test_prog4_datasheet_by_hand(case_sources):
    text = datasheet.render("hidly_prog4", case_sources)
    assert "The select pins S1 and S0 set the code 2*S1 + S0," in text
    # code c: 0.31 + 0.02 c ns on the rise and 0.41 + 0.05 c on the fall at tt, over 28.8 um2
    assert "| tt | hidly_prog4 | 0 | 28.8000 | 310.0 | 410.0 |  |  | 10.8 | 14.2 |" in text
    assert "| tt | hidly_prog4 | 1 | 28.8000 | 330.0 | 460.0 | +20.0 | +50.0 | 11.5 | 16.0 |" in text
    assert "| tt | sg13g2_dlygate4sd3_1 |  | 16.3296 | 463.6 | 480.2 |  |  | 28.4 | 29.4 |" in text
    # 1.5 times slower at ss: 0.35 x 1.5 = 525 ps and 0.51 x 1.5 = 765 ps for code 2
    assert "| ss | hidly_prog4 | 2 | 28.8000 | 525.0 | 765.0 | +30.0 | +75.0 | 18.2 | 26.6 |" in text
    assert "| ss | sg13g2_dlygate4sd3_1 |  | 16.3296 | 708.6 | 737.9 |  |  | 43.4 | 45.2 |" in text
    # code 1 falls in 0.37 x 1.5 = 0.555 ns at slew 174 ps and 1 fF, code 2 in 0.55 ns
    assert "| ss | cell_fall | 1 to 2 | -5.0 | 174 | 1 | 1 |" in text
    assert "| ss | cell_fall | 2 to 3 | 75.0 |" in text
    assert "| tt | cell_rise | 0 to 1 | 20.0 |" in text
    assert "One step is not positive, so the delay does not grow with the code at every point." in text
    assert "with sg13g2_dlygate4sd3_1 from the kit's Liberty files dashed beside it" in text


def test_prog4_delay_plot_has_a_row_per_corner(case_sources, tmp_path):
    first, second = tmp_path / "first.png", tmp_path / "second.png"
    datasheet.plot_delays("hidly_prog4", case_sources, first)
    datasheet.plot_delays("hidly_prog4", case_sources, second)
    assert first.read_bytes().startswith(b"\x89PNG") and first.read_bytes() == second.read_bytes()


def test_prog4_has_the_kit_delay_cell_beside_it():
    assert datasheet.peer("hidly_prog4") == "sg13g2_dlygate4sd3_1"


def test_default_datasheets_are_the_library_cells_with_arcs():
    found = set(datasheet.with_arcs())
    assert {"inv_x1", "buf_x4", "hidly_hold_x1", "hidly_hold_x2"} <= found
    assert not found & {"tie_hi", "tie_lo", "tap", "fill_x1", "fill_x2"}
    # hidly_prog4 waits for its layout
    assert ("hidly_prog4" in found) == ("hidly_prog4" in CELLS)
