import importlib.util
import json
import os
import re
from pathlib import Path

import pytest

from hilint import check, sidecar as sidecar_module, spec as spec_module
from conftest import ROOT

TEMPLATE = ROOT / "template" / "hilint11t.yaml"
CASES = ROOT / "tests" / "cases" / "symmetry"
BROKEN = CASES / "broken"

# Cases whose deck gives the wrong answer stay in the list, marked here with
# the reason; they are reported as expected failures and do not fail CI.
MISSES = {
    "length_diagonal": "no axis-aligned square wider than a 45 degree wire's width over sqrt(2) fits in it, "
                       "so it reads 1.41 times too long (28.18 against 20.00 um with the pads)",
}


def layouts():
    module_spec = importlib.util.spec_from_file_location("symmetry_layouts", CASES / "layouts.py")
    module = importlib.util.module_from_spec(module_spec)
    module_spec.loader.exec_module(module)
    return module


LAYOUTS = layouts()

# RULE CASES
# (rule, outcome, drawer). Device and net cases list their pair in both
# orders; a failing pair gives two markers for each entry of its sidecar.
GROUPS = {"device": "devices", "follower": "followers", "net": "nets"}
CASE_LIST = [
    ("sym.xor.Activ", "pass", "xor_exact"),
    ("sym.xor.Activ", "fail", "xor_activ_step"),
    ("sym.xor.GatPoly", "pass", "xor_exact"),
    ("sym.xor.GatPoly", "fail", "xor_gatpoly_step"),
    ("sym.xor.Metal1", "pass", "xor_exact"),
    ("sym.xor.Metal1", "fail", "xor_metal1_step"),
    ("sym.device.W", "pass", "w_equal"),
    ("sym.device.W", "fail", "w_step"),
    ("sym.device.L", "pass", "l_equal"),
    ("sym.device.L", "fail", "l_step"),
    ("sym.device.stripes", "pass", "stripes_equal"),
    ("sym.device.stripes", "fail", "stripes_one_short"),
    ("sym.device.stripes", "pass", "stripes_parallel_names"),
    ("sym.device.Nx", "pass", "hbt_nx_equal"),
    ("sym.device.Nx", "fail", "hbt_nx_one_short"),
    ("sym.follower.W", "pass", "follower_mos_equal"),
    ("sym.follower.W", "fail", "follower_w_step"),
    ("sym.follower.L", "pass", "follower_mos_equal"),
    ("sym.follower.L", "fail", "follower_l_step"),
    ("sym.follower.stripes", "pass", "follower_mos_equal"),
    ("sym.follower.stripes", "fail", "follower_stripes_one_short"),
    ("sym.follower.Nx", "pass", "follower_hbt_equal"),
    ("sym.follower.Nx", "fail", "follower_hbt_one_short"),
    ("sym.net.length", "pass", "length_um_inside"),
    ("sym.net.length", "fail", "length_um_outside"),
    ("sym.net.length", "pass", "length_percent_inside"),
    ("sym.net.length", "fail", "length_percent_outside"),
    ("sym.net.length", "pass", "length_mixed_widths"),
    ("sym.net.length", "fail", "length_narrow_in_series"),
    ("sym.net.length", "pass", "length_diagonal"),
    # one-sided layout changes against the symmetric schematic
    ("sym.device.W", "fail", "w_one_sided"),
    ("sym.device.L", "fail", "l_one_sided"),
    ("sym.device.stripes", "fail", "stripes_one_sided"),
    ("sym.device.L", "fail", "l_one_stripe"),
    ("sym.device.W", "pass", "l_one_stripe"),
    ("sym.device.W", "pass", "w_stripes_equal"),
    ("sym.device.W", "fail", "w_stripes_uneven"),
    # schematics that call subcircuits
    ("sym.device.W", "fail", "hier_pair"),
    ("sym.net.length", "pass", "hier_pair"),
    ("sym.device.W", "pass", "hier_inner"),
    ("sym.net.length", "pass", "hier_inner"),
    ("sym.follower.W", "fail", "hier_follower"),
    ("sym.device.W", "pass", "hier_named"),
    ("sym.device.Nx", "fail", "hbt_parallel"),
    ("sym.device.stripes", "pass", "hbt_parallel"),
    # emitters read one by one, and a device on the axis
    ("sym.xor.EmWiHV", "pass", "emwihv_equal"),
    ("sym.xor.EmWiHV", "fail", "emwihv_step"),
    ("sym.device.L", "pass", "emwihv_equal"),
    ("sym.device.L", "fail", "emwihv_step"),
    ("sym.device.L", "pass", "emitter2_equal"),
    ("sym.device.L", "fail", "emitter2_step"),
    ("sym.xor.EmWiHV", "fail", "emitter2_step"),
    ("sym.device.W", "pass", "hbt_we_equal"),
    ("sym.device.W", "fail", "hbt_we_step"),
    ("sym.device.L", "pass", "hbt_le_equal"),
    ("sym.device.L", "fail", "hbt_le_step"),
    ("sym.xor.EmWiHV", "pass", "tail_axis_equal"),
    ("sym.xor.EmWiHV", "fail", "tail_axis_step"),
    # vias, a rail in two pieces and a horizontal axis
    ("sym.xor.Via2", "pass", "via_equal"),
    ("sym.xor.Via2", "fail", "via_one_deleted"),
    ("sym.device.W", "pass", "joined_rail"),
    ("sym.device.W", "fail", "joined_rail_step"),
    ("sym.device.W", "pass", "axis_y_equal"),
    ("sym.device.W", "fail", "axis_y_step"),
    ("sym.xor.Activ", "pass", "axis_y_equal"),
    ("sym.xor.Activ", "fail", "axis_y_step"),
]
# Figures that the deck must read from the kit's extraction, worked out from
# the drawn sizes: two fingers of 0.5 um are one device of 1.0 um in two
# stripes, and an npn13G2 emitter is 0.07 by 0.9 um.
MEASURED = {
    "w_step": ["sym.device.W MN1 1.0 (left), MN2 1.005 (right)"],
    "l_step": ["sym.device.L MN1 0.13 (left), MN2 0.135 (right)"],
    "stripes_one_short": ["sym.device.W MN1 1.0 (left), MN2 1.0 (right)", "sym.device.stripes MN1 2 (left), MN2 1 (right)"],
    "stripes_parallel_names": ["sym.device.W MN3 1.0 (left), MN2 1.0 (right)",
                               "sym.device.stripes MN3 2 (left), MN2 2 (right)"],
    "hbt_nx_one_short": ["sym.device.W Q1 0.07 (left), Q2 0.07 (right)", "sym.device.L Q1 0.9 (left), Q2 0.9 (right)",
                         "sym.device.Nx Q1 2.0 (left), Q2 1.0 (right)", "sym.device.stripes Q1 1 (left), Q2 1 (right)"],
    "follower_hbt_one_short": ["sym.follower.Nx QF 1.0 (left), QC 2.0 (right)"],
    "length_um_outside": ["sym.net.length A 20.000 um, B 20.505 um, 0.505 um or 2.52 % apart"],
    "length_percent_inside": ["sym.net.length A 30.000 um, B 30.595 um, 0.595 um or 1.98 % apart"],
    "w_one_sided": ["sym.device.W MN1 1.0 (left), MN2 1.005 (right)"],
    "l_one_sided": ["sym.device.L MN1 0.13 (left), MN2 0.135 (right)"],
    "stripes_one_sided": ["sym.device.stripes MN1 2 (left), MN2 1 (right)"],
    "l_one_stripe": ["sym.device.L MN1 0.5 (left), MN2 0.5/0.505 (right)", "sym.device.W MN1 2.0 (left), MN2 2.0 (right)",
                     "sym.device.stripes MN1 2 (left), MN2 2 (right)"],
    "hier_pair": ["sym.device.W XLEFT.MN1 1.0 (left), XRIGHT.MN1 1.005 (right)"],
    "hier_inner": ["sym.device.W XB.MN1 1.0 (left), XB.MN2 1.0 (right)"],
    "hier_follower": ["sym.follower.W XF.MN1 0.995 (left), XC.MN1 1.0 (right)"],
    "hier_named": ["sym.device.W MN1 1.0 (left), MN2 1.0 (right)"],
    "hbt_parallel": ["sym.device.Nx QL1 3.0 (left), QR1 4.0 (right)", "sym.device.stripes QL1 2 (left), QR1 2 (right)"],
    "hier_clash": ["sym.device.W XLEFT.M1 1.0 (left), XRIGHT.M1 1.0 (right)",
                   "sym.device.Nx XLEFT.Q1 2.0 (left), XRIGHT.Q1 3.0 (right)"],
    "hier_clash_resistor": ["sym.device.Nx XLEFT.Q1 2.0 (left), XRIGHT.Q1 3.0 (right)"],
    # an npn13G2V emitter is 0.12 um wide; the kit reads a 0.075 um npn13G2 emitter as none
    "emwihv_step": ["sym.device.L Q1 1.0 (left), Q2 1.005 (right)", "sym.device.W Q1 0.12 (left), Q2 0.12 (right)"],
    "emitter2_step": ["sym.device.L Q1 1.0 (left), Q2 1.0/1.005 (right)",
                      "sym.device.Nx Q1 2.0 (left), Q2 2.0 (right)"],
    "hbt_we_step": ["sym.device.W Q1 0.07 (left), Q2 0.07/0.075 (right)",
                    "sym.device.Nx Q1 2.0 (left), Q2 1.0 (right)"],
    "hbt_le_step": ["sym.device.L Q1 1.0 (left), Q2 1.005 (right)"],
    "w_stripes_uneven": ["sym.device.W MN1 2.0 (left), MN2 2.0 (0.995/1.005) (right)",
                         "sym.device.stripes MN1 2 (left), MN2 2 (right)"],
    "joined_rail_step": ["sym.device.W MN1 1.0 (left), MN2 1.005 (right)"],
    "axis_y_step": ["sym.device.W MN1 1.0 (below), MN2 1.005 (above)"],
}
LAYER_CASES = [(f"sym.xor.{layer}", layer) for layer in sidecar_module.MIRRORED]


