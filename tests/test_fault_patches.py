import subprocess

import pytest

from conftest import ROOT

PATCHES = sorted((ROOT / "tests" / "faults").glob("*.patch"))


def test_every_fault_has_a_patch():
    assert len(PATCHES) >= 5


@pytest.mark.parametrize("patch", PATCHES, ids=[path.stem for path in PATCHES])
def test_each_patch_says_so_and_applies_to_the_tree(patch):
    assert patch.read_text().startswith("Deliberate test bug")
    result = subprocess.run(["patch", "--dry-run", "--force", "-p1", "-i", str(patch)], cwd=ROOT,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
