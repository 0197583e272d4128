import json
import re

import pytest

from hilint import liberty
from conftest import ROOT

CASES = ROOT / "tests" / "cases" / "prog4"
OTHER_CASES = ROOT / "tests" / "cases" / "characterise"


def written(tmp_path, change=None):
    """The case results, changed by change(cell), written and parsed; the cell's group."""
    data = json.loads((CASES / "results.json").read_text())
    if change:
        change(data["cells"]["hidly_prog4"])
    source = tmp_path / "results.json"
    source.write_text(json.dumps(data))
    return liberty.parse(liberty.write(source, tmp_path)).one("cell", "hidly_prog4")


# WHEN STRINGS

@pytest.mark.parametrize("text, expected", [
    ("!S1&S0", {"S1": 0, "S0": 1}),
    ("S1&!S0", {"S1": 1, "S0": 0}),
    ("(!A0 * A1)", {"A0": 0, "A1": 1}),
    (" ! S1 & S0 ", {"S1": 0, "S0": 1}),
    ("A", {"A": 1}),
])
def test_when_is_read(text, expected):
    found = liberty.condition(text, "case")
    assert found == expected and list(found) == list(expected)


@pytest.mark.parametrize("text", ["!S1&&S0", "S1|S0", "!S1&", "", "S1&S1", "!(S1&S0)", "S1 S0", "!!S1"])
def test_garbled_when_fails(text):
    with pytest.raises(liberty.LibertyError, match=re.escape(f"case: cannot read when {text!r}")):
        liberty.condition(text, "case")


def test_when_on_a_pin_the_cell_lacks_fails():
    assert liberty.condition("!S1&S0", "case", ["A", "S0", "S1"]) == {"S1": 0, "S0": 1}
    with pytest.raises(liberty.LibertyError, match="cannot read when '!S1&S2'"):
        liberty.condition("!S1&S2", "case", ["A", "S0", "S1"])


# WRITER

def test_conditional_arcs_are_written_in_code_order(tmp_path):
    cell = written(tmp_path)
    timings = cell.one("pin", "X").all("timing")
    assert [(timing.attributes.get("when"), timing.attributes.get("sdf_cond")) for timing in timings] == [
        (None, None), ("!S1&!S0", "S1 == 1'b0 && S0 == 1'b0"), ("!S1&S0", "S1 == 1'b0 && S0 == 1'b1"),
        ("S1&!S0", "S1 == 1'b1 && S0 == 1'b0"), ("S1&S0", "S1 == 1'b1 && S0 == 1'b1")]
    # code c rises 0.20 + 0.02 c + 0.01 i + 0.10 j ns; the arc without a condition is code 3
    rises = [liberty.table(timing.one("cell_rise"), "case")[2][1][2] for timing in timings]
    assert rises == pytest.approx([0.47, 0.41, 0.43, 0.45, 0.47])
    powers = cell.one("pin", "X").all("internal_power")
    assert [power.attributes.get("when") for power in powers] == [None, "!S1&!S0", "!S1&S0", "S1&!S0", "S1&S0"]


def test_select_pins_carry_energy_per_state_and_without_a_condition(tmp_path):
    cell = written(tmp_path)
    groups = cell.one("pin", "S1").all("internal_power")
    assert [group.attributes.get("when") for group in groups] == ["!A&!S0", "!A&S0", "A&!S0", "A&S0", None]
    rise = groups[0].one("rise_power")
    assert rise.args == ["passive_energy_7"] and "index_2" not in rise.complex
    assert liberty.numbers(rise.complex["values"][0][0], "case", 1) == pytest.approx([-0.0026] * 3)
    assert cell.one("pin", "A").all("internal_power") == []


def test_the_table_of_slew_alone_is_declared_only_where_used(tmp_path):
    written(tmp_path)
    assert "power_lut_template (passive_energy_7)" in (tmp_path / "hilint_tt_1p20V_25C.lib").read_text()
    plain = liberty.write(OTHER_CASES / "leakage_two_states.json", tmp_path / "plain").read_text()
    assert "passive_energy_7" not in plain


@pytest.mark.parametrize("when", ["!S1&&S0", "S1|S0", "!S1&!S9"])
def test_garbled_when_in_the_results_fails(tmp_path, when):
    def garble(cell):
        cell["arcs"][2]["when"] = when
    with pytest.raises(liberty.LibertyError, match=f"cell hidly_prog4 arc A to X: cannot read when {when!r}"):
        written(tmp_path, garble)


# FAULTY RESULTS

def swap_sdf_cond(cell):
    cell["arcs"][2]["sdf_cond"] = "S1 == 1'b1 && S0 == 1'b0"


def drop_code_2(cell):
    del cell["arcs"][3]


def repeat_code_1(cell):
    cell["arcs"][3] = dict(cell["arcs"][2])


def drop_unconditional(cell):
    del cell["arcs"][0]


def narrow_code_0(cell):
    cell["arcs"][1]["when"], cell["arcs"][1]["sdf_cond"] = "!S1", "S1 == 1'b0"


def garble_select_when(cell):
    cell["pins"]["S0"]["internal_power"][1]["when"] = "!A|S1"


@pytest.mark.parametrize("change, message", [
    (swap_sdf_cond, "sdf_cond .* is not that of when '!S1&S0'"),
    (drop_code_2, "A to X has 0 arcs when S1&!S0, not one"),
    (repeat_code_1, "A to X has 2 arcs when !S1&S0, not one"),
    (drop_unconditional, "A to X has conditional arcs and none without a condition"),
    (narrow_code_0, "has conditions on S1 and on S1, S0"),
    (garble_select_when, "pin S0 internal_power: cannot read when '!A|S1'"),
])
def test_faulty_results_fail(tmp_path, change, message):
    with pytest.raises(liberty.LibertyError, match=message):
        written(tmp_path, change)