def run_case(name, tmp_path, drawer=None):
    """Draws the case, runs the symmetry deck through the driver and gives its findings and
    measured figures for the case's cell."""
    spec = spec_module.load(TEMPLATE)
    gds = tmp_path / f"{name}.gds"
    cell = (drawer or getattr(LAYOUTS, name))(spec, gds)
    results, _counts = check.check(TEMPLATE, [gds], [cell], ["symmetry"], tmp_path / "check", jobs=1,
                                   sidecars=CASES, asked=["symmetry"])
    findings, measured = {}, []
    for result in results:
        findings.update(result.findings[cell])
        measured += result.measured[cell]
    return findings, measured


def case_params():
    for rule, outcome, name in CASE_LIST:
        marks = [pytest.mark.xfail(reason=MISSES[name], strict=True)] if name in MISSES else []
        yield pytest.param(rule, outcome, name, id=f"{rule}-{outcome}-{name}", marks=marks)


def test_every_rule_has_both_sides():
    covered = {(rule, outcome) for rule, outcome, _ in CASE_LIST}
    covered |= {(rule, outcome) for rule, _ in LAYER_CASES for outcome in ("pass", "fail")}
    for rule in check.RULES["symmetry"]:
        assert {outcome for case_rule, outcome in covered if case_rule == rule} == {"pass", "fail"}, rule


