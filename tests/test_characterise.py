import json
import re
import subprocess

import pytest

from hilint import characterise, kit, liberty, verilog
from conftest import ROOT

CASES = ROOT / "tests" / "cases" / "characterise"
TYPICAL = ROOT / "lib" / "hilint_tt_1p20V_25C.lib"
SLOW = ROOT / "lib" / "hilint_ss_1p08V_125C.lib"


# INPUT RAMP

def crossing(points, level):
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if min(v0, v1) <= level <= max(v0, v1) and v0 != v1:
            return t0 + (level - v0) * (t1 - t0) / (v1 - v0)
    raise AssertionError(f"no crossing of {level}")


def test_ramp_duration_by_hand():
    # 20 % to 80 % is 0.6 of the swing: 96.6 ps / 0.6 = 161 ps
    assert characterise.ramp_duration(96.6e-12) == pytest.approx(161e-12, abs=1e-18)


@pytest.mark.parametrize("rising", [True, False])
def test_ramp_twenty_to_eighty_is_the_slew(rising):
    for slew in (18.6e-12, 96.6e-12, 2507.4e-12):
        points = characterise.ramp(slew, 1.2, rising)
        low, high = crossing(points, 0.24), crossing(points, 0.96)
        assert abs(high - low) == pytest.approx(slew, rel=1e-9)
        assert points[-1][0] - points[1][0] == pytest.approx(slew / 0.6, rel=1e-9)


def test_ramp_in_ngspice(tmp_path):
    points = characterise.ramp(96.6e-12, 1.2, True)
    deck = "\n".join([
        "* ramp",
        f"vin in 0 {characterise._pwl(points)}",
        "rin in 0 1k",
        ".control",
        "tran 0.1p 400p",
        "meas tran low when v(in)=0.24 rise=1",
        "meas tran high when v(in)=0.96 rise=1",
        "let slew = high - low",
        "print slew",
        ".endc",
        ".end",
    ])
    (tmp_path / "ramp.sp").write_text(deck + "\n")
    result = subprocess.run(["ngspice", "-b", "ramp.sp"], cwd=tmp_path, capture_output=True, text=True)
    slew = float(re.search(r"slew\s*=\s*(\S+)", result.stdout).group(1))
    assert slew == pytest.approx(96.6e-12, abs=0.1e-12)


# FUNCTIONS AND SIDE STATES

def test_arcs_of_nand2():
    found = characterise.arcs({"Y": "!(A&B)"}, ["A", "B"])
    assert found == [("A", "Y", "negative_unate", [{"B": 1}]), ("B", "Y", "negative_unate", [{"A": 1}])]


def test_arcs_of_xor_are_non_unate():
    (pin, output, sense, states), _ = characterise.arcs({"X": "A^B"}, ["A", "B"])
    assert (pin, sense, states) == ("A", "non_unate", [{"B": 0}, {"B": 1}])


def test_garbled_function_fails():
    with pytest.raises(characterise.CharacteriseError, match="cannot evaluate function"):
        characterise.evaluate("A&", {"A": 1})


def test_slowest_side_state_in_both_orders():
    fast = ({"B": 0}, {"delay": 10e-12})
    slow = ({"B": 1}, {"delay": 12e-12})
    assert characterise.slowest([fast, slow]) is slow
    assert characterise.slowest([slow, fast]) is slow


def test_slowest_of_nothing_fails():
    with pytest.raises(characterise.CharacteriseError):
        characterise.slowest([])


# MEASURES

def measures(prefix="r", vend=1.2):
    return {
        f"{prefix}_tin": 130e-12, f"{prefix}_tout": 250e-12, f"{prefix}_tlow": 200e-12, f"{prefix}_thigh": 300e-12,
        f"{prefix}_qdd": -40e-15, f"{prefix}_qin": -4e-15, f"{prefix}_idd": -1e-9, f"{prefix}_vend": vend,
        "end": 1e-9 + characterise.START,
    }


