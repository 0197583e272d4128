import dataclasses
import hashlib
import json

import pytest

from hilint import datasheet, kit, liberty
from conftest import ROOT

CASES = ROOT / "tests" / "cases" / "datasheet"
FIXTURES = ROOT / "tests" / "fixtures" / "datasheet"


@pytest.fixture(autouse=True)
def case_reasons(monkeypatch):
    # both case cells give less delay per area than the kit cell
    monkeypatch.setattr(datasheet, "SHORTFALLS", {"hidly_hold_x9": "Case reason.", "hidly_hold_x8": "Case reason."})


@pytest.fixture(scope="module")
def sources():
    return datasheet.gather(CASES, CASES / "report.json", CASES / "candidates.json")


def case_cell(sources, name):
    ours = sources.corners[0][1]
    return ours, datasheet.find_cell(ours, name)


# POINT AND TABLES

def test_kit_point_is_its_second_slew_and_load(sources):
    assert (sources.point.slew_ps, sources.point.load_ff) == (pytest.approx(96.6), pytest.approx(23.4))


def test_kit_delay_cell_at_the_point_is_its_table_entry():
    kit_library = datasheet.read_library(kit.stdcell_liberty(kit.corner("tt")))
    group = datasheet.find_cell(kit_library, datasheet.KIT_DELAY_CELL)
    point = datasheet.datasheet_point(kit_library)
    found, on_grid = datasheet.timing(kit_library, group, point)
    [(_, _, tables)] = liberty.arc_tables(group, kit_library.path, "timing", ("cell_rise", "cell_fall"))
    assert found["cell_rise"] == pytest.approx(tables["cell_rise"][2][1][1] * 1000) == pytest.approx(463.611)
    assert found["cell_fall"] == pytest.approx(tables["cell_fall"][2][1][1] * 1000) == pytest.approx(480.173)
    assert on_grid


@pytest.mark.parametrize("name, expected", [
    ("hidly_hold_x9", (500.0, 400.0, 120.0, 90.0)),   # rise > fall
    ("fall_slow", (300.0, 600.0, 80.0, 150.0)),       # fall > rise
])
def test_entry_at_the_point_in_both_orders(sources, name, expected):
    # every neighbour of row 2, column 2 holds another value, so an index off by one shows
    ours, group = case_cell(sources, name)
    found, on_grid = datasheet.timing(ours, group, sources.point)
    kinds = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
    assert tuple(found[kind] for kind in kinds) == pytest.approx(expected)
    assert on_grid


def test_delay_per_area_by_hand(sources):
    # cell_rise 0.50 ns and cell_fall 0.40 ns at (96.6 ps, 23.4 fF), area 20 um2 in the
    # report case: 500 / 20 = 25.0 and 400 / 20 = 20.0 ps/um2
    ours, group = case_cell(sources, "hidly_hold_x9")
    cell_area = datasheet.area(sources.figures, "hidly_hold_x9", sources.report)
    assert datasheet.per_area(ours, group, sources.point, cell_area) == (
        pytest.approx(500.0), pytest.approx(400.0), pytest.approx(25.0), pytest.approx(20.0), True)


def test_double_drive_is_interpolated_and_read_at_its_own_load(sources):
    # load index 0, 46.8, 93.6 fF: 23.4 fF is halfway, so the rise is (0.60 + 0.80) / 2 = 0.70 ns,
    # and the row at 46.8 fF is the entry 0.80 ns
    ours, group = case_cell(sources, "hidly_hold_x8")
    points = datasheet.loads(ours, group, sources.point)
    assert [point.load_ff for point in points] == pytest.approx([23.4, 46.8])
    found, on_grid = datasheet.timing(ours, group, points[0])
    assert (found["cell_rise"], found["cell_fall"], on_grid) == (pytest.approx(700.0), pytest.approx(600.0), False)
    found, on_grid = datasheet.timing(ours, group, points[1])
    assert (found["cell_rise"], on_grid) == (pytest.approx(800.0), True)


# DRIVER COST
# sg13g2_buf_1 at tt, 96.6 ps: load index 1, 23.4, 39 fF ..., cell_rise 82.9743, 149.228 ps,
# cell_fall 85.4813, 142.136 ps, rise_transition 18.1928, 104.025 ps, fall_transition 17.0934, 80.3422 ps.

@pytest.fixture(scope="module")
def kit_tt():
    return datasheet.read_library(kit.stdcell_liberty(kit.corner("tt")))