@pytest.mark.parametrize("rule, outcome, name", list(case_params()))
def test_rule_case(rule, outcome, name, tmp_path):
    findings, measured = run_case(name, tmp_path)
    for line in MEASURED.get(name, []):
        assert line in measured, f"{line!r} not among {measured}"
    entry = findings[rule]
    assert "not_applicable" not in entry, f"{rule} did not judge {name}: {entry.get('not_applicable')}"
    if outcome == "pass":
        assert entry["count"] == 0, f"{rule} marked {entry['at']} in {name}"
    elif rule.startswith("sym.xor."):
        assert entry["count"] > 0, f"{rule} found nothing in {name}"
    else:
        entries = json.loads((CASES / f"{name}.symmetry.json").read_text())[GROUPS[rule.split(".")[1]]]
        assert entry["count"] == 2 * len(entries), f"{rule} gave {entry['count']} markers in {name} for {entries}"


# Every layer that the deck can mirror, on a row of its own in one cell. With
# every right-hand box one grid step longer, each rule must mark its own row
# and no other, which is what one run per stepped layer would show.
@pytest.fixture(scope="module")
def every_layer_stepped(tmp_path_factory):
    return run_case("xor_layers", tmp_path_factory.mktemp("stepped"),
                    lambda spec, path: LAYOUTS.xor_layers(spec, path, "every"))