def test_edge_figures_by_hand():
    # supplied 1.2 V x 40 fC = 48 fJ, leakage 1.2 V x 1 nA x 1 ns = 1.2e-18 J,
    # load 20 fF x 1.44 V2 = 28.8 fJ, so 48 - 0.0012 - 28.8 = 19.1988 fJ
    figures = characterise.edge_figures(measures(), "r", 1.2, 20e-15, True, -1e-9, "case")
    assert figures["delay"] == pytest.approx(120e-12)
    assert figures["transition"] == pytest.approx(100e-12)
    assert figures["energy"] == pytest.approx(19.1988e-15)
    assert figures["charge"] == pytest.approx(4e-15)


def test_falling_output_keeps_the_load_energy():
    figures = characterise.edge_figures(measures(vend=0.0), "r", 1.2, 20e-15, False, -1e-9, "case")
    assert figures["energy"] == pytest.approx(47.9988e-15)


def test_unsettled_output_fails():
    with pytest.raises(characterise.CharacteriseError, match="case: output at 1.18 V, not settled"):
        characterise.edge_figures(measures(vend=1.18), "r", 1.2, 20e-15, True, -1e-9, "case")


def test_settled_just_inside_the_limit():
    characterise.edge_figures(measures(vend=1.1881), "r", 1.2, 20e-15, True, -1e-9, "case")


# LEAKAGE AND THE WINDOW'S END

def test_energy_takes_the_final_state_leakage_not_the_current_at_the_end():
    # 100 nA flow at the window's end, the final state leaks 1 nA: 48 - 0.0012 - 28.8 = 19.1988 fJ,
    # where the current at the end would give 48 - 0.12 - 28.8 = 19.08 fJ
    found = {**measures(), "r_idd": -100e-9}
    figures = characterise.edge_figures(found, "r", 1.2, 20e-15, True, -1e-9, "case")
    assert figures["energy"] == pytest.approx(19.1988e-15)


# 1 % of 19.1988 fJ over 1.2 V and 1 ns is 160 nA between the current at the end and the leakage
@pytest.mark.parametrize("end", [-160e-9, 158e-9])
def test_settled_just_inside_the_share(end):
    characterise.edge_figures({**measures(), "r_idd": end}, "r", 1.2, 20e-15, True, -1e-9, "case")


@pytest.mark.parametrize("end", [-162e-9, 160e-9])
def test_unsettled_just_past_the_share_fails(end):
    with pytest.raises(characterise.Unsettled, match="case: VDD current not settled after the rising input"):
        characterise.edge_figures({**measures(), "r_idd": end}, "r", 1.2, 20e-15, True, -1e-9, "case")


def test_an_edge_of_no_energy_is_held_to_the_floor():
    # no charge and no leakage: the energy is 0, so the limit is the 0.01 fJ floor, 8.33 nA over 1.2 V and 1 ns
    quiet = {**measures(vend=0.0), "r_qdd": 0.0, "r_idd": -8.3e-9}
    assert characterise.edge_figures(quiet, "r", 1.2, 0.0, False, 0.0, "case")["energy"] == 0.0
    with pytest.raises(characterise.Unsettled, match="limit 0.01 fJ"):
        characterise.edge_figures({**quiet, "r_idd": -8.4e-9}, "r", 1.2, 0.0, False, 0.0, "case")


def test_leakage_deck_gives_the_vdd_current_alone():
    deck, names = characterise.leakage_deck("inv_x1", ["A", "Y", "VDD", "VSS"], kit.corner("tt"),
                                            CASES / "broken_inv_x1.spice", {"A": 1})
    assert names == ["leak", "idd"]
    assert "let idd = i(vvdd)\n" in deck and "let leak = -(1.2 * i(vvdd) + 1.2 * i(va))\n" in deck


def test_an_edge_without_a_leakage_run_of_its_final_state_fails():
    item = ("arc", "inv_x1", "A", "Y", "negative_unate", 0, {}, 0, 0)
    currents = {("inv_x1", (("A", 0),)): -1e-9}
    with pytest.raises(characterise.CharacteriseError, match="case: no leakage run of the state A$"):
        characterise.edges(item, measures(), kit.corner("tt"), {"inv_x1": ([0.1], [0.02])}, currents, "case")


