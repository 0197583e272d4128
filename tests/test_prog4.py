import json
import re

import pytest

from cells import hidly_prog4, prog4
from cells.hold import Stage
from cells.prog4 import Sizes
from conftest import ROOT
from hilint import prog_study, spec as spec_module
from hilint.characterise import CharacteriseError

SPEC = spec_module.load(ROOT / "template" / "hilint11t.yaml")
STAGE = Stage(wn=0.30, wp=0.30, length=0.50, p_length=0.15)
SIZES = Sizes(STAGE, varactor_w=0.60, varactor_l=0.50)


# WIDTH OF THE CELL

def test_width_by_hand():
    # pad 0.37 + 0.19 to the input Activ, then 0.34 + 0.50 + 0.34, space 0.21, the S0
    # varactor 0.34 + 0.50 + 0.34, space 0.21, the S1 varactor the same, then Gat.d 0.07
    # and half a pad 0.15 to the output pad, 0.19 to its Activ, 0.34 + 0.13 + 0.34 and the
    # ring 0.33 + 0.15: 0.56 + 3 x 1.18 + 2 x 0.21 + 0.41 + 0.81 + 0.48 = 6.22 um, thirteen sites
    assert prog4.required_width(SPEC, SIZES) == pytest.approx(6.22)
    assert prog4.sites(SPEC, SIZES) == 13


def test_a_longer_varactor_needs_a_site_more():
    longer = Sizes(STAGE, varactor_w=0.60, varactor_l=0.515)
    assert prog4.required_width(SPEC, longer) == pytest.approx(6.25)
    assert prog4.sites(SPEC, longer) == 14


def test_draw_refuses_too_few_sites():
    with pytest.raises(ValueError, match="more than 12 sites"):
        prog4.draw(SPEC, "too_narrow", 12, SIZES)


def test_draw_refuses_an_s1_varactor_over_the_row():
    wide = Sizes(STAGE, varactor_w=0.65, varactor_l=0.50)
    with pytest.raises(ValueError, match="does not fit the PMOS row"):
        prog4.draw(SPEC, "wide", 14, wide)


def test_cell_is_one_of_the_candidates():
    assert prog_study.own_name(prog_study.candidates(), SPEC)
    assert hidly_prog4.SIZES == SIZES


# STEPS AND THE LEAST AREA

def test_steps_by_hand():
    delays = {0: (200.0, 250.0), 1: (221.5, 290.0), 2: (240.0, 331.0), 3: (265.0, 370.0)}
    found = prog_study.steps(delays)
    assert found == [(21.5, 40.0), (18.5, 41.0), (25.0, 39.0)]
    assert prog_study.least_step(found) == 18.5


def test_steps_of_a_missing_code_fail():
    with pytest.raises(CharacteriseError, match="no delay for code 2"):
        prog_study.steps({0: (1.0, 1.0), 1: (2.0, 2.0), 3: (4.0, 4.0)})


def row(name, area, least, drawn=True, chosen=False):
    return {"name": name, "area_um2": area, "least_step_ps": least, "drawn": drawn, "chosen": chosen}


@pytest.mark.parametrize("least, inside", [(19.9, False), (20.0, True), (20.1, True)])
def test_least_step_edge(least, inside):
    assert (prog_study.best([row("edge", 28.8, least)]) is not None) == inside


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_least_area_in_both_orders(order):
    rows = [row("small", 28.8, 21.0), row("large", 31.0, 30.0)]
    assert prog_study.best([rows[order[0]], rows[order[1]]])["name"] == "small"


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_equal_areas_take_the_larger_step_in_both_orders(order):
    rows = [row("fine", 28.8, 20.5), row("coarse", 28.8, 21.0)]
    assert prog_study.best([rows[order[0]], rows[order[1]]])["name"] == "coarse"


def test_a_structure_not_drawn_is_never_picked():
    rows = [row("schematic", None, 60.0, drawn=False), row("drawn", 28.8, 21.0)]
    assert prog_study.best(rows)["name"] == "drawn"


def test_judge_fails_a_smaller_candidate_with_the_steps():
    rows = [row("own", 31.0, 25.0, chosen=True), row("small", 28.8, 21.0)]
    with pytest.raises(CharacteriseError, match="candidate small steps by 20.0 ps in 28.8"):
        prog_study.judge(rows)


def test_judge_fails_own_steps_under_the_least():
    rows = [row("own", 28.8, 19.5, chosen=True), row("large", 31.0, 25.0)]
    with pytest.raises(CharacteriseError, match="step by 19.5 ps, less than 20.0"):
        prog_study.judge(rows)


def test_judge_passes_the_cell():
    prog_study.judge([row("own", 28.8, 21.0, chosen=True), row("large", 31.0, 25.0)])


def test_schematic_of_a_candidate():
    text = prog_study.schematic("cand", SIZES)
    devices = [line.split() for line in text.splitlines() if line.startswith("M")]
    assert [device[1:5] for device in devices] == [
        ["n1", "A", "VSS", "VSS"], ["n1", "A", "VDD", "VDD"], ["S0", "n1", "S0", "VDD"],
        ["S1", "n1", "S1", "VDD"], ["X", "n1", "VSS", "VSS"], ["X", "n1", "VDD", "VDD"]]
    assert devices[1][6:8] == ["w=0.30u", "l=0.15u"]
    assert devices[3][6:8] == ["w=1.20u", "l=0.50u"]


def test_schematic_matches_the_cells_cdl():
    # the committed CDL is written apart; it must hold the same devices as the study's
    study = [line.split()[1:] for line in prog_study.schematic("hidly_prog4", SIZES).splitlines() if line.startswith("M")]
    committed = [line.split()[1:] for line in (ROOT / "cells" / "cdl" / "hidly_prog4.cdl").read_text().splitlines()
                 if line.startswith("M")]
    assert study == committed


# TABLE FOR THE CELLS NOTE

def test_table_of_the_committed_study():
    data = __import__("json").loads(prog_study.OUT.read_text())
    lines = prog_study.table(data).splitlines()
    assert len(lines) == 2 + len(data["candidates"])
    [chosen] = [line for line in lines if line.endswith("| yes |")]
    assert chosen.startswith("| v_n050_p015_w060_l050 | 13 | 28.8288 |")
    assert any(line.startswith("| tapped_chain | not drawn |  |") for line in lines)


def test_table_of_a_garbled_file_fails(tmp_path, capsys):
    path = tmp_path / "candidates.json"
    path.write_text('{"candidates": [{"name": "x"}]}')
    assert prog_study.main(["--table", "--out", str(path)]) == 2
    assert f"{path}: candidates[0]: no drawn" in capsys.readouterr().err


def test_the_committed_study_has_the_shape_of_a_table():
    assert prog_study.read_study(prog_study.OUT)["candidates"]


@pytest.mark.parametrize("field, value, message", [
    ("area_um2", None, "candidates[0].area_um2: expected a number, got None"),
    ("chosen", "yes", "candidates[0].chosen: expected true or false, got 'yes'"),
    ("energy_fj", [1.0, "2"], "candidates[0].energy_fj: expected a list of numbers"),
])
def test_a_field_of_the_wrong_kind_fails(field, value, message, tmp_path):
    data = json.loads(prog_study.OUT.read_text())
    data["candidates"][0][field] = value
    path = tmp_path / "candidates.json"
    path.write_text(json.dumps(data))
    with pytest.raises(CharacteriseError, match=re.escape(message)):
        prog_study.read_study(path)
