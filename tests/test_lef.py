
import pytest

from hilint import layers, lef
from conftest import ROOT, case_function

CASES = ROOT / "tests" / "cases" / "lef"


def drawer():
    return case_function(CASES / "two_nets.py")


def test_pininfo_of_inv_x1():
    ports, directions = lef.read_pininfo(ROOT / "cells" / "cdl" / "inv_x1.cdl", "inv_x1")
    assert ports == ["A", "Y", "VDD", "VSS"]
    assert directions == {"A": "INPUT", "Y": "OUTPUT", "VDD": "INOUT", "VSS": "INOUT"}


def test_garbled_pininfo_names_line():
    with pytest.raises(lef.LefError, match=r"garbled_pininfo.cdl:2: garbled PININFO item 'Y=O'"):
        lef.read_pininfo(CASES / "garbled_pininfo.cdl", "inv_x1")


def test_port_without_direction():
    with pytest.raises(lef.LefError, match="no PININFO direction for Y"):
        lef.read_pininfo(CASES / "no_direction.cdl", "inv_x1")


def test_missing_subckt():
    with pytest.raises(lef.LefError, match="no .SUBCKT nokit_inv"):
        lef.read_pininfo(ROOT / "cells" / "cdl" / "inv_x1.cdl", "nokit_inv")


def test_missing_cdl():
    with pytest.raises(lef.LefError, match="absent.cdl: cannot read"):
        lef.read_pininfo(CASES / "absent.cdl", "inv_x1")


def test_pin_and_obstruction(tmp_path):
    gds = drawer()(tmp_path / "two_nets.gds")
    out = tmp_path / "two_nets.lef"
    lef.write_cell(gds, "two_nets", CASES / "two_nets.cdl", "HilintSite", out)
    text = out.read_text()
    pin_a = text[text.index("PIN A"):text.index("END A")]
    assert "RECT 0.4 0.3 0.6 1 ;" in pin_a
    obstruction = text[text.index("  OBS"):]
    assert "RECT 0.4 1.4 0.6 2 ;" in obstruction
    assert "RECT 0.4 0.3 0.6 1 ;" not in obstruction
    assert "SIZE 0.96 BY 4.62 ;" in text
    assert "USE GROUND ;" in text[text.index("PIN VSS"):]


def test_label_off_metal(tmp_path):
    gds = drawer()(tmp_path / "two_nets.gds", label_at=(800, 1200))
    with pytest.raises(lef.LefError, match="label A on Metal1 lies on no metal"):
        lef.write_cell(gds, "two_nets", CASES / "two_nets.cdl", "HilintSite", tmp_path / "x.lef")


def test_label_not_a_port(tmp_path):
    gds = drawer()(tmp_path / "two_nets.gds", label="B")
    with pytest.raises(lef.LefError, match="label B on Metal1 is not a port"):
        lef.write_cell(gds, "two_nets", CASES / "two_nets.cdl", "HilintSite", tmp_path / "x.lef")


def test_two_ports_on_one_metal(tmp_path):
    gds = drawer()(tmp_path / "two_nets.gds", label_at=(100, 100))
    with pytest.raises(lef.LefError, match="labels VSS and A lie on one piece of Metal1|labels A and VSS"):
        lef.write_cell(gds, "two_nets", CASES / "two_nets.cdl", "HilintSite", tmp_path / "x.lef")


def test_missing_layout(tmp_path):
    with pytest.raises(lef.LefError, match="no such layout"):
        lef.write_cell(tmp_path / "absent.gds", "two_nets", CASES / "two_nets.cdl", "HilintSite",
                       tmp_path / "x.lef")


def test_missing_cell(tmp_path):
    gds = drawer()(tmp_path / "two_nets.gds")
    with pytest.raises(lef.LefError, match="no cell nokit_cell"):
        lef.write_cell(gds, "nokit_cell", CASES / "two_nets.cdl", "HilintSite", tmp_path / "x.lef")


def test_fallback_map_equals_kit_map():
    kit, source = layers.load()
    assert source == "ihp-gdsfactory"
    assert kit == layers.FALLBACK
