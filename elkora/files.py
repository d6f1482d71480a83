"""Input files read with one error of the caller's kind for each way that reading can fail."""

import tomllib


def text(path, error, what):
    try:
        return path.read_text()
    except FileNotFoundError:
        raise error(f"{path}: no such {what}") from None
    except UnicodeDecodeError:
        raise error(f"{path}: not text") from None
    except OSError as problem:
        raise error(f"{path}: cannot be read ({problem.strerror})") from None


def toml(path, error, what):
    try:
        return tomllib.loads(text(path, error, what))
    except tomllib.TOMLDecodeError as problem:
        raise error(f"{path}: not valid TOML ({problem})") from None
