import klayout.db as db
import pytest

from hilint import check, stdcell_report as report
from conftest import ROOT

CASES = ROOT / "tests" / "cases" / "report"


def per_deck(template, guardring):
    return {"template": template, "guardring": guardring}


@pytest.mark.parametrize("counts", [
    {"sg13g2_a": per_deck(3, 0), "sg13g2_b": per_deck(1, 6)},
    {"sg13g2_b": per_deck(1, 6), "sg13g2_a": per_deck(3, 0)},
])
def test_worst_cell_first_in_either_order(counts):
    assert report.worst_cells(counts, 2) == [("sg13g2_b", 7), ("sg13g2_a", 3)]


def test_worst_cells_ties_by_name_and_skips_clean():
    counts = {"c": per_deck(2, 0), "a": per_deck(0, 2), "b": per_deck(0, 0), "d": per_deck(4, 1)}
    assert report.worst_cells(counts, 10) == [("d", 5), ("a", 2), ("c", 2)]
    assert report.worst_cells(counts, 1) == [("d", 5)]


def test_by_cell_keeps_the_decks_apart():
    template = {"x": {"template.height": {"count": 1, "at": [[0, 0, 1, 1]]}}}
    ring = {"x": {"ring.ptap.closed": {"count": 2, "at": [[0, 0, 1, 1]] * 2}},
            "y": {"ring.ptap.closed": {"count": 0, "at": []}}}
    results = [check.Result(check.Run(deck, f"{deck}.drc", None, [], {}), findings, {}, None)
               for deck, findings in (("template", template), ("guardring", ring))]
    assert report.by_cell(results) == {"x": per_deck(1, 2), "y": per_deck(0, 0)}


def test_ratio_is_decks_over_kit():
    assert report.ratio(30.0, 300.0) == pytest.approx(0.1)
    assert report.ratio(300.0, 30.0) == pytest.approx(10.0)
    with pytest.raises(report.ReportError, match="cannot be divided by"):
        report.ratio(1.0, 0.0)


def test_markers_counted_by_cell():
    assert report.markers_by_cell(CASES / "two_markers.lyrdb.xml") == {"top": 2}


@pytest.mark.parametrize("name, message", [
    ("garbled.lyrdb.xml", "unreadable marker database"),
    ("no_items.lyrdb.xml", "no items section"),
    ("no_cell.lyrdb.xml", "marker 2 names no cell"),
    ("nowhere.lyrdb", "unreadable marker database"),
])
def test_bad_marker_database_fails(name, message):
    with pytest.raises(report.ReportError, match=message):
        report.markers_by_cell(CASES / name)


def test_markers_outside_the_placed_cells_are_named():
    line = report.marker_line({"sg13g2_a": 2, "HILINT_ALL_CELLS": 1}, ["sg13g2_a", "sg13g2_b"])
    assert line == ("Markers from the kit's DRC: 3, in 1 of the 2 cells (sg13g2_a 2). Markers reported in "
                    "cells that are not among the placed cells: HILINT_ALL_CELLS 1.")


# ONE TOP CELL
def two_cells(path):
    layout = db.Layout()
    layout.dbu = 0.001
    layer = layout.layer(1, 0)
    for name, width in (("cell_a", 3000), ("cell_b", 5000)):
        layout.create_cell(name).shapes(layer).insert(db.Box(-200, 0, width, 4000))
    layout.write(str(path))


def test_every_cell_placed_apart(tmp_path):
    two_cells(tmp_path / "two.gds")
    top = report.place_all(tmp_path / "two.gds", ["cell_a", "cell_b"], tmp_path / "all.gds")
    layout = db.Layout()
    layout.read(str(tmp_path / "all.gds"))
    assert [layout.cell(index).name for index in layout.each_top_cell()] == [top]
    boxes = sorted((instance.bbox() for instance in layout.cell(top).each_inst()), key=lambda box: box.left)
    assert [box.width() for box in boxes] == [3200, 5200]
    assert boxes[1].left - boxes[0].right == report.GAP_UM * 1000


def test_placing_a_missing_cell_fails(tmp_path):
    two_cells(tmp_path / "two.gds")
    with pytest.raises(report.ReportError, match="cell not found: cell_c"):
        report.place_all(tmp_path / "two.gds", ["cell_a", "cell_c"], tmp_path / "all.gds")


