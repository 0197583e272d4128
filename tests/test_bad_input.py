import json
import re
import shutil
import subprocess
from pathlib import Path

import klayout.db as db
import pytest

from hilint import __main__ as hilint_main, check, comparison, datasheet, kit, liberty, pex, prog_study
from hilint import sidecar as sidecar_module, spec as spec_module
from conftest import ROOT
from test_decks import LAYOUTS, TEMPLATE

CASES = ROOT / "tests" / "cases" / "bad_input"
SYMMETRY = ROOT / "tests" / "cases" / "symmetry"


@pytest.fixture
def inverter(tmp_path):
    path = tmp_path / "inv.gds"
    return path, LAYOUTS.rings_as_drawn(spec_module.load(TEMPLATE), path)


def run(capsys, main, *argv):
    status = main([str(arg) for arg in argv])
    captured = capsys.readouterr()
    return status, captured.out, captured.err


def one_line(err):
    return err.count("\n") == 1 and "Traceback" not in err


def spec_with(tmp_path, edit):
    text = TEMPLATE.read_text()
    path = tmp_path / "spec.yaml"
    path.write_text(edit(text))
    return path


# BYTES THAT ARE NOT TEXT
def test_a_spec_that_is_not_text_exits_2(inverter, tmp_path, capsys):
    gds, _ = inverter
    status, _, err = run(capsys, check.main, gds, "--spec", CASES / "not_text.yaml", "--out", tmp_path / "out")
    assert status == check.BROKEN
    assert "not_text.yaml: file is not text (byte" in err


def test_a_sidecar_that_is_not_text_is_refused():
    with pytest.raises(sidecar_module.SidecarError, match="not_text.symmetry.json: file is not text"):
        sidecar_module.load(CASES / "not_text.symmetry.json", "w_equal")


def test_a_schematic_that_is_not_text_is_refused(tmp_path):
    data = json.loads((SYMMETRY / "w_equal.symmetry.json").read_text())
    data["schematic"] = str(CASES / "not_text.cdl")
    path = tmp_path / "w_equal.symmetry.json"
    path.write_text(json.dumps(data))
    with pytest.raises(sidecar_module.SidecarError, match="not_text.cdl: schematic is not text"):
        sidecar_module.load(path, "w_equal")


def test_a_liberty_file_that_is_not_text_is_refused_by_each_reader(tmp_path, capsys):
    with pytest.raises(liberty.LibertyError, match="not_text.lib: file is not text"):
        liberty.parse(CASES / "not_text.lib")
    folder = tmp_path / "lib"
    folder.mkdir()
    shutil.copy(CASES / "not_text.lib", folder / "hilint_tt_1p20V_25C.lib")
    status, _, err = run(capsys, comparison.main, "--lib", folder, "--out", tmp_path / "comparison.md")
    assert status == 2 and "is not text" in err
    status, _, err = run(capsys, datasheet.main, "--lib", folder, "--out", tmp_path / "sheets")
    assert status == 2 and "is not text" in err


def test_results_that_are_not_text_are_refused(tmp_path, capsys):
    status, _, err = run(capsys, liberty.main, CASES / "not_text.lib", tmp_path / "lib")
    assert status == 2 and "is not text" in err


# NUMBERS THAT ARE NOT FINITE
@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("track_pitch: 0.42", "track_pitch: .nan"), "track_pitch: expected a length in um, got nan"),
    (lambda text: text.replace("width: 0.48", "width: .inf"), "site.width: expected a length in um, got inf"),
])
def test_a_spec_number_that_is_not_finite_exits_2(edit, message, inverter, tmp_path, capsys):
    gds, _ = inverter
    status, _, err = run(capsys, check.main, gds, "--spec", spec_with(tmp_path, edit), "--out", tmp_path / "out")
    assert status == check.BROKEN
    assert message in err


@pytest.mark.parametrize("change, message", [
    ({"axis": {"x": float("nan")}}, "axis.x: expected a number, got nan"),
    ({"window": [0.0, -2.0, float("inf"), 3.0]}, "window: expected a number, got inf"),
])
def test_a_sidecar_number_that_is_not_finite_is_refused(change, message, tmp_path):
    data = json.loads((SYMMETRY / "w_equal.symmetry.json").read_text())
    data.update(change)
    data["schematic"] = str(SYMMETRY / "w_equal.cdl")
    path = tmp_path / "w_equal.symmetry.json"
    path.write_text(json.dumps(data))             # Python writes NaN and Infinity, as JSON allows by extension
    with pytest.raises(sidecar_module.SidecarError, match=re.escape(message)):
        sidecar_module.load(path, "w_equal")