def test_a_longer_window_repeats_the_edge_at_the_same_step():
    args = ("inv_x1", ["A", "Y", "VDD", "VSS"], kit.corner("tt"), CASES / "broken_inv_x1.spice", "A", "Y", {},
            96.6e-12, 23.4e-15, 300e-15)
    first, _ = characterise.transition_deck(*args)
    longer, _ = characterise.transition_deck(*args, stretch=4)
    tran = re.compile(r"^tran (\S+) (\S+) 0 (\S+)$", re.M)
    (step, stop, most), (step4, stop4, most4) = tran.findall(first)[0], tran.findall(longer)[0]
    assert (step, most) == (step4, most4)
    # the window after the ramp, 2 ns + 12 ns x 23.4 / 300, is four times as long
    ramp = characterise.START + characterise.ramp_duration(96.6e-12)
    assert float(stop4) - ramp == pytest.approx(4 * (float(stop) - ramp))
    assert "window x4" in longer.splitlines()[0]


# A stand-in netlist with a 1 ns tail on a 2 x 2 index; the window at the smaller load is
# 2 ns + 12 ns x 23.4 / 300 past the ramp, about three time constants.
TAIL_CELL = ("hidly_hold_x1", ["A", "X", "VDD", "VSS"], {"A": "INPUT", "X": "OUTPUT", "VDD": "INOUT", "VSS": "INOUT"})


def test_an_unsettled_edge_is_run_again_with_a_longer_window(tmp_path, monkeypatch):
    cell = characterise.Cell(*TAIL_CELL, CASES / "tail_hold_x1.spice", 1.0)
    monkeypatch.setattr(characterise, "peer_indices", lambda *_: ([0.0186, 0.0966], [0.0234, 0.3]))
    results = characterise.characterise([cell], kit.corner("tt"), tmp_path, 2)
    runs = tmp_path / "hidly_hold_x1" / "A-X-0"
    assert sorted(path.name for path in runs.iterdir()) == [
        "s0_l0", "s0_l0-x2", "s0_l0-x4", "s0_l1", "s1_l0", "s1_l0-x2", "s1_l0-x4", "s1_l1"]
    [arc] = results["cells"]["hidly_hold_x1"]["arcs"]
    # by hand: 10 fF x 1.44 V2 = 14.4 fJ from VDD, less the load's 23.4 fF x 1.44 V2 = 33.696 fJ
    # at the smaller load and 432 fJ at the larger; a falling edge draws nothing from VDD
    for row in arc["rise_power"]:
        assert row == pytest.approx([(14.4 - 33.696) * 1e-3, (14.4 - 432) * 1e-3], abs=2e-5)
    for row in arc["fall_power"]:
        assert row == pytest.approx([0.0, 0.0], abs=2e-5)


def test_an_edge_that_never_settles_fails(tmp_path, monkeypatch):
    # the same stand-in with 10 MOhm in place of 100 kOhm: a 100 ns tail, too slow for any window
    text = (CASES / "tail_hold_x1.spice").read_text()
    assert "\nr1 t c 100k\n" in text
    (tmp_path / "long_tail.spice").write_text(text.replace("\nr1 t c 100k\n", "\nr1 t c 10meg\n"))
    cell = characterise.Cell(*TAIL_CELL, tmp_path / "long_tail.spice", 1.0)
    monkeypatch.setattr(characterise, "peer_indices", lambda *_: ([0.0186, 0.0966], [0.0234, 0.3]))
    with pytest.raises(characterise.Unsettled, match=r"hidly_hold_x1 at tt, A to X, .* window x8: VDD current not settled"):
        characterise.characterise([cell], kit.corner("tt"), tmp_path / "runs", 2)


def test_missing_measure_names_the_point():
    text = "r_tin = 1e-10\n"
    with pytest.raises(characterise.CharacteriseError, match="inv_x1 at tt, slew 0.0966: ngspice gave no r_tout"):
        characterise.parse_measures(text, ["r_tin", "r_tout"], "inv_x1 at tt, slew 0.0966")


