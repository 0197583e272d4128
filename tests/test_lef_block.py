import re

import pytest

from hilint import lef
from conftest import ROOT, case_function

CASES = ROOT / "tests" / "cases" / "lef"
CDL = CASES / "small_block.cdl"


def drawer():
    return case_function(CASES / "small_block.py")


def section(text, start, end):
    return text[text.index(start):text.index(end, text.index(start))]


def rects_by_layer(text):
    """{layer: [RECT lines]} of one PORT or OBS section."""
    found = {}
    layer = None
    for line in text.splitlines():
        if match := re.match(r"\s*LAYER (\w+) ;", line):
            layer = match.group(1)
        elif match := re.match(r"\s*RECT (.*) ;", line):
            found.setdefault(layer, []).append(match.group(1))
    return found


def write(tmp_path, **options):
    gds = drawer()(tmp_path / "small_block.gds", **options)
    out = tmp_path / "small_block.lef"
    lef.write_block(gds, "small_block", CDL, out)
    return out.read_text()


# MACRO
def test_block_pins_and_obstructions(tmp_path):
    text = write(tmp_path)
    assert "  CLASS BLOCK ;" in text
    assert "SIZE 20 BY 10 ;" in text
    assert re.findall(r"PIN (\w+)", text) == ["IN", "VCC"]
    assert rects_by_layer(section(text, "PIN IN", "END IN")) == {"Metal3": ["0 4 1 4.5"]}

    supply = section(text, "PIN VCC", "END VCC")
    assert rects_by_layer(supply) == {"TopMetal1": ["2 8 18 10"]}
    assert "USE POWER ;" in supply
    assert "SHAPE ABUTMENT" not in supply

    # one outline rectangle on Metal1 and Metal2; the inner net as OBS
    obstructions = rects_by_layer(section(text, "  OBS", "END small_block"))
    assert obstructions == {"Metal1": ["0 0 20 10"], "Metal2": ["0 0 20 10"], "Metal3": ["5 2 15 2.5"]}


@pytest.mark.parametrize("layer", ["Metal3", "Metal4", "Metal5"])
def test_pin_above_obstruction(tmp_path, layer):
    text = write(tmp_path, pin_layer=layer)
    assert rects_by_layer(section(text, "PIN IN", "END IN")) == {layer: ["0 4 1 4.5"]}


@pytest.mark.parametrize("layer", ["Metal1", "Metal2"])
def test_pin_under_obstruction(tmp_path, layer):
    with pytest.raises(lef.LefError, match="small_block has pins under the OBS of Metal1 and Metal2: IN$"):
        write(tmp_path, pin_layer=layer)


# BAD LAYOUTS
def test_port_without_labelled_metal(tmp_path):
    with pytest.raises(lef.LefError, match="small_block has no labelled metal for IN$"):
        write(tmp_path, labels=("VCC", "mid"))


def test_outline_off_origin(tmp_path):
    with pytest.raises(lef.LefError, match="small_block outline is not at the origin"):
        write(tmp_path, origin=(-5, 0))
