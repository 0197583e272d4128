import pytest

from hilint import cml_bench, cml_report
from hilint.cml_report import ReportError

from conftest import ROOT

VCE_ROW = {"name": "vce", "figure": "dc.vce_npn13g2_v", "max": 1.3, "unit": "V", "at": {"temp": [-40, 25, 125]}}
SWING_ROW = {"name": "swing", "figure": "dc.swing_mv", "min": 240, "max": 360, "unit": "mV"}
STEP_ROW = {"name": "step1", "figure": "delay.step1_ps", "min": 0.05, "unit": "ps"}


def log(run, bench, folder, text):
    path = run / bench / folder / "command.log"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)


@pytest.mark.parametrize("hot, cold", [(1.25, 1.1), (1.1, 1.25)])
def test_a_max_row_takes_the_greatest_over_temperatures(tmp_path, hot, cold):
    log(tmp_path, "dc", "tt_temp_-40", f"vce_npn13g2_v = {cold}\n")
    log(tmp_path, "dc", "tt_temp_25", "vce_npn13g2_v = 1.0\n")
    log(tmp_path, "dc", "tt_temp_125", f"vce_npn13g2_v = {hot}\n")
    least, greatest, where = cml_report.values(tmp_path, VCE_ROW, "tt")
    assert (least, greatest) == (1.0, 1.25)
    assert where == ("125 C" if hot > cold else "-40 C")


@pytest.mark.parametrize("first, second", [(250.0, 330.0), (330.0, 250.0)])
def test_two_printed_values_give_least_and_greatest(tmp_path, first, second):
    log(tmp_path, "dc", "slow", f"swing_mv = {first}\nswing_mv = {second}\n")
    assert cml_report.values(tmp_path, SWING_ROW, "slow")[:2] == (250.0, 330.0)
    assert cml_report.cell_text(250.0, 330.0, "") == "250 to 330"
    assert cml_report.cell_text(2.47201, 2.47204, "") == "2.472"
    assert cml_report.cell_text(1.0, 1.2, "125 C") == "1 to 1.2 (125 C)"


def test_a_missing_log_or_figure_fails(tmp_path):
    with pytest.raises(ReportError, match="no bench log"):
        cml_report.values(tmp_path, STEP_ROW, "tt")
    log(tmp_path, "delay", "tt", "step2_ps = 0.3\n")
    with pytest.raises(ReportError, match="no step1_ps"):
        cml_report.values(tmp_path, STEP_ROW, "tt")


@pytest.mark.parametrize("text", ["step1_ps = 0.3 ps\n", "step1_ps: 0.3\n", "", "step1_ps = nan\n"])
def test_a_garbled_log_fails(tmp_path, text):
    log(tmp_path, "delay", "tt", text)
    with pytest.raises(ReportError):
        cml_report.read_log(tmp_path / "delay" / "tt" / "command.log")


def test_limit_text_of_each_kind_of_row():
    assert cml_report.limit_text(SWING_ROW) == "at least 240, at most 360 mV"
    assert cml_report.limit_text({"max": 1}) == "at most 1"


def test_the_locked_limits_name_three_corners_and_every_bench():
    corners, rows = cml_report.limits()
    assert [corner["name"] for corner in corners] == ["tt", "slow", "fast"]
    assert {row["figure"].split(".")[0] for row in rows} == {"dc", "delay", "rate"}


