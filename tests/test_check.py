import os
import shutil

import pytest

from hilint import check
from conftest import ROOT
from test_decks import LAYOUTS, TEMPLATE

CASES = ROOT / "tests" / "cases"
KIT_SPEC = ROOT / "template" / "sg13g2_stdcell.yaml"
KIT_GDS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds")


@pytest.fixture
def inverter(tmp_path):
    from hilint import spec as spec_module

    path = tmp_path / "inv.gds"
    return path, LAYOUTS.rings_as_drawn(spec_module.load(TEMPLATE), path)


def run(capsys, *argv):
    status = check.main([str(arg) for arg in argv])
    captured = capsys.readouterr()
    return status, captured.out, captured.err


# EXIT STATUS

def test_clean_cell_exits_0(inverter, tmp_path, capsys):
    gds, cell = inverter
    status, out, _ = run(capsys, gds, "--out", tmp_path / "out", "--jobs", 2)
    assert status == check.CLEAN
    assert "hilint check: 0 violations" in out
    report = (tmp_path / "out" / "report.md").read_text()
    for rule in check.RULES["template"] + check.RULES["guardring"]:
        assert f"| {rule} | 0 | 1 | 0 |" in report
    for rule in check.RULES["symmetry"]:
        assert f"| {rule} | 0 | 0 | 0 | {check.NO_SIDECAR} |" in report
    for deck in ("template", "guardring"):
        assert f"| {deck} | {gds} | 1 |" in report
    assert list((tmp_path / "out").glob("run*/*.lyrdb"))


def test_violation_exits_1_with_rule_and_place(tmp_path, capsys):
    from hilint import spec as spec_module

    gds = tmp_path / "tall.gds"
    cell = LAYOUTS.height_one_step_tall(spec_module.load(TEMPLATE), gds)
    status, out, _ = run(capsys, gds, "--deck", "template", "--out", tmp_path / "out")
    assert status == check.VIOLATIONS
    assert f"template.height {cell} at (0.960, 2.312) um, box 0.000 0.000 1.920 4.625" in out
    assert "| template.height | 1 | 1 | 1 |" in (tmp_path / "out" / "report.md").read_text()


# INPUTS THAT MUST STOP THE RUN

@pytest.mark.parametrize("argv, message", [
    (["nowhere.gds"], "nowhere.gds: no such layout"),
    (["--spec", CASES / "spec" / "garbled.yaml", "nowhere.gds"], "garbled YAML"),
    (["--spec", CASES / "spec" / "no_site.yaml", "nowhere.gds"], "site.name: missing"),
    (["--spec", CASES / "spec" / "nokit.yaml", "nowhere.gds"], "kit: unknown kit nokit"),
    (["--spec", CASES / "spec" / "unknown_pin_layer.yaml", "nowhere.gds"], "pins.layers: unknown layer Metal9"),
    (["--spec", CASES / "spec" / "nothing_here.yaml", "nowhere.gds"], "nothing_here.yaml: cannot read"),
])
def test_bad_input_exits_2(argv, message, tmp_path, capsys):
    status, _, err = run(capsys, *argv, "--out", tmp_path / "out")
    assert status == check.BROKEN
    assert message in err


def test_missing_cell_exits_2(inverter, tmp_path, capsys):
    gds, _ = inverter
    status, _, err = run(capsys, gds, "--cell", "nocell", "--out", tmp_path / "out")
    assert status == check.BROKEN
    assert "cell not found: nocell" in err


def test_unreadable_layout_exits_2(tmp_path, capsys):
    garbled = tmp_path / "garbled.gds"
    garbled.write_text("not a layout\n")
    status, _, err = run(capsys, garbled, "--out", tmp_path / "out")
    assert status == check.BROKEN
    assert "unreadable layout" in err


def test_missing_klayout_exits_2(inverter, tmp_path, capsys, monkeypatch):
    gds, _ = inverter
    monkeypatch.setenv("PATH", str(tmp_path))
    status, _, err = run(capsys, gds, "--out", tmp_path / "out")
    assert status == check.BROKEN
    assert "missing tool: klayout" in err


def test_missing_kit_exits_2(inverter, tmp_path, capsys, monkeypatch):
    gds, _ = inverter
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    status, _, err = run(capsys, gds, "--deck", "guardring", "--out", tmp_path / "out")
    assert status == check.BROKEN
    assert "needs the kit's LVS rule decks" in err


@pytest.mark.parametrize("deck, message", [
    ("crashing_deck.drc", "template deck failed (exit 1): ERROR"),
    ("quiet_deck.drc", "template deck wrote no summary"),
])
def test_broken_deck_exits_2(deck, message, inverter, tmp_path, capsys, monkeypatch):
    gds, _ = inverter
    decks = tmp_path / "decks"
    decks.mkdir()
    shutil.copy(CASES / "check" / deck, decks / "template.drc")
    monkeypatch.setattr(check, "DECK_DIR", decks)
    status, _, err = run(capsys, gds, "--deck", "template", "--out", tmp_path / "out")
    assert status == check.BROKEN
    assert message in err


@pytest.mark.parametrize("summary, message", [
    ("summary_missing_rule.json", "the template deck's rules are"),
    ("summary_count_mismatch.json", "inv_x1 template.height: count 2 does not match its markers"),
    ("summary_garbled.json", "garbled summary"),
    ("summary_nowhere.json", "wrote no summary"),
])
def test_incomplete_summary_is_refused(summary, message, tmp_path):
    log = tmp_path / "deck.log"
    log.write_text("")
    with pytest.raises(check.CheckError, match=message):
        check.read_summary("template", ["inv_x1"], 0, CASES / "check" / summary, log)


# THE KIT'S LIBRARY
# Counted from the kit's layout of sg13g2_inv_1: its ptap and ntap are plain
# stripes under the rails, contacted to them, so neither is a loop, and its
# one gate poly crosses both diffusions, giving one NMOS and one PMOS gate.
INV_1 = {"ring.ptap.closed": 1, "ring.ntap.closed": 1, "ring.device.enclosed": 2}


def test_kit_inverter_counts(tmp_path, capsys):
    status, out, _ = run(capsys, "--spec", KIT_SPEC, KIT_GDS, "--cell", "sg13g2_inv_1", "--out", tmp_path / "out")
    assert status == check.VIOLATIONS
    for rule in check.RULES["template"] + check.RULES["guardring"]:
        assert f"rule {rule}: {INV_1.get(rule, 0)}" in out
    assert "rule ring.ptap.width: 0 (not applicable: the spec states no guard ring" in out