# OUTPUT THAT CANNOT BE WRITTEN
def test_check_into_a_file_exits_2(inverter, tmp_path, capsys):
    gds, _ = inverter
    blocked = tmp_path / "blocked"
    blocked.write_text("a file where the folder should be")
    status, _, err = run(capsys, check.main, gds, "--deck", "template", "--out", blocked)
    assert status == check.BROKEN
    assert f"cannot use output folder {blocked}" in err


def test_check_under_a_file_exits_2(inverter, tmp_path, capsys):
    # the parent of --out is a regular file, which stops root as well as anyone else
    gds, _ = inverter
    (tmp_path / "file").write_text("a file where a folder should be")
    out = tmp_path / "file" / "out"
    status, _, err = run(capsys, hilint_main.main, "check", gds, "--deck", "template", "--out", out)
    assert status == check.BROKEN and one_line(err)
    assert f"cannot use output folder {out}" in err


def test_check_into_a_folder_whose_run_folder_cannot_be_made_exits_2(inverter, tmp_path, capsys):
    # Root writes into a folder of mode 0o500, so the run folder is blocked by a file of its
    # name instead: --out exists, and the clearing of an earlier run takes away folders only.
    gds, _ = inverter
    out = tmp_path / "out"
    out.mkdir()
    (out / "run000_template_inv").write_text("a file where the run folder should be")
    status, _, err = run(capsys, hilint_main.main, "check", gds, "--deck", "template", "--out", out)
    assert status == check.BROKEN and one_line(err)
    assert f"cannot use output folder {out}: run folder run000_template_inv" in err


def test_comparison_into_a_missing_folder_exits_2(tmp_path, capsys):
    status, _, err = run(capsys, comparison.main, "--out", tmp_path / "no" / "such" / "comparison.md")
    assert status == 2
    assert "cannot write" in err


def test_datasheet_into_a_file_exits_2(tmp_path, capsys):
    blocked = tmp_path / "blocked"
    blocked.write_text("a file")
    status, _, err = run(capsys, datasheet.main, "--report", ROOT / "tests" / "fixtures" / "datasheet" / "report.json",
                         "--candidates", ROOT / "tests" / "cases" / "datasheet" / "candidates.json", "--out", blocked,
                         "inv_x1")
    assert status == 2
    assert f"cannot write into {blocked}" in err


def test_liberty_into_a_file_exits_2(tmp_path, capsys):
    blocked = tmp_path / "blocked"
    blocked.write_text("a file")
    results = ROOT / "build" / "characterise" / "tt" / "results.json"
    assert results.is_file(), "run make first: no characterised results"
    status, _, err = run(capsys, liberty.main, results, blocked)
    assert status == 2
    assert "cannot write" in err


# SILENT SKIPS AND MISCOUNTS
def test_a_misspelt_spec_key_exits_2(inverter, tmp_path, capsys):
    gds, _ = inverter
    spec = spec_with(tmp_path, lambda text: text.replace("  side_extension: 0.24", "  side_extention: 0.24"))
    status, _, err = run(capsys, check.main, gds, "--spec", spec, "--out", tmp_path / "out")
    assert status == check.BROKEN
    assert "unknown key nwell.side_extention" in err


@pytest.mark.parametrize("decks", [["--deck", "symmetry"], []])
def test_a_missing_sidecar_folder_exits_2(decks, inverter, tmp_path, capsys):
    gds, _ = inverter
    status, _, err = run(capsys, check.main, gds, *decks, "--sidecars", tmp_path / "nowhere", "--out", tmp_path / "out")
    assert status == check.BROKEN
    assert "sidecar folder" in err and "does not exist" in err


@pytest.mark.parametrize("jobs", [1, 2])
def test_a_cell_and_a_layout_named_twice_are_checked_once(jobs, tmp_path, capsys):
    gds = tmp_path / "tall.gds"
    cell = LAYOUTS.height_one_step_tall(spec_module.load(TEMPLATE), gds)
    status, out, _ = run(capsys, check.main, gds, gds, "--cell", cell, "--cell", cell, "--deck", "template",
                         "--jobs", jobs, "--out", tmp_path / "out")
    assert status == check.VIOLATIONS
    assert "rule template.height: 1" in out
    assert "| template.height | 1 | 1 | 1 |" in (tmp_path / "out" / "report.md").read_text()


