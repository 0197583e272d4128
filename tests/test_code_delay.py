import pytest

from hilint import code_delay, kit
from hilint.library import CELLS
from conftest import ROOT

CASES = ROOT / "tests" / "cases" / "prog4"

# The netlist written from the CDL beside the characteriser's Liberty of it, and once the cell
# is in the library, the extracted netlist beside the committed Liberty
PAIRS = [(CASES / "hidly_prog4.spice", CASES / "characterised" / "hilint_tt_1p20V_25C.lib")]
if "hidly_prog4" in CELLS:
    PAIRS.append((ROOT / "build" / "extracted" / "hidly_prog4.spice", ROOT / "lib" / "hilint_tt_1p20V_25C.lib"))


@pytest.mark.parametrize("netlist, lib", PAIRS, ids=[pair[0].parent.name for pair in PAIRS])
def test_code_delay_against_the_liberty(tmp_path, netlist, lib):
    assert netlist.is_file(), f"no {netlist}: run make first"
    measured = code_delay.simulate(tmp_path, netlist, kit.corner("tt"))
    table = code_delay.stated(lib)
    for edge in ("rise", "fall"):
        assert code_delay.agrees(measured[edge], table[edge]), (edge, measured, table)
        # the codes on either side lie outside the bound, so a swapped select fails
        for neighbour in ("!S1&!S0", "S1&!S0"):
            assert not code_delay.agrees(measured[edge], code_delay.stated(lib, neighbour)[edge])


@pytest.mark.parametrize("measured, table, expected", [
    (100.0, 105.0, True), (100.0, 105.1, False), (100.0, 95.0, True), (100.0, 94.9, False),
    (20.0, 22.0, True), (20.0, 22.1, False), (20.0, 18.0, True), (20.0, 17.9, False),
])
def test_bound_just_past_each_limit_in_both_directions(measured, table, expected):
    assert code_delay.agrees(measured, table) is expected


def test_deck_puts_the_models_after_the_title():
    text = code_delay.deck(CASES / "hidly_prog4.spice", kit.corner("ss"))
    lines = text.splitlines()
    assert lines[0].startswith("hidly_prog4 code 1 (S1 low, S0 high)")
    assert lines[1].endswith("cornerMOSlv.lib mos_ss")
    assert ".param vdd=1.08" in lines and ".temp 125" in lines
    assert "vs1 s1 0 0" in lines and "vs0 s0 0 {vdd}" in lines


def test_missing_figure_fails():
    with pytest.raises(code_delay.BenchError, match="run.log: ngspice gave no code1_fall_ps"):
        code_delay.figures("code1_rise_ps = 2.2e+02\n", "run.log")


def test_garbled_figure_fails():
    with pytest.raises(code_delay.BenchError, match="run.log: code1_fall_ps is 'failed', not a number"):
        code_delay.figures("code1_rise_ps = 2.2e+02\ncode1_fall_ps = failed\n", "run.log")


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(code_delay.BenchError, match="no netlist"):
        code_delay.simulate(tmp_path, tmp_path / "none.spice", kit.corner("tt"))


def test_netlist_without_the_cell_fails(tmp_path):
    (tmp_path / "empty.spice").write_text("* no subcircuit\n")
    with pytest.raises(code_delay.BenchError, match="hidly_prog4 code delay at tt: "):
        code_delay.simulate(tmp_path / "run", tmp_path / "empty.spice", kit.corner("tt"))


def test_liberty_without_the_code_fails():
    with pytest.raises(code_delay.BenchError, match="hidly_prog4 has no arc when S1&S0&A"):
        code_delay.stated(CASES / "characterised" / "hilint_tt_1p20V_25C.lib", "S1&S0&A")
    with pytest.raises(code_delay.BenchError, match="no cell hidly_prog4"):
        code_delay.stated(ROOT / "tests" / "cases" / "characterise" / "two_point.lib")


def test_main_without_a_netlist_exits_2(tmp_path, capsys):
    lib = CASES / "characterised" / "hilint_tt_1p20V_25C.lib"
    assert code_delay.main(["--netlist", str(tmp_path / "none.spice"), "--lib", str(lib), "--out", str(tmp_path)]) == 2
    assert "hilint-code-delay: no netlist" in capsys.readouterr().err
