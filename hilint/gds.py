from pathlib import Path

import klayout.db as db


def read(path, error):
    """The layout at path; a missing or unreadable file raises error with the path in its message."""
    if not Path(path).is_file():
        raise error(f"{path}: no such layout")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as failure:
        raise error(f"{path}: unreadable layout: {failure}") from None
    return layout