def test_failed_run_stops_with_cell_corner_and_point(tmp_path):
    cell = characterise.Cell("inv_x1", ["A", "Y", "VDD", "VSS"],
                             {"A": "INPUT", "Y": "OUTPUT", "VDD": "INOUT", "VSS": "INOUT"},
                             CASES / "broken_inv_x1.spice", 1.0)
    with pytest.raises(characterise.CharacteriseError,
                       match=r"inv_x1 at tt, A to Y, side state none, slew [0-9.]+ ns, load [0-9.]+ pF: "):
        characterise.characterise([cell], kit.corner("tt"), tmp_path, 2)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(characterise.CharacteriseError, match="no extracted netlist"):
        characterise.load_cell("inv_x1", tmp_path, ROOT / "lef")


# LIBERTY WRITER

def test_missing_results_fails(tmp_path):
    with pytest.raises(liberty.LibertyError, match="nothing.json: cannot read"):
        liberty.write(tmp_path / "nothing.json", tmp_path)


def test_garbled_results_name_the_line(tmp_path):
    with pytest.raises(liberty.LibertyError, match=r"garbled_results.json:6: Expecting ',' delimiter"):
        liberty.write(CASES / "garbled_results.json", tmp_path)


def test_results_without_cells_fail(tmp_path):
    with pytest.raises(liberty.LibertyError, match="no_cells.json: no 'cells'"):
        liberty.write(CASES / "no_cells.json", tmp_path)


def test_cell_leakage_is_the_mean_of_the_states(tmp_path):
    path = liberty.write(CASES / "leakage_two_states.json", tmp_path)
    library = liberty.parse(path)
    cell = library.one("cell", "fill_two")
    assert float(cell.attributes["cell_leakage_power"]) == 20.0
    assert path.name == "nokit_leakage.lib"


# LIBERTY READER

def test_garbled_liberty_names_the_line():
    with pytest.raises(liberty.LibertyError, match=r"garbled.lib:8: 'capacitance' where ';' belongs"):
        liberty.parse(CASES / "garbled.lib")


def test_missing_liberty_fails(tmp_path):
    with pytest.raises(liberty.LibertyError, match="none.lib: cannot read"):
        liberty.parse(tmp_path / "none.lib")


def test_short_table_row_names_the_table():
    library = liberty.parse(CASES / "short_row.lib")
    group = library.one("cell").one("pin", "Y").one("timing").one("cell_fall")
    with pytest.raises(liberty.LibertyError, match=r"short_row.lib:21: cell_fall is not 2 x 2"):
        liberty.table(group, CASES / "short_row.lib")


# VERILOG WRITER

def test_specify_takes_the_second_index_of_both_tables(tmp_path):
    (path,) = verilog.write(CASES / "two_point.lib", tmp_path)
    text = path.read_text()
    assert "(A => Y) = (0.022, 0.042);" in text
    assert "assign Y = ~A;" in text
    assert "slew 100 ps, load 20 fF" in text


def test_output_without_function_fails(tmp_path):
    with pytest.raises(liberty.LibertyError, match=r"no_function.lib:10: output Y of inv_two has no function"):
        verilog.write(CASES / "no_function.lib", tmp_path)


def test_committed_verilog_delays_are_liberty_entries():
    library = liberty.parse(TYPICAL)
    for cell in library.all("cell"):
        text = (ROOT / "verilog" / f"{cell.args[0]}.v").read_text()
        written = re.findall(r"\((\w+) => (\w+)\) = \(([0-9.]+), ([0-9.]+)\);", text)
        expected = []
        for pin in cell.all("pin"):
            for timing in pin.all("timing"):
                rise = liberty.table(timing.one("cell_rise"), TYPICAL)[2][1][1]
                fall = liberty.table(timing.one("cell_fall"), TYPICAL)[2][1][1]
                expected.append((timing.attributes["related_pin"], pin.args[0], f"{rise:.3f}", f"{fall:.3f}"))
        assert written == expected


# SECOND SIMULATION

