import json
from pathlib import Path


def read(path, error):
    """The JSON data at path; a missing or garbled file raises error naming the path and line."""
    try:
        text = Path(path).read_text()
    except OSError as failure:
        raise error(f"{path}: cannot read: {failure.strerror}") from None
    try:
        return json.loads(text)
    except json.JSONDecodeError as failure:
        raise error(f"{path}:{failure.lineno}: {failure.msg}") from None
