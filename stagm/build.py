"""Build the layouts and schematics of the cells that a description file lists."""

import argparse
import sys
from pathlib import Path

from . import cells, magic, mim, quad
from .kit import KitError


def build(description, out):
    out = Path(out)
    command = f"python -m stagm.build {description} --out {out}"
    made = []
    for cell in cells.load(description):
        folder = out / "cells" / cell.name
        schematic = out / "schematic" / f"{cell.name}.spice"
        if isinstance(cell, cells.Quad):
            quad.build(cell, folder, out / "gds")
            quad.schematic(cell, schematic, description, command)
        else:
            mim.build(cell, folder, out / "gds")
            mim.schematic(cell, schematic, description, command)
        made.append(cell.name)
    return made


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m stagm.build", description=__doc__)
    parser.add_argument("description", help="TOML file of cell descriptions")
    parser.add_argument("--out", default="build", help="build folder (default: build)")
    args = parser.parse_args(argv)
    try:
        made = build(args.description, args.out)
    except (cells.DescriptionError, KitError, magic.MagicError, ValueError) as error:
        print(f"stagm.build: {error}", file=sys.stderr)
        return 1
    for name in made:
        print(f"built {name}: {args.out}/gds/{name}.gds, {args.out}/schematic/{name}.spice")
    return 0


if __name__ == "__main__":
    sys.exit(main())
