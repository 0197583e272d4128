import importlib
import importlib.util
import os

import klayout.db as kdb
import pytest

from hilint import check, layers, spec as spec_module
from hilint.library import CELLS
from conftest import ROOT

TEMPLATE = ROOT / "template" / "hilint11t.yaml"
KIT_TEMPLATE = ROOT / "template" / "sg13g2_stdcell.yaml"
CASES = ROOT / "tests" / "cases" / "decks" / "layouts.py"
LAYER_MAP = layers.FALLBACK

# Cases whose deck gives the wrong answer stay in the list, marked here by rule
# and drawer with the reason; they are reported as expected failures and do
# not fail CI.
MISSES = {}


def layouts():
    module_spec = importlib.util.spec_from_file_location("deck_layouts", CASES)
    module = importlib.util.module_from_spec(module_spec)
    module_spec.loader.exec_module(module)
    return module


LAYOUTS = layouts()
ALL = ([("template", *case, TEMPLATE) for case in LAYOUTS.TEMPLATE]
       + [("guardring", *case, TEMPLATE) for case in LAYOUTS.GUARDRING]
       + [("guardring", *case, KIT_TEMPLATE) for case in LAYOUTS.KIT_TEMPLATE])


def params():
    for deck, rule, expected, drawer, spec_path in ALL:
        miss = MISSES.get((rule, drawer.__name__))
        marks = [pytest.mark.xfail(reason=miss, strict=True)] if miss else []
        yield pytest.param(deck, rule, expected, drawer, spec_path, id=f"{rule}-{expected}-{drawer.__name__}",
                           marks=marks)


def test_every_rule_has_both_sides():
    for deck in ("template", "guardring"):
        for rule in check.RULES[deck]:
            sides = {expected for case_deck, case_rule, expected, _, _ in ALL if (case_deck, case_rule) == (deck, rule)}
            assert sides == {"fail", "pass"}, f"{rule} has cases {sorted(sides)}"


@pytest.mark.parametrize("deck, rule, expected, drawer, spec_path", list(params()))
def test_rule_case(deck, rule, expected, drawer, spec_path, tmp_path):
    spec = spec_module.load(spec_path)
    gds = tmp_path / f"{drawer.__name__}.gds"
    cell = drawer(spec, gds)
    results, _counts = check.check(spec_path, [gds], [cell], [deck], tmp_path / "check", jobs=1)
    (result,) = results
    count = result.findings[cell][rule]["count"]
    if expected == "fail":
        assert count > 0, f"{rule} found nothing in {drawer.__name__}"
    else:
        assert count == 0, f"{rule} marked {count} places in {drawer.__name__}: {result.findings[cell][rule]['at']}"


# ONE RUN OVER MANY CELLS
# The ring deck runs the kit's derivations once over every cell of a GDS, each
# in a slot of its own, so the ring cases must give their own answers when they
# all stand in one file at the same origin.
def test_ring_cases_in_one_file(tmp_path):
    spec = spec_module.load(TEMPLATE)
    combined = kdb.Layout()
    combined.dbu = 0.001
    cells, expected = {}, []
    for rule, outcome, drawer in LAYOUTS.GUARDRING:
        if drawer not in cells:
            path = tmp_path / f"{drawer.__name__}.gds"
            cells[drawer] = drawer(spec, path)
            single = kdb.Layout()
            single.read(str(path))
            combined.create_cell(cells[drawer]).copy_tree(single.cell(cells[drawer]))
        # a listed miss is judged in its own case, as an expected failure
        if (rule, drawer.__name__) not in MISSES:
            expected.append((cells[drawer], rule, outcome))
    gds = tmp_path / "ring_cases.gds"
    combined.write(str(gds))

    results, _counts = check.check(TEMPLATE, [gds], [], ["guardring"], tmp_path / "check", jobs=1)
    (result,) = results
    for cell, rule, outcome in expected:
        count = result.findings[cell][rule]["count"]
        assert (count > 0) == (outcome == "fail"), f"{rule} gave {count} in {cell} among the other cases"


# RAILS WIDENED INSIDE EVERY ROW CELL
# Each row cell gets a rail edge moved out by one grid step over the middle
# half of its width, touching neither side, on each edge of each rail.
def widenings(spec):
    half = spec["rails"]["width"] / 2
    for rail, y in (("vss", spec["rails"]["vss_y"]), ("vdd", spec["rails"]["vdd_y"])):
        yield f"{rail}_up", y + half, y + half + spec["grid"]
        yield f"{rail}_down", y - half - spec["grid"], y - half


def test_rail_widened_in_every_row_cell(tmp_path):
    spec = spec_module.load(TEMPLATE)
    metal = kdb.LayerInfo(*LAYER_MAP["Metal1"])
    combined = kdb.Layout()
    combined.dbu = 0.001
    widened = []
    for name in CELLS:
        path = tmp_path / f"{name}.gds"
        importlib.import_module(f"cells.{name}").draw(spec).write(path)
        single = kdb.Layout()
        single.read(str(path))
        outline = kdb.Region(single.cell(name).begin_shapes_rec(single.layer(*spec["outline_layer"]))).bbox()
        step = round(spec["grid"] * 1000)
        quarter = round(outline.width() / 4 / step) * step
        for suffix, bottom, top in widenings(spec):
            cell = combined.create_cell(f"{name}_{suffix}")
            cell.copy_tree(single.cell(name))
            layer = combined.layer(metal)
            box = kdb.Box(outline.left + quarter, round(bottom * 1000), outline.right - quarter, round(top * 1000))
            assert not (kdb.Region(box) - kdb.Region(cell.begin_shapes_rec(layer))).is_empty(), cell.name
            cell.shapes(layer).insert(box)
            widened.append(cell.name)
    gds = tmp_path / "widened.gds"
    combined.write(str(gds))

    results, _counts = check.check(TEMPLATE, [gds], widened, ["template"], tmp_path / "check", jobs=1)
    (result,) = results
    missed = [cell for cell in widened if result.findings[cell]["template.rail.width"]["count"] == 0]
    assert not missed, f"template.rail.width found nothing in {missed}"