@pytest.mark.parametrize("rule, layer", LAYER_CASES)
def test_one_layer_step(rule, layer, every_layer_stepped):
    findings, _ = every_layer_stepped
    row = sidecar_module.MIRRORED.index(layer)
    assert findings[rule]["count"] > 0, f"{rule} found nothing"
    for box in findings[rule]["at"]:
        assert row - 1e-6 <= box[1] and box[3] <= row + 0.5 + 1e-6, f"{rule} marked {box} outside row {row}"


def test_every_layer_mirrored_exactly(tmp_path):
    findings, _ = run_case("xor_layers", tmp_path, lambda spec, path: LAYOUTS.xor_layers(spec, path, None))
    for rule, _layer in LAYER_CASES:
        assert findings[rule] == {"count": 0, "at": []}, rule


def test_one_deleted_via_fires_its_own_rule_alone(tmp_path):
    findings, _ = run_case("via_one_deleted", tmp_path)
    fired = sorted(rule for rule, entry in findings.items() if entry["count"])
    assert fired == ["sym.xor.Via2"], fired
    assert findings["sym.xor.Via2"]["count"] == 2


# MEASURED LENGTHS
# Case S1 of the design review, worked out from the drawn sizes: 20 um of
# 1.0 um wire against 10 + 2 + 10 um, the 2 um at 0.2 um, both with the
# 0.26 um gate pad of Metal1. Merged area over one width would read
# 20.4 + 0.26 um for the second net.
def test_s1_case_against_drawn_sizes(tmp_path):
    _, measured = run_case("length_narrow_in_series", tmp_path)
    assert "sym.net.length A 20.260 um, B 22.260 um, 2.000 um or 9.87 % apart" in measured
    assert "sym.net.length B 22.260 um, A 20.260 um, 2.000 um or 9.87 % apart" in measured


# LENGTH ALONG THE CENTRE LINE
# Net B against net A of the same cell, from the drawn sizes in layouts.py;
# each feature may move a length by one grid step.
FEATURES = {"notch_end": 0.0, "notch_middle": 0.0, "many_shapes": 0.0, "corner": 0.0, "stub": 2.0, "pad": 0.0}
LENGTH_LINE = r"sym.net.length A ([0-9.]+) um, B ([0-9.]+) um"


def lengths(measured):
    found = [re.match(LENGTH_LINE, line) for line in measured]
    found = [match for match in found if match]
    assert len(found) == 1, measured
    return float(found[0].group(1)), float(found[0].group(2))


