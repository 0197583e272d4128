import hashlib
import json
import re
import shutil

import pytest

from hilint import block, block_report, spec
from hilint.library import CELLS
from conftest import ROOT

CASES = ROOT / "tests" / "cases" / "block"
FIXTURES = ROOT / "tests" / "fixtures" / "block"
SMALL_LOG = FIXTURES / "small_ok_flow.txt"    # the log of hilint.block route on cases/block/small_ok.v at 10 %
CELL_LEFS = [ROOT / "lef" / "hilintsite.lef"] + [ROOT / "lef" / f"{cell}.lef" for cell in CELLS]
CELL_GDS = [ROOT / "build" / "gds" / f"{cell}.gds" for cell in CELLS]
TYPICAL = ROOT / "lib" / "hilint_tt_1p20V_25C.lib"


# NETLIST

def drivers_and_loads(text):
    drivers, loads = {}, {}
    for line in text.splitlines():
        match = re.match(r"\s*(\w+) (u\d+) \((.*)\);", line)
        if not match:
            continue
        for pin, net in re.findall(r"\.(\w+)\((\w+)\)", match.group(3)):
            (drivers if pin in ("Y", "X") else loads).setdefault(net, []).append(match.group(2))
    return drivers, loads


def test_netlist_uses_every_row_cell(tmp_path):
    text = block.write_netlist(tmp_path / "block.v")
    assert block.used_cells(text) == {"inv_x1", "buf_x4", "hidly_hold_x1", "hidly_hold_x2", "hidly_prog4",
                                      "tie_hi", "tie_lo"}
    drivers, loads = drivers_and_loads(text)
    # 300 in the chains and trees; hidly_prog4 once on the ties after three cells, and once
    # after a root cell whose output splits into two chains of three
    assert sum(len(names) for names in drivers.values()) == 300 + 4 + 8
    assert all(len(names) == 1 for names in drivers.values())
    inputs = re.findall(r"input (\w+);", text)
    outputs = re.findall(r"output (\w+);", text)
    assert len(inputs) == 8 + 2 and len(outputs) == 40 + 2
    assert set(outputs) <= set(drivers)
    assert set(drivers) - set(outputs) <= set(loads)
    assert set(loads) <= set(drivers) | set(inputs)


def test_netlist_fan_out_from_the_strongest_cell(tmp_path):
    text = block.write_netlist(tmp_path / "block.v")
    drivers, loads = drivers_and_loads(text)
    assert len(loads["tree0"]) == 4
    assert re.search(r"buf_x4 \w+ \(\.A\(tree_in0\)", text)


def test_netlist_missing_row_cell_fails(tmp_path):
    text = block.write_netlist(tmp_path / "block.v")
    without = "\n".join(line for line in text.splitlines() if not line.strip().startswith("buf_x4"))
    with pytest.raises(block.BlockError, match="does not use the row cell.s. buf_x4"):
        block.check_uses(without, CELLS)
    block.check_uses(text, CELLS)


def nand_library(tmp_path):
    for cell in ("inv_x1", "tie_hi", "tie_lo"):
        shutil.copy(ROOT / "cells" / "cdl" / f"{cell}.cdl", tmp_path)
    shutil.copy(CASES / "nand_x1.cdl", tmp_path)
    return str(tmp_path / "{cell}.cdl")


def test_netlist_cell_with_two_inputs_joins_paths(tmp_path):
    cdl = nand_library(tmp_path)
    cells = ["inv_x1", "nand_x1", "tie_hi", "tie_lo"]
    assert [stage.cell for stage in block.stages(cells, cdl)] == ["inv_x1"]
    assert block.joins(cells, cdl) == [block.Join("nand_x1", ["A", "B"], "Y")]
    text = block.write_netlist(tmp_path / "block.v", cells, cdl)
    nands = re.findall(r"nand_x1 u\d+ \((.*)\);", text)
    assert nands == [".A(join0_data), .B(chain_tie0), .Y(join_out0)", ".A(split0_0), .B(split0_1), .Y(split_out0)"]

    # both branches of the split start from one net, driven once
    drivers, loads = drivers_and_loads(text)
    assert len(drivers["split0"]) == 1 and len(loads["split0"]) == 2


def test_netlist_join_without_ties_fails(tmp_path):
    cdl = nand_library(tmp_path)
    with pytest.raises(block.BlockError, match="nand_x1: its other inputs need a tie cell"):
        block.write_netlist(tmp_path / "block.v", ["inv_x1", "nand_x1"], cdl)


def test_netlist_cell_with_two_outputs_fails(tmp_path):
    shutil.copy(ROOT / "cells" / "cdl" / "inv_x1.cdl", tmp_path)
    (tmp_path / "dual_x1.cdl").write_text(".SUBCKT dual_x1 A Y Z VDD VSS\n*.PININFO A:I Y:O Z:O VDD:B VSS:B\n.ENDS\n")
    with pytest.raises(block.BlockError, match="dual_x1 has A, Y, Z"):
        block.stages(["inv_x1", "dual_x1"], str(tmp_path / "{cell}.cdl"))


