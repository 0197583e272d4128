import importlib.util
import json
import re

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
    # schematics that call subcircuits
    ("sym.device.W", "fail", "hier_pair"),
    ("sym.net.length", "pass", "hier_pair"),
    ("sym.device.W", "pass", "hier_inner"),
    ("sym.net.length", "pass", "hier_inner"),
    ("sym.follower.W", "fail", "hier_follower"),
    ("sym.device.W", "pass", "hier_named"),
    ("sym.device.Nx", "fail", "hbt_parallel"),
    ("sym.device.stripes", "pass", "hbt_parallel"),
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


# Every layer that the deck can mirror, in one cell whose right-hand box is one
# grid step longer on that layer alone.
@pytest.mark.parametrize("rule, layer", LAYER_CASES)
def test_one_layer_step(rule, layer, tmp_path):
    findings, _ = run_case("xor_layers", tmp_path, lambda spec, path: LAYOUTS.xor_layers(spec, path, layer))
    for other in check.RULES["symmetry"]:
        if other.startswith("sym.xor."):
            assert (findings[other]["count"] > 0) == (other == rule), f"{other}: {findings[other]}"


def test_every_layer_mirrored_exactly(tmp_path):
    findings, _ = run_case("xor_layers", tmp_path, lambda spec, path: LAYOUTS.xor_layers(spec, path, None))
    for rule, _layer in LAYER_CASES:
        assert findings[rule] == {"count": 0, "at": []}, rule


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
    ("window_outside", "window -45.0, 40.0, 55.0, 50.0 holds no Activ of w_equal"),
    ("unknown_subcircuit", "no subcircuit nosuch"),
    ("unknown_instance", "no instance XMID on the way"),
    ("unknown_path_device", "device XLEFT.MN9 is not in"),
])
def test_broken_sidecar_exits_2(folder, message, pair_gds, tmp_path, capsys):
    status, _, err = run(capsys, pair_gds, "--deck", "symmetry", "--sidecars", BROKEN / folder,
                         "--out", tmp_path / "out")
    assert status == check.BROKEN
    assert message in err


def run_drawn(capsys, tmp_path, drawer, folder):
    """Draws a case and runs the symmetry deck with a sidecar from the broken cases."""
    gds = tmp_path / f"{drawer.__name__}.gds"
    drawer(spec_module.load(TEMPLATE), gds)
    return run(capsys, gds, "--deck", "symmetry", "--sidecars", BROKEN / folder, "--out", tmp_path / "out")


def test_two_names_of_one_parallel_group_exit_2(tmp_path, capsys):
    status, _, err = run_drawn(capsys, tmp_path, LAYOUTS.stripes_parallel_names, "parallel_pair")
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
    status, _, err = run_drawn(capsys, tmp_path, LAYOUTS.w_step, "miswired")
    assert status == check.BROKEN
    assert "the layout and w_step.cdl do not match in connectivity: device" in err
    report = (tmp_path / "out" / "report.md").read_text()
    assert "## Runs that did not finish" in report
    assert "do not match in connectivity" in report
    assert re.search(r"\| sym.xor.Activ \| [1-9][0-9]* \| 1 \| 1 \|", report), report


def test_missing_sidecar_exits_2(pair_gds, tmp_path, capsys):
    status, _, err = run(capsys, pair_gds, "--deck", "symmetry", "--sidecars", tmp_path, "--out", tmp_path / "out")
    assert status == check.BROKEN
    assert "no checked cell has a symmetry sidecar" in err


def test_sidecar_is_read_before_any_deck(pair_gds, tmp_path, capsys):
    status, _, _ = run(capsys, pair_gds, "--sidecars", BROKEN / "no_axis", "--out", tmp_path / "out")
    assert status == check.BROKEN
    assert not list((tmp_path / "out").glob("run*"))


def test_schema_keys_match_the_cases():
    for path in CASES.glob("*.symmetry.json"):
        data = json.loads(path.read_text())
        assert set(data) <= set(sidecar_module.REQUIRED + sidecar_module.OPTIONAL), path