def test_placing_into_a_taken_name_fails(tmp_path):
    two_cells(tmp_path / "two.gds")
    report.place_all(tmp_path / "two.gds", ["cell_a"], tmp_path / "all.gds")
    with pytest.raises(report.ReportError, match=f"already has a cell {report.ALL_CELLS}"):
        report.place_all(tmp_path / "all.gds", ["cell_a"], tmp_path / "again.gds")


# TIME TABLE
class Times:
    def __init__(self, wall, cpu):
        self.wall, self.cpu = wall, cpu


def test_time_table_puts_both_decks_over_the_kit(tmp_path):
    times = {"decks": {"template": Times(4.0, 3.0), "guardring": Times(6.0, 7.0)}, "kit": Times(80.0, 100.0)}
    counts = {"template.height": {"count": 0, "cells": 1, "with": 0, "not_applicable": set()}}
    report.write(tmp_path / "report.md", "commit abc", counts, {}, [], {}, times, ["sg13g2_a"])
    text = (tmp_path / "report.md").read_text()
    # (4 + 6) / 80 = 0.125 wall and (3 + 7) / 100 = 0.1 CPU
    assert "| both decks | 10.0 | 10.0 |" in text
    assert "| both decks over the kit's DRC | 0.125 | 0.100 |" in text
    assert "| guard-ring deck | 6.0 | 7.0 |" in text


# KIT DRC RUNS
# A stand-in runner is put where the kit's runner lies under a made-up PDK_ROOT.
def stand_in(tmp_path, monkeypatch, script):
    runner = tmp_path / "pdk" / "ihp-sg13g2" / report.KIT_DRC
    runner.parent.mkdir(parents=True)
    runner.symlink_to(CASES / script)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))


def test_kit_drc_counts_a_finished_run(tmp_path, monkeypatch):
    stand_in(tmp_path, monkeypatch, "finished_drc.py")
    assert report.kit_drc("any.gds", "top", tmp_path / "out") == {"top": 2}


def test_kit_drc_stopped_run_fails(tmp_path, monkeypatch):
    stand_in(tmp_path, monkeypatch, "stopped_drc.py")
    with pytest.raises(report.ReportError, match="kit DRC on top failed"):
        report.kit_drc("any.gds", "top", tmp_path / "out")


def test_report_without_the_kit_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    assert report.main(["--out", str(tmp_path / "out"), "--report", str(tmp_path / "report.md")]) == 2
    assert "PDK_ROOT is not set" in capsys.readouterr().err
    assert not (tmp_path / "report.md").exists()


# READINGS
def counts_of(**rules):
    return {rule.replace("_", "."): {"count": count} for rule, count in rules.items()}


READ = {"template.height": ("sg13g2_a", report.TRUE, "one track tall")}
FOUND = {"sg13g2_a": {"template.height": {"count": 1, "at": [[0.0, 0.0, 1.0, 4.0]]}}}


def test_reading_gives_the_first_marker_of_its_cell():
    rows = report.opened(counts_of(template_height=1), FOUND, READ)
    assert rows == [("template.height", "sg13g2_a", [0.0, 0.0, 1.0, 4.0], report.TRUE, "one track tall")]


def test_rule_that_fired_unopened_fails():
    with pytest.raises(report.ReportError, match="template.site: 2 findings and none of them opened"):
        report.opened(counts_of(template_height=1, template_site=2), FOUND, READ)


def test_reading_of_a_cell_without_the_finding_fails():
    moved = {"template.height": ("sg13g2_b", report.TRUE, "one track tall")}
    with pytest.raises(report.ReportError, match="opens sg13g2_b, where this run found nothing"):
        report.opened(counts_of(template_height=1), FOUND, moved)


def test_reading_of_a_rule_that_found_nothing_fails():
    with pytest.raises(report.ReportError, match="found nothing in this run, but a reading"):
        report.opened(counts_of(template_height=0), {}, READ)


def test_findings_of_both_decks_are_merged():
    template = {"x": {"template.height": {"count": 1, "at": [[0, 0, 1, 1]]}}}
    ring = {"x": {"ring.ptap.closed": {"count": 0, "at": []}}}
    results = [check.Result(check.Run(deck, f"{deck}.drc", None, [], {}), findings, {}, None)
               for deck, findings in (("template", template), ("guardring", ring))]
    assert set(report.merged_findings(results)["x"]) == {"template.height", "ring.ptap.closed"}