@pytest.mark.parametrize("load_ff", [0.99, 300.01])
def test_driver_load_just_past_the_table_fails(kit_tt, sources, load_ff):
    with pytest.raises(liberty.LibertyError, match=f"sg13g2_buf_1 into {load_ff:g} fF: load .* lies outside"):
        datasheet.driver_cost(kit_tt, "sg13g2_buf_1", load_ff, sources.point)


@pytest.mark.parametrize("load_ff", [1.0, 300.0])
def test_driver_load_at_the_table_ends(kit_tt, sources, load_ff):
    assert datasheet.driver_cost(kit_tt, "sg13g2_buf_1", load_ff, sources.point)["cell_rise"] > 0


def test_driver_load_on_a_grid_point(kit_tt, sources):
    found = datasheet.driver_cost(kit_tt, "sg13g2_buf_1", 23.4, sources.point)
    assert [found[kind] for kind in datasheet.KINDS] == pytest.approx([149.228, 142.136, 104.025, 80.3422])


def test_driver_load_between_grid_points(kit_tt, sources):
    share = (15.52 - 1.0) / (23.4 - 1.0)
    expected = [low + share * (high - low) for low, high in
                ((82.9743, 149.228), (85.4813, 142.136), (18.1928, 104.025), (17.0934, 80.3422))]
    found = datasheet.driver_cost(kit_tt, "sg13g2_buf_1", 15.52, sources.point)
    assert [found[kind] for kind in datasheet.KINDS] == pytest.approx(expected)
    assert found["cell_rise"] == pytest.approx(125.92, abs=0.01)


def test_missing_driver_fails(kit_tt, sources):
    with pytest.raises(liberty.LibertyError, match="no cell sg13g2_buf_99"):
        datasheet.driver_cost(kit_tt, "sg13g2_buf_99", 15.52, sources.point)


@pytest.mark.parametrize("pin", ["B", "X"])
def test_missing_input_pin_fails(sources, pin):
    ours, _ = case_cell(sources, "hidly_hold_x9")
    assert datasheet.input_capacitance(ours, "hidly_hold_x9", "A") == pytest.approx(1.5)
    with pytest.raises(liberty.LibertyError, match=f"hidly_hold_x9 has no input pin {pin}"):
        datasheet.input_capacitance(ours, "hidly_hold_x9", pin)


def test_missing_driver_corner_fails(sources, monkeypatch):
    monkeypatch.setattr(datasheet, "DRIVER_CORNER", "ff")
    with pytest.raises(datasheet.DatasheetError, match="no corner ff among tt, ss"):
        datasheet.driver_lines("hidly_hold_x9", sources)


# DELAY AGAINST LOAD

def test_curve_reads_every_load_index_at_the_slew(sources):
    # row 2 of each table of the case cell, at 1, 23.4 and 39 fF
    ours, group = case_cell(sources, "hidly_hold_x9")
    points = datasheet.curve(ours, group, sources.point)
    assert [load for load, _ in points] == pytest.approx([1.0, 23.4, 39.0])
    assert [found["cell_rise"] for _, found in points] == pytest.approx([350.0, 500.0, 550.0])
    assert [found["cell_fall"] for _, found in points] == pytest.approx([290.0, 400.0, 440.0])


@pytest.mark.parametrize("name, kit_cell", [
    ("inv_x1", "sg13g2_inv_1"),
    ("buf_x4", "sg13g2_buf_4"),
    ("hidly_hold_x1", "sg13g2_dlygate4sd3_1"),
    ("hidly_hold_x2", "sg13g2_dlygate4sd3_1"),
    ("fall_slow", None),
])
def test_peer(name, kit_cell):
    assert datasheet.peer(name) == kit_cell


def test_delay_plot_is_the_same_on_a_second_run(sources, tmp_path):
    first, second = tmp_path / "first.png", tmp_path / "second.png"
    datasheet.plot_delays("hidly_hold_x9", sources, first)
    datasheet.plot_delays("hidly_hold_x9", sources, second)
    assert first.read_bytes().startswith(b"\x89PNG")
    assert first.read_bytes() == second.read_bytes()
    assert b"Software" not in first.read_bytes() and b"matplotlib" not in first.read_bytes()


def test_delay_plot_into_a_missing_folder_fails(sources, tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="cannot write"):
        datasheet.plot_delays("hidly_hold_x9", sources, tmp_path / "none" / "delay.png")


# DATASHEET