@pytest.mark.parametrize("feature, extra", FEATURES.items())
def test_a_feature_moves_a_length_by_its_own_size(feature, extra, tmp_path):
    _, measured = run_case("length_feature", tmp_path, lambda spec, path: LAYOUTS.length_feature(spec, path, feature))
    first, second = lengths(measured)
    assert first == pytest.approx(10.0 + 2 * LAYOUTS.PAD_METAL, abs=LAYOUTS.STEP)
    assert second - first == pytest.approx(extra, abs=LAYOUTS.STEP)


def test_a_net_drawn_once_and_mirrored_reads_the_same(tmp_path):
    findings, measured = run_case("length_mirrored", tmp_path)
    first, second = lengths(measured)
    assert first == second
    assert findings["sym.xor.Metal2"]["count"] == 0


# DRIVER
def run(capsys, *argv):
    status = check.main([str(arg) for arg in argv])
    captured = capsys.readouterr()
    return status, captured.out, captured.err


@pytest.fixture(scope="module")
def pair_gds(tmp_path_factory):
    folder = tmp_path_factory.mktemp("pair")
    gds = folder / "w_equal.gds"
    LAYOUTS.w_equal(spec_module.load(TEMPLATE), gds)
    return gds


def test_clean_pair_exits_0(pair_gds, tmp_path, capsys):
    status, out, _ = run(capsys, pair_gds, "--deck", "symmetry", "--sidecars", CASES, "--out", tmp_path / "out")
    assert status == check.CLEAN
    assert "rule sym.device.W: 0" in out
    report = (tmp_path / "out" / "report.md").read_text()
    assert "| sym.device.W | 0 | 1 | 0 |" in report
    assert "- w_equal: sym.device.W MN1 1.0 (left), MN2 1.0 (right)" in report
    assert len(list((tmp_path / "out").glob("run*/*.lyrdb"))) == 2


def test_violation_exits_1_with_rule_and_place(tmp_path, capsys):
    gds = tmp_path / "w_step.gds"
    LAYOUTS.w_step(spec_module.load(TEMPLATE), gds)
    status, out, _ = run(capsys, gds, "--deck", "symmetry", "--sidecars", CASES, "--out", tmp_path / "out")
    assert status == check.VIOLATIONS
    assert "sym.device.W w_step at" in out


@pytest.mark.parametrize("folder, message", [
    ("garbled", "garbled JSON"),
    ("no_axis", "axis: missing"),
    ("no_window", "window: missing"),
    ("no_tolerance", "length_tolerance: missing"),
    ("no_percent", "length_tolerance.percent: missing"),
    ("window_off_axis", "is not centred on the axis"),
    ("axis_off_grid", "axis.x: 5.00025 um mirrors off the 1 nm grid"),
    ("negative_tolerance", "length_tolerance.percent: negative"),
    ("unknown_layer", "layers: unknown layer Metal9"),
    ("unknown_key", "unknown key tolerance"),
    ("unknown_device", "device MN9 is not in"),
    ("unknown_net", "net Q is not in"),
    ("paired_with_itself", "MN1 is paired with itself"),
    ("no_schematic", "cannot read schematic"),
    ("unmatched_device", "do not match in connectivity: device layout - / schematic sg13_lv_nmos N3"),
    ("follower_not_driving", "follower MN1 does not drive MN2"),
    ("resistor_pair", "R1 is not a MOS (M) or HBT (Q) device"),
    ("window_outside", "window -45.0, 40.0, 55.0, 50.0 holds no layer of w_equal that the deck mirrors"),
    ("unknown_subcircuit", "no subcircuit nosuch"),
    ("unknown_instance", "no instance XMID on the way"),
    ("unknown_path_device", "device XLEFT.MN9 is not in"),
    ("joined_pattern", "joined: S* is a pattern, not a net name"),
    ("joined_unknown", "joined: net VDD is not in w_equal of"),
    ("joined_garbled", "joined: expected a list of net names"),
    ("joined_twice", "joined: a net is named twice"),
])
def test_broken_sidecar_exits_2(folder, message, pair_gds, tmp_path, capsys):
    status, _, err = run(capsys, pair_gds, "--deck", "symmetry", "--sidecars", BROKEN / folder,
                         "--out", tmp_path / "out")
    assert status == check.BROKEN
    assert message in err


