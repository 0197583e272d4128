import json
import re
import subprocess
import sys
from types import SimpleNamespace

import pytest

from hilint import hold_study, stdcell_report
from conftest import ROOT

PROG4 = ROOT / "tests" / "cases" / "prog4"
FIGURE_KEYS = ["instances", "core_um", "utilisation", "iterations", "wire_um", "reached", "access", "off_grid",
               "warnings", "seconds"]


@pytest.fixture
def blocked(tmp_path):
    """An output folder under a regular file, which stops root as well as anyone else."""
    (tmp_path / "file").write_text("a file where a folder should be")
    return tmp_path / "file" / "out"


def command(*argv):
    result = subprocess.run([sys.executable, "-m", *(str(arg) for arg in argv)], cwd=ROOT,
                            capture_output=True, text=True)
    return result.returncode, result.stderr


def refused(status, err, path):
    assert status == 2, err
    assert "Traceback" not in err
    assert err and str(path) in err.splitlines()[0], err


# COMMANDS AS THEY ARE RUN
# Each stops at its output folder before any simulation, routing or deck run starts.

def test_verilog_under_a_file_exits_2(blocked):
    refused(*command("hilint.verilog", ROOT / "lib" / "hilint_tt_1p20V_25C.lib", blocked), blocked)


def test_block_netlist_under_a_file_exits_2(blocked):
    out = blocked / "hilint_block.v"
    refused(*command("hilint.block", "netlist", "--out", out), out)


def test_block_route_under_a_file_exits_2(blocked):
    refused(*command("hilint.block", "route", "--out", blocked), blocked)


def test_build_under_a_file_exits_2(blocked):
    refused(*command("hilint.build", "--out", blocked), blocked)


def test_block_report_under_a_file_exits_2(blocked, tmp_path):
    block = tmp_path / "block"
    block.mkdir()
    (block / "figures.json").write_text(json.dumps({key: [] for key in FIGURE_KEYS}))
    refused(*command("hilint.block_report", "--block", block, "--out", blocked), blocked)


def test_code_delay_under_a_file_exits_2(blocked):
    status, err = command("hilint.code_delay", "--netlist", PROG4 / "hidly_prog4.spice",
                          "--lib", PROG4 / "characterised" / "hilint_tt_1p20V_25C.lib", "--out", blocked)
    refused(status, err, blocked)
    assert f"cannot use run folder {blocked}: Not a directory" in err


def test_driver_check_under_a_file_exits_2(blocked, tmp_path):
    netlist = tmp_path / "hidly_hold_x1.spice"
    netlist.write_text(".subckt hidly_hold_x1 A X VDD VSS\n.ends\n")
    refused(*command("hilint.driver_check", "--extracted", netlist, "--out", blocked), blocked)


def test_characterise_run_folder_under_a_file_exits_2(blocked, tmp_path):
    # ngspice never reads the stand-in netlist: the first run folder cannot be made
    (tmp_path / "inv_x1.spice").write_text(".subckt inv_x1 A Y VDD VSS\n.ends\n")
    status, err = command("hilint.characterise", "--corner", "tt", "--extracted", tmp_path, "--lef", ROOT / "lef",
                          "--out", blocked, "--jobs", "1", "inv_x1")
    refused(status, err, blocked)
    assert re.search(rf"cannot use run folder {re.escape(str(blocked))}/tt/inv_x1/\S+: Not a directory", err)


def test_characterise_results_under_a_file_exits_2(blocked):
    # the tap has no arc, so no run starts and the results are written at once
    status, err = command("hilint.characterise", "--corner", "tt", "--lef", ROOT / "lef", "--out", blocked, "tap")
    refused(status, err, blocked / "tt" / "results.json")


def test_stdcell_report_under_a_file_exits_2(blocked, tmp_path):
    status, err = command("hilint.stdcell_report", "--out", blocked, "--report", tmp_path / "report.md")
    refused(status, err, blocked)
    assert not (tmp_path / "report.md").exists()


# SLOW STEPS LEFT OUT

def test_hold_study_under_a_file_exits_2(blocked, monkeypatch, capsys):
    # the study draws, extracts and simulates every candidate, so a table stands in for it
    monkeypatch.setattr(hold_study, "run", lambda corner, workers: {"generator": hold_study.GENERATOR, "cells": {}})
    out = blocked / "candidates.json"
    status = hold_study.main(["--out", str(out)])
    refused(status, capsys.readouterr().err, out)


def test_stdcell_report_file_under_a_file_is_refused(blocked):
    # the report is written after the decks and the kit's DRC, so write() is called alone
    times = {"decks": {"template": SimpleNamespace(wall=1.0, cpu=1.0)}, "kit": SimpleNamespace(wall=2.0, cpu=2.0)}
    path = blocked / "report.md"
    with pytest.raises(stdcell_report.ReportError, match=f"cannot write {re.escape(str(path))}: Not a directory"):
        stdcell_report.write(path, "commit abc", {}, {}, [], {}, times, [])
