from pathlib import Path


def read(path, error, what=None):
    """The text at path; a missing, unreadable or non-text file raises error naming the path."""
    try:
        return Path(path).read_text()
    except OSError as failure:
        raise error(f"{path}: cannot read{' ' + what if what else ''}: {failure.strerror}") from None
    except UnicodeDecodeError as failure:
        raise error(f"{path}: {what or 'file'} is not text (byte {failure.start}: {failure.reason})") from None