def run_drawn(capsys, tmp_path, drawer, sidecars):
    """Draws a case and runs the symmetry deck with the sidecars of a folder."""
    gds = tmp_path / f"{drawer.__name__}.gds"
    drawer(spec_module.load(TEMPLATE), gds)
    return run(capsys, gds, "--deck", "symmetry", "--sidecars", sidecars, "--out", tmp_path / "out")


def test_two_names_of_one_parallel_group_exit_2(tmp_path, capsys):
    status, _, err = run_drawn(capsys, tmp_path, LAYOUTS.stripes_parallel_names, BROKEN / "parallel_pair")
    assert status == check.BROKEN
    assert "MN1 and MN3 are one device after parallel devices are joined" in err


def test_a_device_number_shared_by_two_classes_is_told_apart(tmp_path):
    # M1 and Q1 of one subcircuit both flatten to LEFT.1; only the HBT pair differs
    findings, measured = run_case("hier_clash", tmp_path)
    for line in MEASURED["hier_clash"]:
        assert line in measured, measured
    assert findings["sym.device.Nx"]["count"] == 2
    assert findings["sym.device.W"]["count"] == 0


def test_an_hbt_and_a_resistor_of_one_number_are_told_apart(tmp_path):
    # Q1 and R1 of one subcircuit both flatten to LEFT.1; the sidecar pairs the HBTs
    findings, measured = run_case("hier_clash_resistor", tmp_path)
    for line in MEASURED["hier_clash_resistor"]:
        assert line in measured, measured
    assert findings["sym.device.Nx"]["count"] == 2


def test_an_unlabelled_pair_names_the_side_of_each_figure(tmp_path):
    findings, measured = run_case("unlabelled_step", tmp_path)
    assert findings["sym.device.W"]["count"] == 4
    figures = [line for line in measured if line.startswith("sym.device.W")]
    assert len(figures) == 2
    for line in figures:
        assert re.search(r"1\.005 \(right\)", line) and re.search(r"1\.0 \(left\)", line), line
    report = (tmp_path / "check" / "report.md").read_text()
    assert "## Notes" in report and "net matched with a warning: layout" in report


def test_unlabelled_followers_name_the_wider_one_by_its_side(tmp_path):
    # Case S9 of doc/design_review.rst: whichever schematic names the compare gives the
    # upper row, the wider follower is the one on the right.
    findings, measured = run_case("unlabelled_followers", tmp_path)
    assert findings["sym.follower.W"]["count"] == 2
    widths = [line for line in measured if line.startswith("sym.follower.W")]
    wide = [line for line in widths if "1.005" in line]
    assert len(wide) == 1 and "1.005 (right)" in wide[0], widths
    assert "1.0 (left)" in wide[0]


def test_a_failed_compare_exits_2_and_the_mirror_findings_are_still_reported(tmp_path, capsys):
    status, _, err = run_drawn(capsys, tmp_path, LAYOUTS.w_step, BROKEN / "miswired")
    assert status == check.BROKEN
    assert "the layout and w_step.cdl do not match in connectivity: device" in err
    report = (tmp_path / "out" / "report.md").read_text()
    assert "## Runs that did not finish" in report
    assert "do not match in connectivity" in report
    assert re.search(r"\| sym.xor.Activ \| [1-9][0-9]* \| 1 \| 1 \|", report), report


def test_a_rail_in_pieces_needs_joined(tmp_path, capsys):
    status, _, err = run_drawn(capsys, tmp_path, LAYOUTS.joined_rail, BROKEN / "unjoined")
    assert status == check.BROKEN
    assert "do not match in connectivity" in err and "net layout VSS" in err