def point_run(tmp_path, case, cell, names):
    """The figures that a case deck prints on a cell's extracted netlist, which must hold names."""
    netlist = ROOT / "build" / "extracted" / f"{cell}.spice"
    assert netlist.is_file(), f"run make first: no extracted {cell}"
    models = kit.pdk_root() / "libs.tech" / "ngspice" / "models"
    deck = (CASES / case).read_text().replace("MODELS", str(models)).replace("NETLIST", str(netlist))
    (tmp_path / "point.sp").write_text(deck)
    (tmp_path / ".spiceinit").write_text(characterise.spiceinit())
    result = subprocess.run(["ngspice", "-b", "point.sp"], cwd=tmp_path, capture_output=True, text=True)
    found = {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", result.stdout, re.M)}
    assert set(names) <= set(found), result.stdout[-2000:] + result.stderr[-2000:]
    return found


def test_inv_x1_point_against_a_deck_written_apart(tmp_path):
    found = point_run(tmp_path, "inv_x1_point.sp", "inv_x1", ["fall_delay", "rise_delay"])

    cell = liberty.parse(TYPICAL).one("cell", "inv_x1")
    timing = cell.one("pin", "Y").one("timing")
    table_rise = liberty.table(timing.one("cell_rise"), TYPICAL)[2][1][1]
    table_fall = liberty.table(timing.one("cell_fall"), TYPICAL)[2][1][1]
    # rise and fall differ by about 12 % here, so 2 % catches a swapped edge
    assert abs(table_rise - table_fall) / table_fall > 0.05
    assert found["rise_delay"] * 1e9 == pytest.approx(table_rise, rel=0.02)
    assert found["fall_delay"] * 1e9 == pytest.approx(table_fall, rel=0.02)


def test_hold_x1_rise_energy_at_ss_and_the_largest_load_against_a_settled_run(tmp_path):
    found = point_run(tmp_path, "hold_x1_ss_energy.sp", "hidly_hold_x1", ["rise_energy", "idd_end", "idd_leak"])
    # the run's VDD current has fallen to the leakage of the final state, A high
    assert found["idd_end"] == pytest.approx(found["idd_leak"], rel=0.01)

    cell = liberty.parse(SLOW).one("cell", "hidly_hold_x1")
    [(related, pin, tables)] = liberty.energy_tables(cell, SLOW)
    index_1, index_2, rise = tables["rise_power"]
    fall = tables["fall_power"][2]
    # the deck's slew and load are the second slew and the largest load of the table
    assert (related, pin, index_1[1], index_2[-1]) == ("A", "X", 0.0966, 0.3)
    larger = max(abs(rise[1][-1]), abs(fall[1][-1]))
    assert found["rise_energy"] * 1e12 == pytest.approx(rise[1][-1], abs=0.02 * larger)


# CORNERS

def test_garbled_limits_fail():
    with pytest.raises(kit.KitError, match="limits_garbled.toml: "):
        kit.corners(CASES / "limits_garbled.toml")


def test_corner_without_vdd_fails():
    with pytest.raises(kit.KitError, match="limits_no_vdd.toml: corner tt has no vdd"):
        kit.corners(CASES / "limits_no_vdd.toml")


def test_corner_the_kit_has_no_liberty_for_fails():
    (corner,) = kit.corners(CASES / "limits_no_kit_liberty.toml")
    with pytest.raises(kit.KitError, match="no kit Liberty .*sg13g2_stdcell_typ_0p90V_25C.lib for corner hot"):
        kit.stdcell_liberty(corner)


def test_locked_corners_name_the_kit_liberty():
    names = [kit.stdcell_liberty(corner).name for corner in kit.corners()]
    assert names == ["sg13g2_stdcell_typ_1p20V_25C.lib", "sg13g2_stdcell_slow_1p08V_125C.lib"]


def test_a_constant_output_is_a_verilog_constant():
    assert verilog.expression("1") == "1'b1"
    assert verilog.expression("0") == "1'b0"
    assert verilog.expression("!A") == "~A"


def test_a_tie_cell_has_no_arc_and_one_leakage_state():
    assert characterise.arcs({"Y": "1"}, []) == []
    assert characterise.when({}) == ""


def test_a_leakage_state_without_a_condition_has_no_when(tmp_path):
    data = json.loads((CASES / "leakage_two_states.json").read_text())
    cell = next(iter(data["cells"].values()))
    cell["leakage"] = [{"when": "", "value": 12.5}]
    source = tmp_path / "one_state.json"
    source.write_text(json.dumps(data))
    text = liberty.write(source, tmp_path).read_text()
    group = text[text.index("leakage_power ()"):text.index("}", text.index("leakage_power ()"))]
    assert "when" not in group and "value : 12.5;" in group
