import json

import pytest

from hilint import characterise, kit, lef, liberty
from conftest import ROOT

CASES = ROOT / "tests" / "cases" / "prog4"
CDL = ROOT / "cells" / "cdl" / "hidly_prog4.cdl"
INPUTS = ["A", "S0", "S1"]


# CODES AND SELECT STATES

def test_codes_count_from_the_first_name():
    found = characterise.codes(["S1", "S0"])
    assert [characterise.when(state) for state in found] == ["!S1&!S0", "!S1&S0", "S1&!S0", "S1&S0"]
    assert [liberty.sdf_condition(state) for state in found][1] == "S1 == 1'b0 && S0 == 1'b1"


def test_each_select_moves_alone_in_every_state_of_the_others():
    found = characterise.arcs({"X": "A"}, INPUTS)
    states = characterise.select_states("hidly_prog4", {"X": "A"}, INPUTS, found)
    assert [(pin, output, characterise.when(side)) for pin, output, side in states] == [
        ("S1", "X", "!A&!S0"), ("S1", "X", "!A&S0"), ("S1", "X", "A&!S0"), ("S1", "X", "A&S0"),
        ("S0", "X", "!A&!S1"), ("S0", "X", "!A&S1"), ("S0", "X", "A&!S1"), ("S0", "X", "A&S1"),
    ]


def test_a_cell_without_conditions_has_no_select_runs():
    assert characterise.select_states("inv_x1", {"Y": "!A"}, ["A"], characterise.arcs({"Y": "!A"}, ["A"])) == []


def test_a_select_that_moves_the_output_fails():
    found = characterise.arcs({"X": "A&S0"}, INPUTS)
    with pytest.raises(characterise.CharacteriseError, match="select S0 moves an output"):
        characterise.select_states("hidly_prog4", {"X": "A&S0"}, INPUTS, found)


def test_a_select_that_is_no_input_fails():
    with pytest.raises(characterise.CharacteriseError, match="select S1 is no input"):
        characterise.select_states("hidly_prog4", {"X": "A"}, ["A", "S0"], characterise.arcs({"X": "A"}, ["A", "S0"]))


# TABLES PER CODE
# One slew and two loads. At the first load code 2 is the slowest, at the second code 1.

DELAYS = {
    (0, 0): {(0, 0): 100, (0, 1): 120, (1, 0): 150, (1, 1): 140},
    (0, 1): {(0, 0): 200, (0, 1): 260, (1, 0): 250, (1, 1): 255},
}


def runs(delays, order=1):
    """{(i, j): [(side, figures)]} with the side state's own delay (ps) at each point."""
    table = {}
    for point, by_state in delays.items():
        candidates = []
        for (s1, s0), picoseconds in by_state.items():
            figures = {"delay": picoseconds * 1e-12, "transition": picoseconds * 1e-13, "energy": picoseconds * 1e-17}
            candidates.append(({"S0": s0, "S1": s1}, figures))
        table[point] = candidates[::order]
    return table


@pytest.mark.parametrize("order", [1, -1])
def test_each_code_and_the_slowest_in_both_orders(order):
    table = runs(DELAYS, order)
    unconditional = characterise.direction_tables(table, [0.1], [0.01, 0.02], "rise", None, "case")
    assert unconditional["cell_rise"] == [[pytest.approx(0.150), pytest.approx(0.260)]]
    assert unconditional["rise_transition"] == [[pytest.approx(0.0150), pytest.approx(0.0260)]]
    assert unconditional["rise_power"] == [[pytest.approx(0.0015), pytest.approx(0.0026)]]
    for state in characterise.codes(["S1", "S0"]):
        found = characterise.direction_tables(table, [0.1], [0.01, 0.02], "rise", state, "case")
        expected = [DELAYS[point][state["S1"], state["S0"]] / 1000 for point in ((0, 0), (0, 1))]
        assert found["cell_rise"] == [pytest.approx(expected)]


@pytest.mark.parametrize("order", [1, -1])
def test_a_code_takes_its_slowest_side_state_in_both_orders(order):
    # B is a side input that the code leaves free: code S0 = 1 holds 130 and 170 ps
    candidates = [({"B": 0, "S0": 1}, {"delay": 130e-12, "transition": 0, "energy": 0}),
                  ({"B": 1, "S0": 1}, {"delay": 170e-12, "transition": 0, "energy": 0}),
                  ({"B": 1, "S0": 0}, {"delay": 190e-12, "transition": 0, "energy": 0})]
    found = characterise.direction_tables({(0, 0): candidates[::order]}, [0.1], [0.01], "fall", {"S0": 1}, "case")
    assert found["cell_fall"] == [[pytest.approx(0.170)]]


def test_a_select_state_missing_from_the_runs_fails():
    table = runs(DELAYS)
    table[0, 1] = [(side, figures) for side, figures in table[0, 1] if side != {"S0": 0, "S1": 1}]
    characterise.direction_tables(table, [0.1], [0.01, 0.02], "rise", {"S1": 1, "S0": 1}, "case")
    with pytest.raises(characterise.CharacteriseError,
                       match=r"case: no run when S1&!S0 at slew 0.1 ns, load 0.02 pF"):
        characterise.direction_tables(table, [0.1], [0.01, 0.02], "rise", {"S1": 1, "S0": 0}, "case")


def test_a_point_with_no_run_at_all_fails():
    with pytest.raises(characterise.CharacteriseError, match="case: no run at all at slew 0.1 ns, load 0.02 pF"):
        characterise.direction_tables({(0, 0): runs(DELAYS)[0, 0]}, [0.1], [0.01, 0.02], "rise", None, "case")


# SELECT ENERGY