def test_point_symmetric_cell_with_pairs_exits_2(tmp_path, capsys):
    status, _, err = run_drawn(capsys, tmp_path, LAYOUTS.point_symmetric, CASES)
    assert status == check.BROKEN
    assert "point_symmetric is point-symmetric about (5.0, 0.5) um, not a mirror image" in err
    assert "## Point symmetry" in (tmp_path / "out" / "report.md").read_text()


def test_point_symmetric_cell_without_pairs_is_reported(tmp_path, capsys):
    status, out, _ = run_drawn(capsys, tmp_path, LAYOUTS.point_symmetric, CASES / "point_only")
    assert status == check.CLEAN
    report = (tmp_path / "out" / "report.md").read_text()
    assert "- point_symmetric: point-symmetric about (5.0, 0.5) um." in report
    assert "rule sym.xor.GatPoly: 0 (not applicable: the cell is point-symmetric about (5.0, 0.5)" in out


@pytest.mark.parametrize("folder, status", [("", check.VIOLATIONS), ("point_only", check.VIOLATIONS)])
def test_a_cell_one_step_off_point_symmetry_gets_mirror_residues(folder, status, tmp_path, capsys):
    found, out, _ = run_drawn(capsys, tmp_path, LAYOUTS.point_near, CASES / folder)
    assert found == status
    assert "Point symmetry" not in (tmp_path / "out" / "report.md").read_text()
    assert re.search(r"rule sym.xor.Metal1: [1-9]", out), out


def test_missing_sidecar_exits_2(pair_gds, tmp_path, capsys):
    status, _, err = run(capsys, pair_gds, "--deck", "symmetry", "--sidecars", tmp_path, "--out", tmp_path / "out")
    assert status == check.BROKEN
    assert "no checked cell has a symmetry sidecar" in err


def test_sidecar_is_read_before_any_deck(pair_gds, tmp_path, capsys):
    status, _, _ = run(capsys, pair_gds, "--sidecars", BROKEN / "no_axis", "--out", tmp_path / "out")
    assert status == check.BROKEN
    assert not list((tmp_path / "out").glob("run*"))


def test_kit_schematic_needs_pdk_root(tmp_path, monkeypatch):
    path = tmp_path / "w_equal.symmetry.json"
    data = json.loads((CASES / "w_equal.symmetry.json").read_text())
    data["schematic"] = "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_sram/cdl/nokit.cdl"
    path.write_text(json.dumps(data))
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(sidecar_module.SidecarError, match="names \\$PDK_ROOT, which is not set"):
        sidecar_module.load(path, "w_equal")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(sidecar_module.SidecarError, match="cannot read schematic"):
        sidecar_module.load(path, "w_equal")


# POINT SYMMETRY
# The driver refuses a point-symmetric cell whose sidecar asks for pairs, and
# a summary whose point-symmetry entry it cannot read.
def symmetry_summary(tmp_path, point):
    rules = check.SCRIPTS["symmetry"]["symmetry.drc"]
    data = {"deck": "symmetry", "rules": rules, "cells": {"w_equal": {rule: {"count": 0, "at": []} for rule in rules}},
            "point_symmetric": point}
    path = tmp_path / "summary.json"
    path.write_text(json.dumps(data))
    return path


def test_point_symmetry_is_read_from_the_summary(tmp_path):
    log = tmp_path / "deck.log"
    log.write_text("")
    path = symmetry_summary(tmp_path, {"w_equal": [5.0, 0.5]})
    *_, point = check.read_summary("symmetry", ["w_equal"], 0, path, log, "symmetry.drc")
    assert point == {"w_equal": [5.0, 0.5]}
    for garbled in ({"w_equal": [5.0]}, {"w_equal": "middle"}, ["w_equal"]):
        path = symmetry_summary(tmp_path, garbled)
        with pytest.raises(check.CheckError, match="point_symmetric: expected a centre"):
            check.read_summary("symmetry", ["w_equal"], 0, path, log, "symmetry.drc")


