"""Unit MiM capacitors in a common-centroid grid with a ring of dummy units."""

import math
from dataclasses import dataclass
from pathlib import Path

from . import magic, netlist
from .layout import Tcl, hbar, square, vbar, write_gds
from .magic import Rect, snap

LANE = 1.6          # metal5 width and spacing
VIA = 1.18          # via4 as Magic draws it, metal4 included
JOG_GAP = 0.1       # bottom plate edge to the metal4 jog above it
SPACE = 1.0         # spacing kept between metal4 islands and buses


def assign(cell):
    """Capacitor name of each active unit, as a rows x cols list with row 0 at the bottom."""
    rows, cols = cell.rows, cell.cols
    centre = ((rows - 1) / 2, (cols - 1) / 2)
    pairs = []
    for r in range(rows):
        for c in range(cols):
            partner = (rows - 1 - r, cols - 1 - c)
            if (r, c) <= partner:
                pairs.append(((r, c), partner))

    def rank(pair):
        r, c = pair[0]
        return (round(math.hypot(r - centre[0], c - centre[1]), 9),
                round(math.atan2(r - centre[0], c - centre[1]), 9))

    pairs.sort(key=rank)
    left = dict(cell.capacitors)
    order = list(cell.capacitors)
    grid = [[None] * cols for _ in range(rows)]

    def alike(cap, cells):
        count = 0
        for r, c in cells:
            for dr, dc in ((1, 0), (-1, 0), (0, 1), (0, -1)):
                if 0 <= r + dr < rows and 0 <= c + dc < cols and grid[r + dr][c + dc] == cap:
                    count += 1
        return count

    # each unit goes to the capacitor with fewest like neighbours, then the most left to place
    for first, second in pairs:
        cells = {first, second}
        size = len(cells)
        choices = [cap for cap in order if left[cap] >= size and (size == 2 or left[cap] % 2)]
        if not choices:
            raise ValueError(f"{cell.name}: no capacitor can take the units at {first} and {second}")
        best = min(choices, key=lambda cap: (alike(cap, cells), -left[cap] / cell.capacitors[cap], order.index(cap)))
        for r, c in cells:
            grid[r][c] = best
        left[best] -= size
    return grid


def centroid(grid, cap):
    points = [(r, c) for r, row in enumerate(grid) for c, name in enumerate(row) if name == cap]
    return (sum(p[0] for p in points) / len(points), sum(p[1] for p in points) / len(points))


def full_grid(cell):
    """The active assignment inside its ring, 'dummy' on the ring."""
    inner = assign(cell)
    grid = [["dummy"] * (cell.cols + 2) for _ in range(cell.rows + 2)]
    for r, row in enumerate(inner):
        for c, cap in enumerate(row):
            grid[r + 1][c + 1] = cap
    return grid


def ports(cell):
    names = []
    for cap in cell.capacitors:
        names += [f"{cap}_top", f"{cap}_bot"]
    return names + ["dummy"]


@dataclass
class Unit:
    plate: Rect     # metal3 bottom plate
    top: Rect       # metal4 on the top plate
    bottom: Rect    # metal4 on the bottom plate's contact


def read_unit(path):
    layers = magic.read_mag(path)
    plate = magic.shapes(magic.layer(layers, "metal3", path))
    metal = sorted(magic.shapes(magic.layer(layers, "metal4", path)), key=lambda r: r.width * r.height)
    if len(plate) != 1 or len(metal) != 2:
        raise magic.MagicError(f"{path}: expected one bottom plate and two metal4 shapes")
    return Unit(plate=plate[0], top=metal[1], bottom=metal[0])


def unit_script(cell):
    return "\n".join([
        f"load {cell.name}_unit -silent",
        "box values 0 0 0 0",
        f"set parameters [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] "
        f"{{w {snap(cell.w)} l {snap(cell.l)} nx 1 ny 1}}]",
        "sky130::sky130_fd_pr__cap_mim_m3_1_draw $parameters",
        f"save {cell.name}_unit"])


