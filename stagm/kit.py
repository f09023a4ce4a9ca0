import os
from pathlib import Path

SUPPORTED = ("sky130A",)


class KitError(ValueError):
    pass


def check_name(name):
    if name not in SUPPORTED:
        raise KitError(f"unknown kit {name!r}: stagm supports {', '.join(SUPPORTED)}")


def kit_root(name="sky130A"):
    """Return the kit folder under $PDK_ROOT, refusing any kit the tool does not know."""
    check_name(name)
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set; it must point at the folder that holds sky130A")
    path = Path(root) / name
    if not path.is_dir():
        raise KitError(f"kit {name} not found at {path}")
    return path


def magicrc(name="sky130A"):
    path = kit_root(name) / "libs.tech" / "magic" / f"{name}.magicrc"
    if not path.is_file():
        raise KitError(f"Magic start-up file missing: {path}")
    return path


def spice_lib(name="sky130A"):
    path = kit_root(name) / "libs.tech" / "combined" / "sky130.lib.spice"
    if not path.is_file():
        raise KitError(f"combined model library missing: {path}")
    return path
