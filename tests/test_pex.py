import json

import pytest

from hilint import pex
from hilint.pex import PexError

from conftest import ROOT

CASE = ROOT / "tests" / "cases" / "pex" / "kpex_like.spice"
PORTS = ["VCC", "VDDL", "GND", "INP", "INN", "C0", "C1", "C2", "OUTP", "OUTN"]


@pytest.mark.parametrize("text, farads", [("1.5f", 1.5e-15), ("2e-15", 2e-15), ("0.3p", 3e-13), ("4", 4.0),
                                          ("1meg", 1e6), ("2.5E-15", 2.5e-15), ("7ff", 7e-15)])
def test_spice_numbers(text, farads):
    assert pex.value(text, "here") == pytest.approx(farads)


@pytest.mark.parametrize("text", ["", "f", "1.5x", "nan", "1..5f", "--1"])
def test_garbled_numbers_fail(text):
    with pytest.raises(PexError, match="here: not a number"):
        pex.value(text, "here")


def test_a_capacitor_counts_at_both_ends():
    totals = pex.capacitances(CASE.read_text(), "case")
    assert totals["an"] == pytest.approx(0.651371 + 1.5)
    assert totals["\\$11"] == pytest.approx(0.651371)
    assert totals["gnd"] == pytest.approx(3.5)
    assert totals["ap"] == pytest.approx(2.0)


def test_a_netlist_without_capacitors_or_with_a_short_line_fails():
    with pytest.raises(PexError, match="no capacitor"):
        pex.capacitances(".SUBCKT x a\nR1 a 0 1\n.ENDS\n", "case")
    with pytest.raises(PexError, match="cannot read 'C1 a 0'"):
        pex.capacitances("C1 a 0\n", "case")


def test_the_schematics_ports_replace_kpexs():
    text = pex.rewrite(CASE.read_text(), PORTS, "case")
    header = [line for line in text.split("\n") if line.startswith(".SUBCKT")]
    assert header == [".SUBCKT cml_delay " + " ".join(PORTS)]
    assert "+ GND VDDL" not in text
    assert "Xkpex_19 AN INP" in text


def test_a_port_that_kpex_lacks_fails():
    with pytest.raises(PexError, match="kpex has no port NOKIT_PORT"):
        pex.rewrite(CASE.read_text(), PORTS + ["NOKIT_PORT"], "case")
    with pytest.raises(PexError, match="no .SUBCKT cml_delay"):
        pex.rewrite(".SUBCKT other a\n.ENDS\n", PORTS, "case")


def test_the_schematics_ports_in_order():
    assert pex.schematic_ports() == PORTS


def test_lef_estimate_of_one_wire(tmp_path):
    wires = tmp_path / "wires.json"
    wires.write_text(json.dumps({"A": {"Metal3": [1.0, 4.0]}, "B": {"Metal3": [2.0, 4.0], "Metal2": [1.0, 4.0]}}))
    # 1 um2 at 1.20e-5 pF and 4 um of edge at 4.48e-5 pF, in fF
    assert pex.lef_estimate("A", wires) == pytest.approx(0.1912)
    assert pex.lef_estimate("B", wires) == pytest.approx(0.2032 + 0.1969)
    with pytest.raises(PexError, match="no wires of C"):
        pex.lef_estimate("C", wires)
    wires.write_text(json.dumps({"A": {"TopMetal2": [1.0, 4.0]}}))
    with pytest.raises(PexError, match="no LEF capacitance for TopMetal2"):
        pex.lef_estimate("A", wires)


def test_extraction_needs_the_layout(tmp_path):
    with pytest.raises(PexError, match="no layout"):
        pex.extract(gds=tmp_path / "absent.gds", out=tmp_path / "pex")


def test_unnamed_nets_and_elements_lose_the_dollar():
    text = pex.rewrite(CASE.read_text(), PORTS, "case")
    assert "$" not in text.replace("* a netlist", "")
    assert "Xkpex_19 AN INP kpex_11 GND npn13G2" in text
    assert "Cext_1 kpex_11 AN 0.651371f" in text


def test_a_named_net_missing_from_an_extraction_fails(tmp_path):
    wires = tmp_path / "wires.json"
    wires.write_text(json.dumps({net: {"Metal3": [1.0, 4.0]} for net in pex.NAMED}))
    with pytest.raises(PexError, match="klayout-pex's netlist has no net OUTN"):
        pex.compare(CASE, CASE, wires)
    full = tmp_path / "full.spice"
    full.write_text("".join(f"C{index} {net} GND 1f\n" for index, net in enumerate(pex.NAMED)))
    rows = pex.compare(full, full, wires)
    assert rows[2] == "| OUTN | 1.0 | 1.0 | 0.2 |"


def test_a_schematic_without_the_cell_fails(tmp_path):
    path = tmp_path / "other.cdl"
    path.write_text(".SUBCKT other A B\n.ENDS\n")
    with pytest.raises(PexError, match="no .SUBCKT cml_delay"):
        pex.schematic_ports(path)


def test_a_netlist_cut_short_fails_and_the_same_netlist_whole_passes(tmp_path):
    cut = ROOT / "tests" / "cases" / "bad_input" / "kpex_cut_short.spice"
    with pytest.raises(PexError, match="kpex_cut_short.spice: .SUBCKT cml_delay has no .ENDS"):
        pex.capacitances(cut.read_text(), str(cut))
    whole = tmp_path / "whole.spice"
    whole.write_text(cut.read_text() + ".ENDS cml_delay\n")
    wires = tmp_path / "wires.json"
    wires.write_text(json.dumps({net: {"Metal3": [1.0, 4.0]} for net in pex.NAMED}))
    assert len(pex.compare(whole, whole, wires)) == 2 + len(pex.NAMED)
    with pytest.raises(PexError, match="has no .ENDS"):
        pex.compare(cut, whole, wires)
    with pytest.raises(PexError, match="has no .ENDS"):
        pex.compare(whole, cut, wires)