def test_a_spec_key_given_twice_exits_2(inverter, tmp_path, capsys):
    gds, _ = inverter
    status, _, err = run(capsys, check.main, gds, "--spec", CASES / "duplicate_key.yaml", "--out", tmp_path / "out")
    assert status == check.BROKEN and one_line(err)
    assert "duplicate_key.yaml: line 6 garbled YAML: key width given twice (first at line 5)" in err


def test_a_top_cell_name_with_a_comma_exits_2(inverter, tmp_path, capsys):
    # written here, as the repository keeps no GDS: the inverter with its top cell renamed
    gds, _ = inverter
    drawing = db.Layout()
    drawing.read(str(gds))
    drawing.top_cell().name = "inv,tap"
    layout = tmp_path / "comma.gds"
    drawing.write(str(layout))
    status, _, err = run(capsys, check.main, layout, "--deck", "template", "--out", tmp_path / "out")
    assert status == check.BROKEN and one_line(err)
    assert f"{layout}: top cell name with a comma: inv,tap" in err
    assert not list((tmp_path / "out").glob("run*"))


@pytest.mark.parametrize("name, message", [
    ("study_list.json", "study_list.json: expected a mapping at the top, got list"),
    ("study_number.json", "study_number.json: candidates: expected a list of rows, got 3"),
    ("study_delay_number.json", "study_delay_number.json: candidates[0].delay_ps: expected a list of [rise, fall], "
                                "got 224.4"),
])
def test_a_study_table_of_the_wrong_shape_exits_2(name, message, capsys):
    status, out, err = run(capsys, prog_study.main, "--table", "--out", CASES / name)
    assert status == 2 and one_line(err) and not out
    assert message in err


def test_a_garbled_liberty_area_exits_2(tmp_path, capsys):
    folder = tmp_path / "lib"
    folder.mkdir()
    for corner in kit.corners():
        shutil.copy(CASES / "garbled_area.lib", folder / Path(corner["lib"][0]).name)
    status, _, err = run(capsys, comparison.main, "--lib", folder, "--out", tmp_path / "comparison.md")
    assert status == 2 and one_line(err)
    assert re.search(r"/lib/hilint_\w+\.lib:6: area '1\.2\.3' is no number", err)
    assert not (tmp_path / "comparison.md").exists()


def test_a_kpex_netlist_cut_short_exits_2(capsys):
    cut = CASES / "kpex_cut_short.spice"
    status, out, err = run(capsys, pex.main, "compare", "--kpex", cut,
                           "--magic", ROOT / "tests" / "cases" / "pex" / "kpex_like.spice")
    assert status == 2 and one_line(err) and not out
    assert f"{cut}: .SUBCKT cml_delay has no .ENDS: the netlist is cut short" in err


def test_the_report_names_the_projects_commit_from_another_folder(inverter, tmp_path, capsys, monkeypatch):
    gds, _ = inverter
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                            text=True).stdout.strip()
    assert commit, f"{ROOT} is not a git work tree"
    monkeypatch.chdir(tmp_path)
    status, _, _ = run(capsys, check.main, gds, "--deck", "template", "--out", tmp_path / "out")
    assert status == check.CLEAN
    assert f"Project at commit {commit}" in (tmp_path / "out" / "report.md").read_text()
    assert json.loads((tmp_path / "out" / "report.json").read_text())["project"].startswith(f"commit {commit}")


def test_the_docs_offer_no_direct_deck_run():
    text = (ROOT / "doc" / "decks.md").read_text()
    assert "klayout -b -r decks/" not in text


# STALE REPORTS
def test_a_failed_run_leaves_no_earlier_report(inverter, tmp_path, capsys):
    gds, _ = inverter
    out = tmp_path / "out"
    status, _, _ = run(capsys, check.main, gds, "--deck", "template", "--out", out)
    assert status == check.CLEAN and (out / "report.md").is_file()
    spec = spec_with(tmp_path, lambda text: text.replace("track_pitch: 0.42", "track_pitch: -0.42"))
    status, _, _ = run(capsys, check.main, gds, "--spec", spec, "--out", out)
    assert status == check.BROKEN
    assert not (out / "report.md").exists() and not (out / "report.json").exists()
    assert not list(out.glob("run*"))


