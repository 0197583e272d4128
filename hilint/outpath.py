from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def shown(path):
    """The path from the project's root where it lies below it, else as given."""
    path = Path(path)
    try:
        return str(path.resolve().relative_to(ROOT))
    except ValueError:
        return str(path)


def make_folder(path, error):
    """Makes the folder and its parents; one that cannot be made raises error naming it."""
    try:
        Path(path).mkdir(parents=True, exist_ok=True)
    except OSError as failure:
        raise error(f"cannot use output folder {path}: {failure.strerror or failure}") from None


def write_text(path, text, error):
    """Writes the file and makes its folder; a file that cannot be written raises error naming it."""
    try:
        Path(path).parent.mkdir(parents=True, exist_ok=True)
        Path(path).write_text(text)
    except OSError as failure:
        raise error(f"cannot write {path}: {failure.strerror or failure}") from None


def open_for_writing(path, error):
    """The file opened for text, in a folder that exists; one that cannot be opened raises error naming it."""
    try:
        return open(path, "w")
    except OSError as failure:
        raise error(f"cannot write {path}: {failure.strerror or failure}") from None