def select_measures(vend=0.0):
    return {"r_qdd": 1.1e-15, "r_qin": -2.2e-15, "r_idd": -1e-9, "r_vend": vend,
            "f_qdd": -1.2e-15, "f_qin": 2.3e-15, "f_idd": -1e-9, "f_vend": vend, "end": 1e-9 + characterise.START}


def test_select_energy_by_hand():
    # rise: -1.2 V x 1.1 fC = -1.32 fJ, less leakage 1.2 V x 1 nA x 1 ns = 1.2e-18 J
    figures = characterise.select_figures(select_measures(), "r", 1.2, False, -1e-9, "case")
    assert figures["energy"] == pytest.approx(-1.3212e-15)
    assert figures["charge"] == pytest.approx(2.2e-15)
    assert characterise.select_figures(select_measures(), "f", 1.2, False, -1e-9, "case")["energy"] == pytest.approx(1.4388e-15)


def test_select_that_disturbs_the_output_fails():
    characterise.select_figures(select_measures(vend=0.0119), "r", 1.2, False, -1e-9, "case")
    with pytest.raises(characterise.CharacteriseError, match="case: output at 0.0121 V, not settled at the 0 V rail"):
        characterise.select_figures(select_measures(vend=0.0121), "r", 1.2, False, -1e-9, "case")


def test_select_power_is_each_state_then_the_mean():
    states = {"!A": {"rise": {0: -1e-15, 1: -2e-15}, "fall": {0: 1e-15, 1: 2e-15}},
              "A": {"rise": {0: -3e-15, 1: -4e-15}, "fall": {0: 3e-15, 1: 4e-15}}}
    found = characterise.select_power(states, 2, "case")
    assert [entry["when"] for entry in found] == ["!A", "A", ""]
    assert found[2]["rise_power"] == pytest.approx([-0.002, -0.003])
    assert found[2]["fall_power"] == pytest.approx([0.002, 0.003])


def test_select_power_with_a_missing_slew_fails():
    states = {"!A": {"rise": {0: -1e-15}, "fall": {0: 1e-15, 1: 2e-15}}}
    with pytest.raises(characterise.CharacteriseError, match="case, !A: no rise at slew index 1"):
        characterise.select_power(states, 2, "case")


def test_select_deck_holds_the_other_inputs_and_times_nothing():
    deck, names = characterise.select_deck("hidly_prog4", ["A", "S0", "S1", "X", "VDD", "VSS"], kit.corner("tt"),
                                           CASES / "hidly_prog4.spice", "S0", "X", {"A": 1, "S1": 0},
                                           96.6e-12, 23.4e-15, 300e-15)
    assert "va a 0 1.2\n" in deck and "vs1 s1 0 0\n" in deck and "vs0 s0 0 pwl(" in deck
    assert names == ["r_qdd", "r_qin", "r_idd", "r_vend", "f_qdd", "f_qin", "f_idd", "f_vend", "end"]
    assert "tout" not in deck and "meas tran r_qin integ i(vs0)" in deck


# ONE SMALL RUN
# The case netlist on a 2 x 2 index, with the largest load of the kit's, since a run's window
# grows with the load's share of the largest: 16 arc runs, 16 select runs and 8 leakage states.

def test_small_run_on_the_case_netlist(tmp_path, monkeypatch):
    ports, directions = lef.read_pininfo(CDL, "hidly_prog4")
    cell = characterise.Cell("hidly_prog4", ports, directions, CASES / "hidly_prog4.spice", 28.8)
    monkeypatch.setattr(characterise, "peer_indices", lambda *_: ([0.0966, 0.174], [0.0234, 0.3]))
    results = characterise.characterise([cell], kit.corner("tt"), tmp_path / "runs", 1)
    entry = results["cells"]["hidly_prog4"]

    # an arc per code and the slowest
    whens = [(arc.get("when"), arc.get("sdf_cond")) for arc in entry["arcs"]]
    assert whens == [(None, None), ("!S1&!S0", "S1 == 1'b0 && S0 == 1'b0"), ("!S1&S0", "S1 == 1'b0 && S0 == 1'b1"),
                     ("S1&!S0", "S1 == 1'b1 && S0 == 1'b0"), ("S1&S0", "S1 == 1'b1 && S0 == 1'b1")]
    unconditional, *codes = entry["arcs"]
    for kind in ("cell_rise", "cell_fall"):
        for i in range(2):
            for j in range(2):
                delays = [arc[kind][i][j] for arc in codes]
                assert delays == sorted(delays) and len(set(delays)) == 4
                assert unconditional[kind][i][j] == max(delays)

    # the selects' own energy
    pins = entry["pins"]
    assert "internal_power" not in pins["A"]
    for pin, other in (("S0", "S1"), ("S1", "S0")):
        entries = pins[pin]["internal_power"]
        assert [power["when"] for power in entries] == [f"!A&!{other}", f"!A&{other}", f"A&!{other}", f"A&{other}", ""]
        for power in entries:
            # the rise hands back to VDD about what the fall draws
            assert power["rise_power"][0] < 0 < power["fall_power"][0]
            assert abs(power["rise_power"][0] + power["fall_power"][0]) < 0.1 * power["fall_power"][0]
    # S1 drives two varactors, S0 one
    assert pins["S1"]["rise_capacitance"] == pytest.approx(2 * pins["S0"]["rise_capacitance"], rel=0.1)
    assert len(entry["leakage"]) == 8

    # a Liberty that reads back
    (tmp_path / "results.json").write_text(json.dumps(results))
    library = liberty.parse(liberty.write(tmp_path / "results.json", tmp_path))
    timings = library.one("cell", "hidly_prog4").one("pin", "X").all("timing")
    assert [timing.attributes.get("when") for timing in timings] == [None, "!S1&!S0", "!S1&S0", "S1&!S0", "S1&S0"]