def test_hold_cell_datasheet(sources):
    text = datasheet.render("hidly_hold_x9", sources)
    assert text.startswith("<!-- Written by hilint.datasheet at commit ")
    assert "`make datasheets` writes it again. -->\n# hidly_hold_x9\n" in text
    assert "written by a test case in the shape of hilint.hold_study's output" in text
    assert "| tt | 23.4 | hidly_hold_x9 | 20.0000 | 1.50 | 500.0 | 400.0 | 25.0 | 20.0 |" in text
    # 463.611 / 16.3296 = 28.39 and 480.173 / 16.3296 = 29.40
    assert "| tt | 23.4 | sg13g2_dlygate4sd3_1 | 16.3296 | 1.50 | 463.6 | 480.2 | 28.4 | 29.4 |" in text
    # 470.1 / 15.5232 = 30.28 and 460.2 / 15.5232 = 29.65
    assert "| 470.1 | 460.2 | 30.3 | 29.6 | yes |" in text
    assert "*" not in text
    # sg13g2_buf_1 into 1.5 fF: 82.9743 + 0.5 / 22.4 * (149.228 - 82.9743) = 84.45 ps on the rise and
    # 85.4813 + 0.5 / 22.4 * (142.136 - 85.4813) = 86.746 ps on the fall, 86.750 ps into the kit cell's 1.50175 fF
    assert "| hidly_hold_x9 | 1.50 | 84.5 | 86.7 | 20.1 | 18.5 | tests/cases/datasheet/hilint_tt_1p20V_25C.lib |" in text
    assert "| sg13g2_dlygate4sd3_1 | 1.50 | 84.5 | 86.8 | 20.1 | 18.5 | sg13g2_stdcell_typ_1p20V_25C.lib (kit) |" in text
    assert "changes the delay of sg13g2_buf_1 by +0.0 ps on the rise and +0.0 ps on the fall at tt." in text
    assert "![hidly_hold_x9 layout](hidly_hold_x9_layout.png)" in text
    assert "![hidly_hold_x9 delay against load](hidly_hold_x9_delay.png)" in text


def test_double_drive_rows_are_marked(tmp_path):
    candidates = json.loads((CASES / "candidates.json").read_text())
    candidates["cells"]["hidly_hold_x8"] = candidates["cells"]["hidly_hold_x9"]
    (tmp_path / "candidates.json").write_text(json.dumps(candidates))
    text = datasheet.render("hidly_hold_x8", datasheet.gather(CASES, CASES / "report.json", tmp_path / "candidates.json"))
    assert "| tt | 23.4 | 700.0 * | 600.0 * |" in text
    assert "| tt | 46.8 | 800.0 | 700.0 |" in text
    # 700 / 30 = 23.33 and 600 / 30 = 20.0
    assert "| tt | 23.4 | hidly_hold_x8 | 30.0000 | 1.50 | 700.0 * | 600.0 * | 23.3 * | 20.0 * |" in text


def test_inverter_datasheet_from_the_committed_liberty():
    sources = datasheet.gather(ROOT / "lib", FIXTURES / "report.json", CASES / "candidates.json")
    text = datasheet.render("inv_x1", sources)
    assert "In inv_x1, output Y is !A" in text
    assert "| tt | 23.4 | 116.7 | 104.0 |" in text
    assert "with sg13g2_inv_1 from the kit's Liberty files dashed beside it" in text
    assert "Delay per area" not in text and "Load on the driver" not in text


def one_box_gds(path):
    import klayout.db as db
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(path.stem)
    cell.shapes(layout.layer(8, 0)).insert(db.Box(0, 0, 2000, 4000))
    layout.write(str(path))


def test_write_gives_the_pictures_and_the_text(tmp_path, described):
    one_box_gds(tmp_path / "hidly_hold_x9.gds")
    paths = datasheet.write(["hidly_hold_x9"], CASES, CASES / "report.json", CASES / "candidates.json",
                            tmp_path / "out", gds=tmp_path)
    assert [path.name for path in paths] == ["hidly_hold_x9.md", "hidly_hold_x9_layout.png", "hidly_hold_x9_delay.png"]
    for path in paths[1:]:
        assert path.read_bytes().startswith(b"\x89PNG")
    # an output folder outside the project leaves nothing out of the tree's state
    assert described == [[]]
    assert paths[0].read_text().startswith("<!-- Written by hilint.datasheet at commit 1234567 from ")


# THE RUN NAMED

LIBS = ["tests/cases/datasheet/hilint_tt_1p20V_25C.lib", "tests/cases/datasheet/hilint_ss_1p08V_125C.lib"]