def plan(cell, unit):
    caps = list(cell.capacitors)
    lane_pitch = 2 * LANE
    top_lanes = [snap(unit.top.x0 + LANE / 2 + k * lane_pitch) for k in range(len(caps))]
    if top_lanes[-1] + VIA / 2 > unit.top.x1:
        raise ValueError(f"{cell.name}: {len(caps)} capacitors need more top-plate lanes than a "
                         f"{cell.w:g} um unit can carry")
    bottom_lanes = [snap(top_lanes[-1] + (k + 1) * lane_pitch) for k in range(len(caps))]
    # no via4 can sit on the MiM contact, so both plates reach into the row gaps: the top plate
    # below its unit on the left, the bottom plate above its unit on the right
    jog = Rect(bottom_lanes[0] - VIA / 2, unit.plate.y1 + JOG_GAP,
               max(unit.bottom.x1, bottom_lanes[-1] + VIA / 2), unit.plate.y1 + JOG_GAP + VIA)
    top_jog = Rect(top_lanes[0] - VIA / 2, unit.plate.y0 - JOG_GAP - VIA,
                   top_lanes[-1] + VIA / 2, unit.top.y0 + 0.1)

    pitch_x = snap(max(bottom_lanes[-1] + LANE / 2 + LANE - (top_lanes[0] - LANE / 2),
                       unit.plate.width + SPACE,
                       jog.x1 + SPACE + unit.plate.x1) + 0.2)
    pitch_y = snap(jog.y1 + SPACE - unit.plate.y0 + 0.2)

    grid = full_grid(cell)
    height, width = len(grid), len(grid[0])
    tcl = Tcl()
    tcl.add(f"load {cell.name} -silent", "snap internal")
    lane_x = {}
    lane_span = {}

    def along(net, y):
        low, high = lane_span.get(net, (y, y))
        lane_span[net] = (min(low, y), max(high, y))

    for r in range(height):
        for c in range(width):
            x, y = c * pitch_x, r * pitch_y
            tcl.place(f"{cell.name}_unit", x, y)
            cap = grid[r][c]
            if cap == "dummy":
                # both plates of a dummy on the dummy net, joined to its ring neighbours
                tcl.paint("metal4", unit.plate.moved(x, y))
                if c + 1 < width and grid[r][c + 1] == "dummy":
                    tcl.paint("metal4", Rect(x + unit.plate.x1, y + unit.plate.y0,
                                             x + pitch_x + unit.plate.x0, y + unit.plate.y1))
                if r + 1 < height and grid[r + 1][c] == "dummy":
                    tcl.paint("metal4", Rect(x + unit.plate.x0, y + unit.plate.y1,
                                             x + unit.plate.x1, y + pitch_y + unit.plate.y0))
                continue
            k = caps.index(cap)
            top_net, bottom_net = f"{cap}_top", f"{cap}_bot"
            lane_x[(c, top_net)] = x + top_lanes[k]
            lane_x[(c, bottom_net)] = x + bottom_lanes[k]
            tcl.paint("metal4", top_jog.moved(x, y))
            tcl.via("via4", x + top_lanes[k], y + unit.plate.y0 - JOG_GAP - VIA / 2)
            along((c, top_net), y + unit.plate.y0 - JOG_GAP - VIA / 2)
            # bottom plate up into the row gap, where its lane lands
            tcl.paint("metal4", Rect(x + unit.bottom.x0, y + unit.bottom.y1 - 0.1, x + unit.bottom.x1, y + jog.y0 + 0.1))
            tcl.paint("metal4", jog.moved(x, y))
            tcl.via("via4", x + bottom_lanes[k], y + jog.cy)
            along((c, bottom_net), y + jog.cy)

    # metal4 buses outside the ring: tops above, bottoms below
    top_edge = (height - 1) * pitch_y + unit.plate.y1
    bottom_edge = unit.plate.y0
    bus_y = {}
    for k, cap in enumerate(caps):
        bus_y[f"{cap}_top"] = snap(top_edge + SPACE + LANE / 2 + k * (LANE + SPACE))
        bus_y[f"{cap}_bot"] = snap(bottom_edge - SPACE - LANE / 2 - k * (LANE + SPACE))
    for net, y in bus_y.items():
        xs = [x for (c, name), x in lane_x.items() if name == net]
        tcl.paint("metal4", hbar(min(xs) - LANE / 2, max(xs) + LANE / 2, y, LANE))
        for (c, name), x in lane_x.items():
            if name != net:
                continue
            low, high = lane_span[(c, name)]
            tcl.paint("metal5", vbar(x, min(low, y) - LANE / 2, max(high, y) + LANE / 2, LANE))
            tcl.via("via4", x, y)

    index = 1
    for net in ports(cell)[:-1]:
        xs = [x for (c, name), x in lane_x.items() if name == net]
        tcl.port(net, "metal4", square(min(xs), bus_y[net], 0.5), index)
        index += 1
    tcl.port("dummy", "metal4", square(0, 0, 0.5), index)
    return tcl, grid


def build(cell, folder, gds_folder):
    folder = Path(folder)
    magic.run("unit", unit_script(cell), folder, cell.kit, expect=(f"{cell.name}_unit.mag",))
    unit = read_unit(folder / f"{cell.name}_unit.mag")
    tcl, grid = plan(cell, unit)
    write_gds(tcl, cell.name, folder, gds_folder, cell.kit)
    return grid


def schematic(cell, path, source, command):
    grid = full_grid(cell)
    units, dummies = [], []
    for row in grid:
        for cap in row:
            target = dummies if cap == "dummy" else units
            target.append({"cap": cap, "index": len(target) + 1})
    return netlist.render("ina_mim_array.spice.j2", path, cell=cell, units=units, dummies=dummies,
                          ports=ports(cell), source=source, command=command)
