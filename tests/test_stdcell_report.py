import pytest

from hilint import stdcell_report as report
from conftest import ROOT

CASES = ROOT / "tests" / "cases" / "report"


@pytest.mark.parametrize("totals", [
    {"sg13g2_a": 3, "sg13g2_b": 7},
    {"sg13g2_b": 7, "sg13g2_a": 3},
])
def test_worst_cell_first_in_either_order(totals):
    assert report.worst_cells(totals, 2) == [("sg13g2_b", 7), ("sg13g2_a", 3)]


def test_worst_cells_ties_by_name_and_skips_clean():
    totals = {"c": 2, "a": 2, "b": 0, "d": 5}
    assert report.worst_cells(totals, 10) == [("d", 5), ("a", 2), ("c", 2)]
    assert report.worst_cells(totals, 1) == [("d", 5)]


def test_by_cell_sums_both_decks():
    template = {"x": {"template.height": {"count": 1, "at": [[0, 0, 1, 1]]}}}
    ring = {"x": {"ring.ptap.closed": {"count": 2, "at": [[0, 0, 1, 1]] * 2}},
            "y": {"ring.ptap.closed": {"count": 0, "at": []}}}
    results = [("template", None, template, None), ("guardring", None, ring, None)]
    assert report.by_cell(results) == {"x": 3, "y": 0}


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