def test_limits_without_corners_fail(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('kind = "analog"\n[[spec]]\nname = "x"\nfigure = "dc.x"\n')
    with pytest.raises(ReportError, match="no \\[\\[corner\\]\\]"):
        cml_report.limits(path)
    path.write_text("kind = ")
    with pytest.raises(ReportError, match="cannot read"):
        cml_report.limits(path)


def test_the_study_takes_one_stage_out_of_the_long_path():
    text = cml_report.one_extra_stage(cml_report.SCHEMATIC.read_text())
    devices = cml_bench.hbts(text)
    assert not any(device.path.startswith("xdut.xl3.") for device in devices)
    path, _ = cml_bench.tails(devices)
    assert len(path) == 4
    assert "XL2 L1P L1N LP LN VCC VBT GND cml_stage" in text


def test_the_study_refuses_a_schematic_of_another_shape():
    with pytest.raises(ReportError, match="not XL1 to XL3"):
        cml_report.one_extra_stage((ROOT / "tests" / "cases" / "cml" / "small_cml.spice").read_text())


def test_a_run_on_another_schematic_is_refused(tmp_path):
    schematic = ROOT / "tests" / "cases" / "cml" / "two_level.spice"
    report = tmp_path / "report.json"
    (tmp_path / "spec").mkdir()
    report.write_text('{"inputs": {"tests/cases/cml/two_level.spice": "0000"}}')
    with pytest.raises(ReportError, match="was not on the present tests/cases/cml/two_level.spice"):
        cml_report.schematic_of_run(tmp_path / "spec", schematic)
    report.write_text("{garbled")
    with pytest.raises(ReportError, match="cannot read the inputs"):
        cml_report.schematic_of_run(tmp_path / "spec", schematic)


def test_a_bench_missing_from_a_map_of_runs_fails(tmp_path):
    log(tmp_path, "delay", "tt", "step1_ps = 0.3\n")
    assert cml_report.values({"delay": tmp_path}, STEP_ROW, "tt")[:2] == (0.3, 0.3)
    with pytest.raises(ReportError, match="no run of the delay bench"):
        cml_report.values({"dc": tmp_path}, STEP_ROW, "tt")


def test_a_run_on_another_layout_is_refused(tmp_path):
    layout = ROOT / "tests" / "cases" / "cml" / "two_level.spice"
    digest = cml_report.hashlib.sha256(layout.read_bytes()).hexdigest()
    (tmp_path / "spec").mkdir()
    report = tmp_path / "report.json"
    report.write_text('{"inputs": {"tests/cases/cml/two_level.spice": "%s"}, "figures": {}}' % digest)
    assert cml_report.hash_in_run(tmp_path / "spec", layout) == digest
    report.write_text('{"inputs": {"tests/cases/cml/two_level.spice": "%s"}}' % digest[::-1])
    with pytest.raises(ReportError, match="was not on the present"):
        cml_report.hash_in_run(tmp_path / "spec", layout)
    with pytest.raises(ReportError, match="no tests/cases/cml/absent.gds"):
        cml_report.hash_in_run(tmp_path / "spec", ROOT / "tests" / "cases" / "cml" / "absent.gds")
    with pytest.raises(ReportError, match="cannot read the figures"):
        cml_report.figures_of(tmp_path / "spec")


def delay_log(run, corner, steps):
    lines = []
    for code in range(8):
        lines += [f"delay{code}_rise_ps = {10 + code}", f"delay{code}_fall_ps = {9.5 + code}"]
        if code:
            lines.append(f"step{code}_ps = {steps[code - 1]}")
    log(run, "delay", corner, "\n".join(lines) + "\n")


def test_a_step_under_the_limit_is_marked_missed(tmp_path):
    delay_log(tmp_path, "tt", [0.05, 0.0499, 0.3, 0.3, 0.3, 0.3, 0.3])
    lines, misses = cml_report.code_table(tmp_path, ["tt"])
    assert misses == [("tt", 2, 0.0499)]
    assert "| tt | 1 | 11.00 | 10.50 | 0.050 | met |" in lines
    assert "| tt | 2 | 12.00 | 11.50 | 0.050 | missed |" in lines
    assert "| tt | 0 | 10.00 | 9.50 | | |" in lines


def test_a_delay_log_without_a_code_fails(tmp_path):
    log(tmp_path, "delay", "tt", "delay0_rise_ps = 10\n")
    with pytest.raises(ReportError, match="delay log at tt has no 'delay0_fall_ps'"):
        cml_report.code_table(tmp_path, ["tt"])


@pytest.mark.parametrize("first, second", [(1.1, 1.2), (1.2, 1.1)])
def test_the_vce_table_takes_the_greatest_and_least_at_each_temperature(tmp_path, first, second):
    for temp in ("-40", "125", "25"):
        log(tmp_path, "dc", f"tt_temp_{temp}",
            f"vce_npn13g2_v = {first}\nvce_npn13g2_v = {second}\nvce_npn13g2v_v = 1.7\n"
            f"vce_least_npn13g2_v = {first - 0.7}\nvce_least_npn13g2_v = {second - 0.7}\nvce_least_npn13g2v_v = 0.9\n")
    lines = cml_report.vce_table(tmp_path, ["tt"])
    assert lines[2:] == [f"| tt | {temp} | 1.200 | 1.700 | 0.400 | 0.900 |" for temp in ("-40", "25", "125")]


def test_a_vce_table_without_runs_or_figures_fails(tmp_path):
    with pytest.raises(ReportError, match="no dc run at tt"):
        cml_report.vce_table(tmp_path, ["tt"])
    log(tmp_path, "dc", "tt_temp_25", "vce_npn13g2_v = 1.1\n")
    with pytest.raises(ReportError, match="no 'vce_npn13g2v_v'"):
        cml_report.vce_table(tmp_path, ["tt"])


# RATE PER CODE

def rate_log(tmp_path, corner, rates, least, code):
    text = "".join(f"rate{index}_gbps = {rate}\n" for index, rate in enumerate(rates))
    log(tmp_path, "rate", corner, text + f"max_gbps = {least}\nmax_code = {code}\n")


def test_the_rate_table_gives_each_code_and_the_least(tmp_path):
    rate_log(tmp_path, "tt", [130, 122.5, 115, 100, 107.5, 115, 122.5, 130], 100, 3)
    rate_log(tmp_path, "slow", [85, 85, 70, 77.5, 70, 85, 85, 85], 70, 2)
    lines = cml_report.rate_table(cml_report.rate_logs(tmp_path, ["tt", "slow"]))
    assert lines[0] == "| code | tt (Gb/s) | slow (Gb/s) |"
    assert lines[2] == "| 0 | 130 | 85 |"
    assert lines[5] == "| 3 | 100 | 77.5 |"
    assert lines[-1] == "| least | 100 (code 3) | 70 (code 2) |"


def test_a_rate_log_without_a_code_fails(tmp_path):
    log(tmp_path, "rate", "tt", "rate0_gbps = 100\nmax_gbps = 100\n")
    with pytest.raises(ReportError, match="no rate1_gbps, .*rate7_gbps, max_code"):
        cml_report.rate_logs(tmp_path, ["tt"])


# STEP CHECK

STEP_CORNERS = [{"name": "tt", "vdd": 3.3, "temp": 25, "params": {"vddl": 1.2}},
                {"name": "slow", "vdd": 3.135, "temp": 125, "params": {"vddl": 1.08}}]


def step_log(tmp_path, corner, code, least, extra):
    rates = "".join(f"rate{index}_gbps = {least if index == code else 130}\n" for index in range(8))
    log(tmp_path, "rate", corner, rates + f"max_gbps = {least}\nmax_code = {code}\n" + extra)


def test_the_step_check_reruns_the_code_that_sets_the_least_rate(tmp_path, monkeypatch):
    step_log(tmp_path, "tt", 3, 100, "eye3_mv_at_100 = 300\ndc_diff3_mv = 600\n")
    step_log(tmp_path, "slow", 2, 77.5, "eye2_mv_at_77p5 = 250\ndc_diff2_mv = 500\n")
    calls = []

    def fake_run(corner, code, rate, steps_per_ui):
        calls.append((corner.name, corner.vdd, corner.vddl, code, rate, steps_per_ui, corner.netlist.name))
        return (0.294 if corner.name == "tt" else 0.2525), None

    monkeypatch.setattr(cml_bench, "rate_run", fake_run)
    logs = cml_report.rate_logs(tmp_path, ["tt", "slow"])
    lines = cml_report.step_rows(tmp_path, STEP_CORNERS, logs, out=tmp_path / "out")
    assert sorted(calls) == [("slow", 3.135, 1.08, 2, 77.5, 50, "cells.spice"), ("tt", 3.3, 1.2, 3, 100.0, 50, "cells.spice")]
    assert lines[2:] == ["| tt | 3 | 100 | 300.0 | 294.0 | +1.00 |", "| slow | 2 | 77.5 | 250.0 | 252.5 | -0.50 |"]


def test_a_step_check_without_the_eye_in_the_log_fails(tmp_path):
    step_log(tmp_path, "tt", 3, 100, "eye3_mv_at_107p5 = 300\ndc_diff3_mv = 600\n")
    with pytest.raises(ReportError, match="no eye3_mv_at_100 or dc_diff3_mv"):
        cml_report.step_rows(tmp_path, STEP_CORNERS[:1], cml_report.rate_logs(tmp_path, ["tt"]))
