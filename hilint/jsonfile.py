import json

from hilint import textfile


def read(path, error):
    """The JSON data at path; a missing or garbled file, or NaN or Infinity where JSON has no
    such number, raises error naming the path."""
    text = textfile.read(path, error)

    def refuse(constant):
        raise error(f"{path}: {constant} is not a JSON number")

    try:
        return json.loads(text, parse_constant=refuse)
    except json.JSONDecodeError as failure:
        raise error(f"{path}:{failure.lineno}: {failure.msg}") from None
