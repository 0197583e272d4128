import pytest

from hilint import stdcell_report as report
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
    results = [("template", None, template, None), ("guardring", None, ring, None)]
    assert report.by_cell(results) == {"x": per_deck(1, 2), "y": per_deck(0, 0)}


def test_ratio_is_decks_over_kit():
    assert report.ratio(30.0, 300.0) == pytest.approx(0.1)
    assert report.ratio(300.0, 30.0) == pytest.approx(10.0)
    with pytest.raises(report.ReportError, match="cannot be divided by"):
        report.ratio(1.0, 0.0)


def test_markers_counted():
    assert report.count_markers(CASES / "two_markers.lyrdb.xml") == 2


@pytest.mark.parametrize("name, message", [
    ("garbled.lyrdb.xml", "unreadable marker database"),
    ("no_items.lyrdb.xml", "no items section"),
    ("nowhere.lyrdb", "unreadable marker database"),
])
def test_bad_marker_database_fails(name, message):
    with pytest.raises(report.ReportError, match=message):
        report.count_markers(CASES / name)


# KIT DRC RUNS
# A stand-in runner is put where the kit's runner lies under a made-up PDK_ROOT.
def stand_in(tmp_path, monkeypatch, script):
    runner = tmp_path / "pdk" / report.KIT_DRC
    runner.parent.mkdir(parents=True)
    runner.symlink_to(CASES / script)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))


def test_kit_drc_counts_a_finished_run(tmp_path, monkeypatch):
    stand_in(tmp_path, monkeypatch, "finished_drc.py")
    assert report.kit_drc("any.gds", ["cell_a", "cell_b"], tmp_path / "out", 2) == {"cell_a": 2, "cell_b": 2}


def test_kit_drc_stopped_run_fails(tmp_path, monkeypatch):
    stand_in(tmp_path, monkeypatch, "stopped_drc.py")
    with pytest.raises(report.ReportError, match="kit DRC on cell_a failed"):
        report.kit_drc("any.gds", ["cell_a"], tmp_path / "out", 1)