def test_netlist_missing_schematic_fails(tmp_path):
    with pytest.raises(block.BlockError, match="nocell_x1.cdl: cannot read"):
        block.stages(["nocell_x1"], str(tmp_path / "{cell}.cdl"))


def test_netlist_leaves_tap_and_fill_to_the_flow():
    assert [stage.cell for stage in block.stages(CELLS)] == ["inv_x1", "buf_x4", "hidly_hold_x1", "hidly_hold_x2"]


def test_tie_cells_start_the_first_chains(tmp_path):
    text = block.write_netlist(tmp_path / "block.v")
    assert re.search(r"tie_hi u\d+ \(\.Y\(chain_tie0\)\);", text)
    assert re.search(r"tie_lo u\d+ \(\.Y\(chain_tie1\)\);", text)
    assert "chain_in0" not in text and "chain_in1" not in text and "input chain_in2;" in text
    assert block.ties(CELLS) == [("tie_hi", "Y"), ("tie_lo", "Y")]


def test_a_tie_cell_with_an_input_fails(tmp_path):
    (tmp_path / "tie_hi.cdl").write_text(".SUBCKT tie_hi A Y VDD VSS\n*.PININFO A:I Y:O VDD:B VSS:B\n.ENDS\n")
    with pytest.raises(block.BlockError, match="a tie cell has one output and nothing else, not A, Y"):
        block.ties(["tie_hi"], str(tmp_path / "{cell}.cdl"))


def test_more_ties_than_chains_fail():
    stages = block.stages(CELLS)
    tied = [("tie_hi", "Y")] * (block.CHAINS + 1)
    with pytest.raises(block.BlockError, match=f"{block.CHAINS + 1} tie cells for {block.CHAINS} chains"):
        block.build(stages, tied)
    block.build(stages, tied[:block.CHAINS])


# FLOW LOG

def judge(text, returncode=0, report=""):
    return block.judge(text, returncode, report, "flow.log")


@pytest.fixture
def report(tmp_path):
    path = tmp_path / "drt_violations.rpt"
    path.write_text("")
    return path


def test_log_clean(report):
    figures = judge(SMALL_LOG.read_text(), report=report)
    assert figures["iterations"] == [[0, 0]]
    assert figures["wire_um"] == 31
    assert figures["instances"] == {"buf_x4": 1, "fill_x1": 184, "inv_x1": 3, "tap": 10}
    assert figures["warnings"] == {}


def with_iterations(counts):
    text = SMALL_LOG.read_text()
    head, tail = text.split("[INFO DRT-0195] Start 0th", 1)
    tail = tail.split("\n", 1)[1].replace("[INFO DRT-0199]   Number of violations = 0.\n", "", 1)
    names = ["0th", "1st", "2nd", "3rd"]
    routed = "".join(f"[INFO DRT-0195] Start {names[index]} optimization iteration.\n"
                     f"[INFO DRT-0199]   Number of violations = {count}.\n" for index, count in enumerate(counts))
    return head + routed + tail


@pytest.mark.parametrize("counts, left", [([1], 1), ([0, 1], 1), ([3, 2, 1], 1)])
def test_log_violations_left_fail(report, counts, left):
    with pytest.raises(block.BlockError, match=f"detailed routing left {left} violation"):
        judge(with_iterations(counts), report=report)


@pytest.mark.parametrize("counts", [[1, 0], [0], [11, 2, 0]])
def test_log_violations_cleared_pass(report, counts):
    assert judge(with_iterations(counts), report=report)["iterations"][-1] == [len(counts) - 1, 0]


def test_log_no_iteration_fails(report):
    text = re.sub(r"\[INFO DRT-019[59]\].*\n", "", SMALL_LOG.read_text())
    with pytest.raises(block.BlockError, match="ran no iteration"):
        judge(text, report=report)


def test_log_unrouted_net_fails(report):
    text = SMALL_LOG.read_text().replace("hilint flow: unrouted nets 0",
                                         "hilint flow: unrouted net n1\nhilint flow: unrouted nets 1")
    with pytest.raises(block.BlockError, match="1 net.s. left unrouted: n1"):
        judge(text, report=report)


def test_log_pin_without_access_fails(report):
    text = SMALL_LOG.read_text().replace("#stdCellPinNoAp        = 0", "#stdCellPinNoAp        = 1")
    with pytest.raises(block.BlockError, match="no access point for 1 pin"):
        judge(text, report=report)
    text = SMALL_LOG.read_text().replace("hilint flow: done", "hilint flow: no access inv_x1 u3 A\nhilint flow: done")
    with pytest.raises(block.BlockError, match=r"no access point for u3/A \(inv_x1\)"):
        judge(text, report=report)


