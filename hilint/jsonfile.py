import json

from hilint import textfile


def read(path, error):
    """The JSON data at path; a missing or garbled file raises error naming the path and line."""
    text = textfile.read(path, error)
    try:
        return json.loads(text)
    except json.JSONDecodeError as failure:
        raise error(f"{path}:{failure.lineno}: {failure.msg}") from None
