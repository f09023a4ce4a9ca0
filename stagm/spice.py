"""Batch ngspice runs and the figures they print, shared by the tables and the studies."""

import math
import os
import re
import shutil
import subprocess


class SpiceError(RuntimeError):
    pass


def number(text, what, error=SpiceError):
    """A finite number, or the caller's error naming what it should have been."""
    try:
        value = float(text)
    except ValueError:
        raise error(f"{what} is not a number: {text!r}") from None
    if not math.isfinite(value):
        raise error(f"{what} is not finite: {text!r}")
    return value


def figures(text, names, error=SpiceError):
    """Figures printed one to a line as 'name = number'; a missing or unreadable one fails."""
    values = {}
    for name in names:
        match = re.search(rf"^{re.escape(name)}[ \t]*=[ \t]*(\S+)[ \t]*$", text, re.M)
        if not match:
            raise error(f"ngspice printed no {name}")
        values[name] = number(match.group(1), name, error)
    return values


def run(deck, folder, error=SpiceError):
    """One batch run of a deck in its own folder and one thread; its output is kept as ngspice.out."""
    if shutil.which("ngspice") is None:
        raise error("ngspice is not on PATH")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True,
                            env={**os.environ, "OMP_NUM_THREADS": "1"}, check=False)
    text = result.stdout + result.stderr
    (folder / "ngspice.out").write_text(text)
    if result.returncode != 0:
        raise error(f"ngspice failed in {folder} (exit {result.returncode})")
    errors = [line for line in text.splitlines() if re.match(r"\s*(error|fatal)", line, re.I)]
    if errors:
        raise error(f"ngspice reported an error in {folder}: {errors[0].strip()}")
    return text