@pytest.mark.parametrize("line, message", [
    ("#stdCellPinNoAp", "no pin access summary"),
    ("hilint flow: unrouted nets", "no count of unrouted nets"),
    ("Total wire length", "no wire length"),
    ("hilint flow: done", "did not reach its end"),
    ("hilint flow: core", "no core size"),
    ("hilint flow: utilisation", "no utilisation"),
    ("hilint flow: instances", "no instance count"),
])
def test_log_missing_line_fails(report, line, message):
    text = "\n".join(row for row in SMALL_LOG.read_text().splitlines() if not row.startswith(line))
    with pytest.raises(block.BlockError, match=message):
        judge(text, report=report)


def test_log_garbled_flow_line_fails(report):
    text = SMALL_LOG.read_text().replace("hilint flow: utilisation 0.1442", "hilint flow: utilisation most")
    with pytest.raises(block.BlockError, match=r"flow.log:\d+: unparsed flow line: hilint flow: utilisation most"):
        judge(text, report=report)


def test_log_router_report(tmp_path, report):
    with pytest.raises(block.BlockError, match="missing router report"):
        judge(SMALL_LOG.read_text(), report=tmp_path / "none.rpt")
    report.write_text("violation type: Short\n  srcs: net n1 net n2\n")
    with pytest.raises(block.BlockError, match="lists violations"):
        judge(SMALL_LOG.read_text(), report=report)


def test_log_error_is_named(report):
    text = "[ERROR ORD-2013] instance u2 LEF master nocell_x1 not found.\nError: block.tcl, 44 ORD-2013\n"
    with pytest.raises(block.BlockError, match="ORD-2013 instance u2 LEF master nocell_x1 not found") as caught:
        judge(text, returncode=1, report=report)
    assert "block.tcl, 44" not in str(caught.value)


def test_log_kit_warning_left_out(report):
    figures = judge(SMALL_LOG.read_text() + "[WARNING DRT-0418] Term A has no pins on routing grid.\n", report=report)
    assert list(figures["warnings"]) == ["DRT-0418"]


# ACCESS POINTS

@pytest.mark.parametrize("x, y, off", [
    (0.72, 1.68, False), (0.725, 1.68, True), (0.715, 1.68, True), (0.72, 1.685, True), (0.72, 1.675, True),
    (0.24, 0.0, False),
])
def test_access_point_grid(x, y, off):
    figures = {"access": {f"inv_x1 A Metal1 {x:g} {y:g}": 1}}
    template = spec.load(ROOT / "template" / "hilint11t.yaml")
    assert bool(block.off_grid(figures, template)) == off


# FLOW RUNS

def small_with(tmp_path, cell):
    path = tmp_path / f"small_{cell}.v"
    path.write_text((CASES / "small_ok.v").read_text().replace("inv_x1 u2", f"{cell} u2"))
    return path


def run(tmp_path, netlist, lefs=(), liberty=TYPICAL):
    flow = block.Flow(netlist, CELL_LEFS + [CASES / lef for lef in lefs], CELL_GDS, liberty,
                      tmp_path / "block", utilisation=10, top="small")
    return block.route(flow)


@pytest.fixture(scope="module")
def small(tmp_path_factory):
    out = tmp_path_factory.mktemp("small")
    return out, run(out, CASES / "small_ok.v")


def test_flow_small_block(small):
    out, figures = small
    assert figures["iterations"][-1][1] == 0
    assert (out / "block" / "small.gds").is_file()


def test_flow_utilisation_by_hand(small):
    # 3 inv_x1 of 4 sites, 1 buf_x4 of 9 and 10 taps of 1, each site 0.48 x 4.62 um
    _, figures = small
    x0, y0, x1, y1 = figures["core_um"]
    sites = sum({"inv_x1": 4, "buf_x4": 9, "tap": 1}[cell] * figures["instances"][cell]
                for cell in ("inv_x1", "buf_x4", "tap"))
    assert figures["instances"]["tap"] == 10
    assert figures["utilisation"] == pytest.approx(sites * 0.48 * 4.62 / ((x1 - x0) * (y1 - y0)), abs=1e-4)


def test_flow_pins_reached_by_hand(small):
    # small_ok.v: three inverters with two Metal1 pins each, one buffer with A on Metal1 and X on Metal2
    _, figures = small
    assert block_report.pins_by_layer(figures) == {"Metal1": 7, "Metal2": 1}


def test_flow_unknown_cell_fails(tmp_path):
    with pytest.raises(block.BlockError, match="LEF master nocell_x1 not found"):
        run(tmp_path, small_with(tmp_path, "nocell_x1"))


