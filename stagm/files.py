"""Input files that several parts of stagm read."""

import tomllib
from pathlib import Path


def read_toml(path, what, error):
    """The data of a TOML file, or the caller's error for a missing or garbled one."""
    path = Path(path)
    if not path.is_file():
        raise error(f"no {what} at {path}")
    try:
        return tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as problem:
        raise error(f"{path} is not valid TOML: {problem}") from None
