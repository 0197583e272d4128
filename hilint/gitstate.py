import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def describe(excluded=()):
    """The commit of the project's work tree, and whether tracked files other than the excluded
    ones (paths from the project's root) differ from it; git runs in the root, wherever the
    caller stands."""
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                            text=True).stdout.strip()
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no", "--", ".",
                            *(f":!{path}" for path in excluded)], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    return f"commit {commit or 'unknown'}" + (" with uncommitted changes" if dirty else "")