def test_flow_missing_netlist_fails(tmp_path):
    with pytest.raises(block.BlockError, match="missing input .*missing.v"):
        run(tmp_path, tmp_path / "missing.v")


def test_flow_missing_liberty_fails(tmp_path):
    with pytest.raises(block.BlockError, match="missing input .*nolib.lib"):
        run(tmp_path, CASES / "small_ok.v", liberty=tmp_path / "nolib.lib")


def test_flow_pin_without_access_fails(tmp_path):
    with pytest.raises(block.BlockError, match=r"DRT-0073 No access point for u2/A \(blocked_x1\)"):
        run(tmp_path, small_with(tmp_path, "blocked_x1"), ["blocked_x1.lef"])


def test_flow_cell_without_layout_fails(tmp_path):
    with pytest.raises(block.BlockError, match="no drawn layout for placed cell.s. abstract_x1"):
        run(tmp_path, small_with(tmp_path, "abstract_x1"), ["abstract_x1.lef"])


def test_flow_missing_cell_layout_fails(tmp_path):
    flow = block.Flow(CASES / "small_ok.v", CELL_LEFS, CELL_GDS[:1] + [tmp_path / "buf_x4.gds"], TYPICAL,
                      tmp_path / "block", utilisation=10, top="small")
    with pytest.raises(block.BlockError, match="GDS merge failed: .*buf_x4.gds: no such layout"):
        block.route(flow)


def test_flow_without_kit_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(block.BlockError, match="PDK_ROOT is not set"):
        run(tmp_path, CASES / "small_ok.v")


def test_flow_without_openroad_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(block.BlockError, match="openroad is not on PATH"):
        run(tmp_path, CASES / "small_ok.v")


# REPORT

def test_report_figures_missing_or_garbled(tmp_path):
    with pytest.raises(block.BlockError, match="cannot read"):
        block_report.read_figures(tmp_path / "figures.json")
    (tmp_path / "figures.json").write_text('{\n "instances": {}\n "core_um": []\n}\n')
    with pytest.raises(block.BlockError, match=r"figures.json:3: Expecting ',' delimiter"):
        block_report.read_figures(tmp_path / "figures.json")
    (tmp_path / "figures.json").write_text('{"instances": {}}\n')
    with pytest.raises(block.BlockError, match="no core_um, utilisation"):
        block_report.read_figures(tmp_path / "figures.json")


def test_report_sign_off_only_for_the_same_layout(tmp_path):
    gds = tmp_path / "hilint_block.gds"
    gds.write_bytes(b"routed")
    routed = {"status": "pass", "items": []}
    report = tmp_path / "report.json"
    report.write_text(json.dumps({"inputs": {"build/block/hilint_block.gds": hashlib.sha256(b"other").hexdigest()},
                                  "checks": {"routed": routed}}))
    assert block_report.sign_off(report, gds) is None
    report.write_text(json.dumps({"inputs": {"build/block/hilint_block.gds": hashlib.sha256(b"routed").hexdigest()},
                                  "checks": {"routed": routed}}))
    assert block_report.sign_off(report, gds)["status"] == "pass"
    assert block_report.sign_off(tmp_path / "none.json", gds) is None


def test_report_written(small, tmp_path):
    out, figures = small
    block_report.render(out / "block" / "small.gds", tmp_path / "routed_block.png")
    block_report.write(figures, "a test run", None, tmp_path / "routed_block.md")
    text = (tmp_path / "routed_block.md").read_text()
    assert "| inv_x1 | 3 |" in text
    assert "7 on Metal1, 1 on Metal2" in text
    assert "has not been run on this GDS" in text
    assert (tmp_path / "routed_block.png").stat().st_size > 1000



def test_prog4_joins_a_split_signal_again():
    text = block.build(block.stages(CELLS), block.ties(CELLS), block.joins(CELLS))
    instances = {}
    for line in text.splitlines():
        match = re.match(r"\s*(\w+) (u\d+) \((.*)\);", line)
        if match:
            instances[match.group(2)] = (match.group(1), dict(re.findall(r"\.(\w+)\((\w+)\)", match.group(3))))
    driver = {pins[pin]: name for name, (_, pins) in instances.items() for pin in ("X", "Y") if pin in pins}

    def source(net, stop):
        """The net at which the path through single-input cells back from net meets stop."""
        while net != stop and net in driver:
            _, pins = instances[driver[net]]
            inputs = [value for pin, value in pins.items() if pin not in ("X", "Y")]
            if len(inputs) != 1:
                return net
            net = inputs[0]
        return net

    [(_, pins)] = [(cell, pins) for cell, pins in instances.values() if cell == "hidly_prog4" and "split" in pins["A"]]
    assert source(pins["A"], "split0") == source(pins["S0"], "split0") == "split0"
    assert pins["A"] != pins["S0"]
