import subprocess


def describe(excluded=()):
    """The commit of the work tree, and whether tracked files other than the excluded ones differ from it."""
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True).stdout.strip()
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no", "--", ".",
                            *(f":!{path}" for path in excluded)], capture_output=True, text=True).stdout.strip()
    return f"commit {commit or 'unknown'}" + (" with uncommitted changes" if dirty else "")
