import subprocess

from hilint import kit

SEED = 1


class SpiceError(RuntimeError):
    pass


def init_text(seed=SEED):
    """The .spiceinit of every run: one thread, a fixed seed and the kit's OSDI models."""
    lines = ["set num_threads=1", f"set rndseed={seed}"]
    lines += [f"osdi {path}" for path in kit.osdi_files()]
    return "\n".join(lines) + "\n"


def run(folder, deck, where, init=None):
    """Runs one deck in batch mode in its own folder and returns what ngspice printed."""
    try:
        folder.mkdir(parents=True, exist_ok=True)
        (folder / ".spiceinit").write_text(init or init_text())
        (folder / "run.sp").write_text(deck)
    except OSError as error:
        raise SpiceError(f"{where}: cannot use run folder {folder}: {error.strerror or error}") from None
    try:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    except OSError as error:
        raise SpiceError(f"{where}: cannot run ngspice: {error.strerror}") from None
    text = result.stdout + result.stderr
    (folder / "run.log").write_text(text)
    if result.returncode != 0:
        raise SpiceError(f"{where}: ngspice exited {result.returncode}; log {folder / 'run.log'}")
    errors = [line for line in text.splitlines() if line.lower().startswith("error")]
    if errors:
        raise SpiceError(f"{where}: {errors[0]}; log {folder / 'run.log'}")
    return result.stdout
