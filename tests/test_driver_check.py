import pytest

from hilint import characterise, datasheet, driver_check, kit, liberty
from conftest import ROOT

CASES = ROOT / "tests" / "cases" / "driver_check"
MEASURES = (CASES / "measures.txt").read_text()
WHERE = "case run"


# MEASURES

def test_figures_by_hand():
    # rise 238.3 - 130.5, fall 233.3 - 130.5, slews 265.8 - 210.0 and 256.0 - 210.8 ps
    found = driver_check.figures(MEASURES, 1.2, WHERE)
    assert [found[kind] for kind in datasheet.KINDS] == pytest.approx([107.8, 102.8, 55.8, 45.2])


@pytest.mark.parametrize("old, new, error, match", [
    ("f_tout ", "f_tfail ", characterise.CharacteriseError, "case run: ngspice gave no f_tout"),
    ("2.383000e-10", "2.383.000e-10", driver_check.DriverCheckError, "case run: a measure is garbled"),
    # 1 % of 1.2 V is 12 mV
    ("r_vend              =  1.200000e+00", "r_vend              =  1.187000e+00",
     characterise.CharacteriseError, "not settled at the 1.2 V rail"),
    ("f_tout              =  2.333000e-10", "f_tout              =  1.205000e-10",
     driver_check.DriverCheckError, "cell_fall is -10 ps"),
])
def test_bad_measure_fails(old, new, error, match):
    assert old in MEASURES
    with pytest.raises(error, match=match):
        driver_check.figures(MEASURES.replace(old, new), 1.2, WHERE)


# COMPARISON

def test_compare_by_hand_in_both_directions():
    simulated = {"cell_rise": 110.0, "cell_fall": 130.0, "rise_transition": 50.0, "fall_transition": 40.0}
    interpolated = {"cell_rise": 100.0, "cell_fall": 150.0, "rise_transition": 50.0, "fall_transition": 80.0}
    rows = driver_check.compare(simulated, interpolated)
    assert [row[0] for row in rows] == list(datasheet.KINDS)
    assert [row[3:] for row in rows] == [pytest.approx((10.0, 10.0)), pytest.approx((-20.0, -13.333), abs=1e-3),
                                          pytest.approx((0.0, 0.0)), pytest.approx((-40.0, -50.0))]


def test_compare_without_a_kind_fails():
    simulated = {"cell_rise": 110.0, "cell_fall": 130.0, "rise_transition": 50.0}
    interpolated = dict.fromkeys(datasheet.KINDS, 100.0)
    with pytest.raises(driver_check.DriverCheckError, match="no fall_transition to compare"):
        driver_check.compare(simulated, interpolated)


@pytest.mark.parametrize("kind, share, passes", [
    ("cell_rise", -19.9, True), ("cell_rise", -20.1, False), ("cell_fall", 20.1, False),
    ("rise_transition", 29.9, True), ("rise_transition", 30.1, False), ("fall_transition", -30.1, False),
])
def test_judge_just_inside_and_past_the_tolerance(kind, share, passes):
    rows = [(name, 100.0, 100.0, 0.0, share if name == kind else 0.0) for name in datasheet.KINDS]
    if passes:
        driver_check.judge(rows)
    else:
        with pytest.raises(driver_check.DriverCheckError, match=f"{kind}: .* beyond"):
            driver_check.judge(rows)


# KIT THRESHOLDS

def test_kit_thresholds_match_the_ramp():
    driver_check.check_thresholds(datasheet.read_library(kit.stdcell_liberty(kit.corner("tt"))))


def test_other_thresholds_fail():
    library = datasheet.read_library(CASES / "thresholds_10_90.lib")
    with pytest.raises(driver_check.DriverCheckError, match="slew_lower_threshold_pct_rise is 10, and the ramp assumes 20"):
        driver_check.check_thresholds(library)


def test_missing_thresholds_fail():
    library = datasheet.read_library(ROOT / "tests" / "cases" / "datasheet" / "hilint_tt_1p20V_25C.lib")
    with pytest.raises(liberty.LibertyError, match="has no input_threshold_pct_rise"):
        driver_check.check_thresholds(library)


# BENCH

def test_bench_wires_the_driver_into_the_cell(tmp_path):
    kit_netlist = tmp_path / "kit.spice"
    kit_netlist.write_text(".subckt sg13g2_buf_1 X A VDD VSS\n.ends\n")
    netlist = tmp_path / "hidly_hold_x1.spice"
    netlist.write_text(".subckt hidly_hold_x1 A X VDD VSS\n.ends hidly_hold_x1\n")
    text = driver_check.bench_netlist(kit_netlist, netlist, 23.4e-15)
    assert "xdriver X A VDD VSS sg13g2_buf_1\nxcell X out VDD VSS hidly_hold_x1\ncout out VSS 2.34e-14\n" in text


def test_bench_without_the_cell_fails(tmp_path):
    kit_netlist = tmp_path / "kit.spice"
    kit_netlist.write_text(".subckt sg13g2_buf_2 X A VDD VSS\n.ends\n")
    with pytest.raises(driver_check.DriverCheckError, match="kit.spice: no subcircuit sg13g2_buf_1"):
        driver_check.bench_netlist(kit_netlist, kit_netlist, 23.4e-15)


def test_bench_with_an_unknown_port_fails(tmp_path):
    kit_netlist = tmp_path / "kit.spice"
    kit_netlist.write_text(".subckt sg13g2_buf_1 X A VDD VSS\n.ends\n")
    netlist = tmp_path / "hidly_hold_x1.spice"
    netlist.write_text(".subckt hidly_hold_x1 A X VDD VSS VNW\n.ends\n")
    with pytest.raises(driver_check.DriverCheckError, match="hidly_hold_x1 has the port VNW"):
        driver_check.bench_netlist(kit_netlist, netlist, 23.4e-15)


def test_missing_netlist_fails(tmp_path, capsys):
    assert driver_check.main(["--extracted", str(tmp_path / "none.spice"), "--out", str(tmp_path / "run")]) == 2
    assert "no extracted netlist" in capsys.readouterr().err
    assert not (tmp_path / "run").exists()


def test_run_into_a_capacitor_is_near_the_kit_liberty(tmp_path):
    # A capacitor of the cell's Liberty capacitance in place of the cell: the kit's schematic
    # netlist has no wiring, so it is a few % faster than the kit's tables, not 2 times.
    ours = datasheet.read_library(ROOT / "lib" / "hilint_tt_1p20V_25C.lib")
    capacitance = datasheet.input_capacitance(ours, "hidly_hold_x1", "A")
    netlist = tmp_path / "hidly_hold_x1.spice"
    netlist.write_text(f".subckt hidly_hold_x1 A X VDD VSS\ncin A VSS {capacitance:.6g}f\nrout X VSS 1k\n"
                       ".ends hidly_hold_x1\n")
    *_, rows = driver_check.run(netlist, tmp_path / "run")
    for kind, simulated, interpolated, difference, share in rows:
        if kind.startswith("cell_"):
            assert -10 < share < 0, (kind, simulated, interpolated)