def test_run_folders_of_an_earlier_run_are_taken_away(inverter, tmp_path, capsys):
    gds, _ = inverter
    second = tmp_path / "second.gds"
    shutil.copy(gds, second)
    out = tmp_path / "out"
    run(capsys, check.main, gds, second, "--deck", "template", "--out", out)
    assert len(list(out.glob("run*"))) == 2
    run(capsys, check.main, gds, "--deck", "template", "--out", out)
    assert len(list(out.glob("run*"))) == 1


def test_the_report_names_its_inputs_and_is_written_whole(inverter, tmp_path, capsys):
    gds, _ = inverter
    out = tmp_path / "out"
    run(capsys, check.main, gds, "--deck", "template", "--out", out)
    report = (out / "report.md").read_text()
    assert re.search(rf"Spec: {re.escape(str(TEMPLATE))} \(sha256 [0-9a-f]{{16}}\)\. Project at commit ", report)
    assert re.search(rf"- {re.escape(str(gds))} \(sha256 [0-9a-f]{{16}}\)", report)
    data = json.loads((out / "report.json").read_text())
    assert data["complete"] and str(gds) in data["layouts"]
    assert not list(out.glob("*.partial"))


# SMALLER
def test_hilint_help_lists_the_commands(capsys):
    status, out, _ = run(capsys, hilint_main.main, "--help")
    assert status == 0
    assert "check" in out and "template, guard-ring and symmetry decks" in out


def test_check_help_shows_the_defaults(capsys):
    with pytest.raises(SystemExit) as stop:
        check.main(["--help"])
    assert stop.value.code == 0
    out = capsys.readouterr().out
    assert "hilint11t.yaml)" in out and "(default: build/check)" in out


def test_the_run_prints_its_spec(inverter, tmp_path, capsys):
    gds, _ = inverter
    _, out, _ = run(capsys, check.main, gds, "--deck", "template", "--out", tmp_path / "out")
    assert f"against spec {TEMPLATE}" in out


@pytest.mark.parametrize("value, message", [(None, "PDK_ROOT is not set"), ("/nonexistent/pdk", "PDK_ROOT=/nonexistent/pdk has none")])
def test_the_pdk_root_message_tells_unset_from_wrong(value, message, inverter, tmp_path, capsys, monkeypatch):
    gds, _ = inverter
    if value is None:
        monkeypatch.delenv("PDK_ROOT", raising=False)
    else:
        monkeypatch.setenv("PDK_ROOT", value)
    status, _, err = run(capsys, check.main, gds, "--deck", "guardring", "--out", tmp_path / "out")
    assert status == check.BROKEN
    assert message in err


def test_a_cell_name_with_a_comma_exits_2(inverter, tmp_path, capsys):
    gds, _ = inverter
    status, _, err = run(capsys, check.main, gds, "--cell", "inv,tap", "--out", tmp_path / "out")
    assert status == check.BROKEN
    assert "cell name with a comma: inv,tap" in err


def test_the_kit_run_summary_names_every_rule_that_fired():
    report = (ROOT / "doc" / "reports" / "sg13g2_stdcell.md").read_text()
    table = report.split("## Counts by rule")[1].split("\n## ")[0]
    rows = [line.split("|")[1:3] for line in table.splitlines() if line.startswith(("| template.", "| ring."))]
    fired = [rule.strip() for rule, count in rows if count.strip() not in ("0", "not applicable")]
    assert fired, "no counts in the stdcell report"
    summary = (ROOT / "doc" / "decks.md").read_text().split("## Run on the kit's library")[1]
    for rule in fired:
        either = re.sub(r"^ring\.(ptap|ntap)\.", "ring.*.", rule)
        assert rule in summary or either in summary, f"doc/decks.md does not name {rule}"


def test_a_json_input_that_is_not_text_is_refused():
    from hilint import jsonfile

    with pytest.raises(datasheet.DatasheetError, match="not_text.symmetry.json: file is not text"):
        jsonfile.read(CASES / "not_text.symmetry.json", datasheet.DatasheetError)


@pytest.mark.parametrize("constant", ["NaN", "Infinity", "-Infinity"])
def test_a_json_number_that_is_not_finite_is_refused(constant, tmp_path):
    from hilint import jsonfile

    path = tmp_path / "results.json"
    path.write_text(f'{{"library": "x", "value": {constant}}}')
    with pytest.raises(liberty.LibertyError, match=f"results.json: {constant} is not a JSON number"):
        jsonfile.read(path, liberty.LibertyError)