@pytest.fixture
def described(monkeypatch):
    """gitstate.describe as a fixed commit; the excluded paths of each call."""
    calls = []
    monkeypatch.setattr(datasheet.gitstate, "describe",
                        lambda excluded=(): calls.append(list(excluded)) or "commit 1234567")
    return calls


def signoff_report(tmp_path, inputs):
    """The case report with an inputs table, as sign-off writes it."""
    data = json.loads((CASES / "report.json").read_text()) | {"inputs": inputs}
    path = tmp_path / "report.json"
    path.write_text(json.dumps(data))
    return path


def digest(name):
    return hashlib.sha256((ROOT / name).read_bytes()).hexdigest()


def test_comment_names_the_commit_and_the_signoff_run(tmp_path, described):
    report = signoff_report(tmp_path, {name: digest(name) for name in LIBS})
    text = datasheet.render("hidly_hold_x9", datasheet.gather(CASES, report, CASES / "candidates.json"))
    assert text.splitlines()[0] == (
        "<!-- Written by hilint.datasheet at commit 1234567 from that tree's Liberty files "
        "tests/cases/datasheet/hilint_tt_1p20V_25C.lib and tests/cases/datasheet/hilint_ss_1p08V_125C.lib, "
        "with tests/cases/datasheet/candidates.json, build/gds/hidly_hold_x9.gds and the kit's sg13g2_stdcell "
        f"Liberty files, and from its sign-off run ({report}, whose 2 input files are unchanged since the run); "
        "`make datasheets` writes it again. -->")
    # the datasheets' own folder is left out of the tree's state
    assert described == [["doc/datasheets"]]


def test_report_without_inputs_is_named_as_not_tied(described):
    text = datasheet.render("hidly_hold_x9", datasheet.gather(CASES, CASES / "report.json", CASES / "candidates.json"))
    assert ("and from sign-off's tests/cases/datasheet/report.json, which lists no input files and so is not tied "
            "to that tree; `make datasheets` writes it again. -->\n") in text


def test_input_changed_since_the_signoff_run_fails(tmp_path):
    report = signoff_report(tmp_path, {LIBS[0]: digest(LIBS[0]), LIBS[1]: "0" * 64})
    with pytest.raises(datasheet.DatasheetError, match=(
            f"report.json: sign-off read {LIBS[1]} with sha256 000000000000, which is now {digest(LIBS[1])[:12]}, "
            "so its run is not of this tree")):
        datasheet.gather(CASES, report, CASES / "candidates.json")


def test_input_missing_since_the_signoff_run_fails(tmp_path):
    report = signoff_report(tmp_path, {LIBS[0]: digest(LIBS[0]), "tests/cases/datasheet/none.lib": digest(LIBS[0])})
    with pytest.raises(datasheet.DatasheetError, match="sign-off read tests/cases/datasheet/none.lib with sha256 "
                                                       r"\w{12}, which is now missing"):
        datasheet.gather(CASES, report, CASES / "candidates.json")


@pytest.mark.parametrize("inputs", [[LIBS[0]], {LIBS[0]: 1}])
def test_garbled_inputs_fail(tmp_path, inputs):
    with pytest.raises(datasheet.DatasheetError, match="report.json: inputs is not a table of file hashes"):
        datasheet.gather(CASES, signoff_report(tmp_path, inputs), CASES / "candidates.json")


# FAILURES

def test_missing_liberty_fails(tmp_path, capsys):
    assert datasheet.main(["--lib", str(tmp_path), "--report", str(FIXTURES / "report.json"),
                           "--out", str(tmp_path / "out"), "inv_x1"]) == 2
    error = capsys.readouterr().err
    assert error.startswith(f"hilint-datasheet: {tmp_path / 'hilint_tt_1p20V_25C.lib'}: cannot read")
    assert not (tmp_path / "out").exists()


def test_missing_layout_fails(tmp_path, capsys):
    assert datasheet.main(["--lib", str(CASES), "--report", str(CASES / "report.json"), "--candidates",
                           str(CASES / "candidates.json"), "--gds", str(tmp_path), "--out", str(tmp_path / "out"),
                           "hidly_hold_x9"]) == 2
    assert capsys.readouterr().err == f"hilint-datasheet: missing layout {tmp_path / 'hidly_hold_x9.gds'}\n"
    assert not (tmp_path / "out" / "hidly_hold_x9.md").exists()