def test_point_symmetric_cell_with_pairs_is_not_judged():
    paired = sidecar_module.load(CASES / "w_equal.symmetry.json", "w_equal")
    bare = sidecar_module.load(CASES / "no_pairs" / "w_equal.symmetry.json", "w_equal")
    for sidecar, expected in ((paired, 1), (bare, 0)):
        run = check.Run("symmetry", "symmetry.drc", None, ["w_equal"], {}, sidecar)
        result = check.Result(run, {}, {}, None, {}, {"w_equal": [5.0, 0.5]})
        found = check.unjudged([result])
        assert len(found) == expected, found
    assert "w_equal is point-symmetric about (5.0, 0.5) um" in check.unjudged(
        [check.Result(check.Run("symmetry", "symmetry.drc", None, ["w_equal"], {}, paired), {}, {}, None, {},
                      {"w_equal": [5.0, 0.5]})])[0]


# THE KIT'S SRAM CELLS
# Read in place from the kit, with sidecars of ours. The bit-line driver draws
# VDD in two labelled pieces that the level above joins, and the bit cell is
# symmetric under a half turn, not a mirror image.
SRAM_GDS = Path(os.environ.get("PDK_ROOT", "/nokit")) / "ihp-sg13g2/libs.ref/sg13g2_sram/gds/RM_IHPSG13_1P_64x64_c2_bm_bist.gds"
DRIVER = "RM_IHPSG13_1P_BLDRV"
BIT_CELL = "RM_IHPSG13_1P_BITKIT_CELL"


def run_kit(capsys, tmp_path, folder, cell):
    return run(capsys, SRAM_GDS, "--deck", "symmetry", "--cell", cell, "--sidecars", CASES / folder, "--out", tmp_path / "out")


def test_kit_driver_is_judged_once_its_rail_is_joined(tmp_path, capsys):
    status, out, _ = run_kit(capsys, tmp_path, "kit", DRIVER)
    assert status == check.VIOLATIONS, out
    report = (tmp_path / "out" / "report.md").read_text()
    for line in ("sym.device.W MTWN 4.82 (left), MCWN 4.82 (right)", "sym.device.stripes MTPR 2 (left), MCPR 2 (right)",
                 "sym.device.W XTINV.MP0 1.62 (right), XCINV.MP0 1.62 (left)",
                 "sym.net.length BLT_PMOS_DRIVE 12.325 um, BLC_PMOS_DRIVE 11.795 um, 0.530 um or 4.49 % apart"):
        assert f"- {DRIVER}: {line}" in report, line
    assert "rule sym.device.W: 0" in out and "rule sym.net.length: 2" in out


def test_kit_driver_without_the_join_exits_2(tmp_path, capsys):
    status, _, err = run_kit(capsys, tmp_path, "kit_unjoined", DRIVER)
    assert status == check.BROKEN
    assert "do not match in connectivity: device layout sg13_lv_pmos" in err


def test_kit_bit_cell_is_reported_point_symmetric(tmp_path, capsys):
    status, out, _ = run_kit(capsys, tmp_path, "kit", BIT_CELL)
    assert status == check.CLEAN, out
    report = (tmp_path / "out" / "report.md").read_text()
    assert f"- {BIT_CELL}: point-symmetric about (0.0, 0.0) um." in report
    assert "rule sym.xor.Activ: 0 (not applicable: the cell is point-symmetric about (0.0, 0.0), not a mirror image)" in out


def test_kit_bit_cell_with_mirror_pairs_exits_2(tmp_path, capsys):
    status, _, err = run_kit(capsys, tmp_path, "kit_pairs", BIT_CELL)
    assert status == check.BROKEN
    assert f"{BIT_CELL} is point-symmetric about (0.0, 0.0) um, not a mirror image" in err
    assert "asks for mirror pairs, so its pairs are not judged" in err


def test_schema_keys_match_the_cases():
    for path in CASES.glob("*.symmetry.json"):
        data = json.loads(path.read_text())
        assert set(data) <= set(sidecar_module.REQUIRED + sidecar_module.OPTIONAL), path
