"""Magic Tcl helpers shared by the cell generators."""

import os
from pathlib import Path

from . import magic
from .magic import Rect, snap

# square via as Magic draws it, pad below, pad above (um), and the two metals
VIAS = {
    "via1": (0.26, 0.44, 0.44, "metal1", "metal2"),
    "via2": (0.28, 0.44, 0.44, "metal2", "metal3"),
    "via4": (1.18, 1.18, 1.6, "metal4", "metal5"),
}


class Tcl:
    def __init__(self):
        self.lines = []

    def add(self, *lines):
        self.lines.extend(lines)

    def paint(self, layer, rect):
        self.add(f"box values {rect.tcl()}", f"paint {layer}")

    def via(self, kind, x, y):
        size, below, above, lower, upper = VIAS[kind]
        self.paint(lower, square(x, y, below))
        self.paint(upper, square(x, y, above))
        self.paint(kind, square(x, y, size))

    def place(self, cell, x, y):
        self.add(f"box values {snap(x)}um {snap(y)}um {snap(x)}um {snap(y)}um",
                 f"getcell {cell} child 0 0")

    def port(self, name, layer, rect, index):
        self.add(f"box values {rect.tcl()}",
                 f"label {name} center {layer}",
                 f"port make {index}")

    def text(self):
        return "\n".join(self.lines) + "\n"


def square(x, y, size):
    half = size / 2
    return Rect(x - half, y - half, x + half, y + half)


def hbar(x0, x1, y, width):
    return Rect(min(x0, x1), y - width / 2, max(x0, x1), y + width / 2)


def vbar(x, y0, y1, width):
    return Rect(x - width / 2, min(y0, y1), x + width / 2, max(y0, y1))


def write_gds(tcl, cell, folder, gds_folder, kit_name):
    """Run the top cell's Tcl in folder, then save it and write its GDS from gds_folder.

    Magic names a cell saved by path after the whole path, so the script changes folder first.
    """
    gds = Path(gds_folder)
    gds.mkdir(parents=True, exist_ok=True)
    tcl.add(f"cd {os.path.relpath(gds, folder)}", f"save {cell}", f"gds write {cell}")
    magic.run("layout", tcl.text(), folder, kit_name, expect=())
    if not (gds / f"{cell}.gds").is_file():
        raise magic.MagicError(f"no GDS written for {cell}")