def test_garbled_layout_fails(tmp_path):
    (tmp_path / "hidly_hold_x9.gds").write_text("not a layout\n")
    with pytest.raises(datasheet.DatasheetError, match="cannot draw .*hidly_hold_x9.gds"):
        datasheet.write(["hidly_hold_x9"], CASES, CASES / "report.json", CASES / "candidates.json",
                        tmp_path / "out", gds=tmp_path)


def test_garbled_liberty_fails():
    with pytest.raises(liberty.LibertyError, match=r"garbled\.lib:\d+: file ends"):
        datasheet.read_library(CASES / "garbled.lib")


def test_cell_missing_from_report_fails():
    figures = datasheet.read_figures(FIXTURES / "report.json")
    assert datasheet.area(figures, "inv_x1", FIXTURES / "report.json") == 8.8704
    with pytest.raises(datasheet.DatasheetError, match=r"datasheet/report\.json: no figure hidly_hold_x9\.area_um2"):
        datasheet.area(figures, "hidly_hold_x9", FIXTURES / "report.json")


@pytest.mark.parametrize("value", [0, "8.8704", None])
def test_area_that_is_no_area_fails(value):
    with pytest.raises(datasheet.DatasheetError, match=f"report.json: inv_x1.area_um2 is {value!r}, not an area"):
        datasheet.area({"inv_x1.area_um2": value}, "inv_x1", "report.json")


def test_garbled_report_fails():
    with pytest.raises(datasheet.DatasheetError, match=r"garbled_report\.json:\d+: "):
        datasheet.read_figures(CASES / "garbled_report.json")


def test_hold_cell_without_candidates_fails(sources, tmp_path):
    with pytest.raises(datasheet.DatasheetError, match=r"candidates\.json: no candidates for hidly_hold_x8"):
        datasheet.render("hidly_hold_x8", sources)
    sources = dataclasses.replace(sources, candidates=tmp_path / "candidates.json")
    with pytest.raises(datasheet.DatasheetError, match="candidates.json: cannot read"):
        datasheet.render("hidly_hold_x9", sources)


@pytest.mark.parametrize("chosen", [(False, False), (True, True)])
def test_exactly_one_candidate_is_chosen(tmp_path, chosen):
    candidates = json.loads((CASES / "candidates.json").read_text())
    for entry, value in zip(candidates["cells"]["hidly_hold_x9"], chosen):
        entry["chosen"] = value
    (tmp_path / "candidates.json").write_text(json.dumps(candidates))
    with pytest.raises(datasheet.DatasheetError, match=f"{sum(chosen)} candidates of hidly_hold_x9 are chosen"):
        datasheet.read_candidates(tmp_path / "candidates.json", "hidly_hold_x9")


# AIM AGAINST THE KIT CELL
# At tt the kit cell gives 463.611 ps over 16.3296 um2, 28.3908 ps/um2. The case cell
# gives 500 ps on the rise, which is that figure at 17.6114 um2.

def with_area(sources, value):
    return dataclasses.replace(sources, figures={"hidly_hold_x9.area_um2": value})


def test_just_inside_the_aim(sources):
    [line] = datasheet.aim_lines("hidly_hold_x9", with_area(sources, 17.60), reasons={})
    assert line.endswith("gives 28.4 ps/um2 on the rise against 28.4 ps/um2 for sg13g2_dlygate4sd3_1, "
                         "so it meets the kit cell's figure.")


def test_just_short_of_the_aim_needs_a_reason(sources):
    with pytest.raises(datasheet.DatasheetError, match="no reason is given"):
        datasheet.aim_lines("hidly_hold_x9", with_area(sources, 17.62), reasons={})
    [line] = datasheet.aim_lines("hidly_hold_x9", with_area(sources, 17.62), reasons={"hidly_hold_x9": "Why."})
    assert line.endswith(", 0 % less. Why.")


def test_shortfall_by_hand(sources):
    # 500 / 20 = 25.0 ps/um2, 1 - 25.0 / 28.3908 = 11.9 %
    [line] = datasheet.aim_lines("hidly_hold_x9", sources, reasons={"hidly_hold_x9": "Why."})
    assert "gives 25.0 ps/um2 on the rise against 28.4 ps/um2" in line and ", 12 % less. Why." in line


def test_a_reason_for_a_cell_that_meets_fails(sources):
    with pytest.raises(datasheet.DatasheetError, match="but a shortfall reason is given"):
        datasheet.aim_lines("hidly_hold_x9", with_area(sources, 17.60), reasons={"hidly_hold_x9": "Stale."})
