import importlib.util
import os
import subprocess
import xml.etree.ElementTree as ElementTree

from hilint import spec as spec_module
from conftest import ROOT

KIT_DRC = "ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py"


def load_case():
    path = ROOT / "tests" / "cases" / "primitives.py"
    module_spec = importlib.util.spec_from_file_location("primitives", path)
    module = importlib.util.module_from_spec(module_spec)
    module_spec.loader.exec_module(module)
    return module


def markers(lyrdb):
    root = ElementTree.parse(lyrdb).getroot()
    found = []
    for item in root.iter("item"):
        found.append(item.findtext("category", "").strip("'"))
    return found


def test_device_primitives_pass_kit_drc(tmp_path):
    spec = spec_module.load(ROOT / "template" / "hilint11t.yaml")
    gds = load_case().draw(spec, tmp_path / "primitives.gds")
    deck = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), KIT_DRC)
    run = subprocess.run(
        ["python3", deck, f"--path={gds}", "--topcell=primitives", f"--run_dir={tmp_path / 'drc'}",
         "--no_density", "--mp=4"],
        capture_output=True, text=True)
    reports = list((tmp_path / "drc").glob("*_full.lyrdb"))
    assert reports, f"the kit DRC wrote no report (exit {run.returncode}):\n{run.stdout[-2000:]}"
    assert markers(reports[0]) == []
