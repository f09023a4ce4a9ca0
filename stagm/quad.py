"""Common-centroid quad of two matched pfets with dummies and an n-tap guard ring."""

from dataclasses import dataclass
from pathlib import Path

from . import magic, netlist
from .layout import Tcl, hbar, square, vbar, write_gds
from .magic import Rect, snap

GAP = 0.7           # between neighbouring fingers' outer edges
BUS = 0.44          # metal2 bus width
BUS_PITCH = 1.0
CLEAR = 0.6         # device edge to the first bus
STUB = 0.4          # metal1 gate stub width
RING_CLEAR = 1.0    # content to the guard ring's inner edge
TAP_CONTACT = 0.17
LANE_OFFSET = 1.5   # metal3 lanes either side of a dummy's centre


def rows(quad):
    """Top and bottom rows, each a list of 'D', 'A' and 'B' from left to right."""
    repeat = quad.fingers // 4
    top = ["D"] + list("ABBA" * repeat) + ["D"]
    bottom = ["D"] + list("BAAB" * repeat) + ["D"]
    return top, bottom


@dataclass
class Finger:
    """One drawn device: terminals in the cell's own coordinates."""

    source: Rect
    drain: Rect
    gate: Rect
    extent: Rect


def read_finger(path):
    layers = magic.read_mag(path)
    metal = magic.shapes(magic.layer(layers, "metal1", path))
    contact = magic.shapes(magic.layer(layers, "polycont", path))[0]
    gate = next(shape for shape in metal if shape.touches(contact))
    stripes = [shape for shape in metal if shape is not gate]
    if len(stripes) != 2:
        raise magic.MagicError(f"{path}: expected two source and drain stripes, found {len(stripes)}")
    extent = None
    for layer, rects in layers.items():
        if layer in ("checkpaint", "properties", "nwell"):
            continue
        for rect in rects:
            extent = rect if extent is None else extent.union(rect)
    left, right = sorted(stripes, key=lambda r: r.cx)
    return Finger(source=left, drain=right, gate=gate, extent=extent)


def device_script(quad):
    """Draw the finger once with its gate contact on top and once below."""
    tcl = Tcl()
    for suffix, top, bottom in (("t", 1, 0), ("b", 0, 1)):
        cell = f"{quad.name}_{suffix}"
        tcl.add(
            f"load {cell} -silent",
            "box values 0 0 0 0",
            f"set parameters [dict merge [sky130::{quad.model}_defaults] "
            f"{{w {snap(quad.finger_w)} l {snap(quad.l)} nf 1 m 1 guard 0 topc {top} botc {bottom}}}]",
            f"sky130::{quad.model}_draw $parameters",
            f"save {cell}")
    return tcl.text()


def plan(quad, top_finger, bottom_finger):
    """Place the fingers and wire them. Returns the Tcl of the top cell and the placed fingers."""
    finger_width = max(top_finger.extent.width, bottom_finger.extent.width)
    pitch = snap(finger_width + GAP)
    top_row, bottom_row = rows(quad)
    columns = len(top_row)
    xs = [snap(c * pitch) for c in range(columns)]

    # bottom row at y = 0, buses above it, then the top row
    bottom_y = 0.0
    first_bus = bottom_y + bottom_finger.extent.y1 + CLEAR + BUS / 2
    bus_y = {name: snap(first_bus + k * BUS_PITCH)
             for k, name in enumerate(("db_bottom", "da_bottom", "s", "db_top", "da_top"))}
    top_y = snap(bus_y["da_top"] + BUS / 2 + CLEAR - top_finger.extent.y0)
    gate_top = top_y + top_finger.extent.y1 + CLEAR + BUS / 2
    gate_bottom = bottom_y + bottom_finger.extent.y0 - CLEAR - BUS / 2
    bus_y["ga_top"] = snap(gate_top)
    bus_y["gb_top"] = snap(gate_top + BUS_PITCH)
    bus_y["ga_bottom"] = snap(gate_bottom)
    bus_y["gb_bottom"] = snap(gate_bottom - BUS_PITCH)

    # the ring's size is taken to its contacts' centre line
    content = Rect(xs[0] - finger_width / 2, bus_y["gb_bottom"] - BUS / 2,
                   xs[-1] + finger_width / 2, bus_y["gb_top"] + BUS / 2)
    margin = RING_CLEAR + TAP_CONTACT / 2
    ring = Rect(content.x0 - margin, content.y0 - margin, content.x1 + margin, content.y1 + margin)

    lane_x = {"ga": xs[0] - LANE_OFFSET, "da": xs[0] + LANE_OFFSET,
              "db": xs[-1] - LANE_OFFSET, "gb": xs[-1] + LANE_OFFSET}

    tcl = Tcl()
    tcl.add(f"load {quad.name} -silent", "snap internal")
    placed = []
    spans = {}

    def reach(net, x):
        low, high = spans.get(net, (x, x))
        spans[net] = (min(low, x), max(high, x))

    for row, y, finger, suffix, where in ((top_row, top_y, top_finger, "t", "top"),
                                         (bottom_row, bottom_y, bottom_finger, "b", "bottom")):
        for x, kind in zip(xs, row):
            tcl.place(f"{quad.name}_{suffix}", x, y)
            source = finger.source.moved(x, y)
            drain = finger.drain.moved(x, y)
            gate = finger.gate.moved(x, y)
            placed.append({"kind": kind, "row": where, "x": (source.cx + drain.cx) / 2,
                           "y": (source.cy + drain.cy) / 2})
            if kind == "D":
                # gate, source and drain strapped at the gate end, out to the ring's metal1
                if where == "top":
                    y0, y1 = source.y1 - 0.3, gate.y1
                else:
                    y0, y1 = gate.y0, source.y0 + 0.3
                tcl.paint("metal1", Rect(source.x0, y0, drain.x1, y1))
                if x == xs[0]:
                    tcl.paint("metal1", Rect(ring.x0, y0, source.x0, y1))
                else:
                    tcl.paint("metal1", Rect(drain.x1, y0, ring.x1, y1))
                continue
            drain_net = "da" if kind == "A" else "db"
            gate_net = "ga" if kind == "A" else "gb"
            for net, stripe in (("s", source), (drain_net, drain)):
                bus = bus_y[net if net == "s" else f"{net}_{where}"]
                end = stripe.y0 if where == "top" else stripe.y1
                tcl.paint("metal1", Rect(stripe.x0, min(end, bus), stripe.x1, max(end, bus)))
                tcl.via("via1", stripe.cx, bus)
                reach(net if net == "s" else f"{net}_{where}", stripe.cx)
            bus = bus_y[f"{gate_net}_{where}"]
            end = gate.cy
            tcl.paint("metal1", vbar(gate.cx, end, bus, STUB))
            tcl.via("via1", gate.cx, bus)
            reach(f"{gate_net}_{where}", gate.cx)

    # metal2 buses, reaching the metal3 lanes over the dummies
    for net, y in bus_y.items():
        base = net.split("_")[0]
        low, high = spans[net]
        if base in lane_x:
            low, high = min(low, lane_x[base]), max(high, lane_x[base])
        tcl.paint("metal2", hbar(low - BUS / 2, high + BUS / 2, y, BUS))

    # metal3 lanes join each net's top and bottom buses
    for net, x in lane_x.items():
        y0, y1 = bus_y[f"{net}_bottom"], bus_y[f"{net}_top"]
        tcl.paint("metal3", vbar(x, y0 - BUS / 2, y1 + BUS / 2, BUS))
        tcl.via("via2", x, y0)
        tcl.via("via2", x, y1)

    # n-tap guard ring around everything, on its own port
    tcl.add(
        f"box values {snap(ring.cx)}um {snap(ring.cy)}um {snap(ring.cx)}um {snap(ring.cy)}um",
        "set ring [dict merge $sky130::ruleset {plus_diff_type nsd plus_contact_type nsc "
        "sub_type nwell full_metal 1 viagl 100 viagr 100 viagt 0 viagb 0}]",
        f"sky130::guard_ring {snap(ring.width)} {snap(ring.height)} $ring")

    # ports
    for index, (net, x) in enumerate(sorted(lane_x.items()), start=1):
        y = (bus_y[f"{net}_bottom"] + bus_y[f"{net}_top"]) / 2
        tcl.port(net, "metal3", square(x, y, 0.3), index)
    low, high = spans["s"]
    tcl.port("s", "metal2", square((low + high) / 2, bus_y["s"], 0.3), 5)
    tcl.port("body", "metal1", square(ring.x0, ring.cy, 0.14), 6)
    return tcl, placed


def build(quad, folder, gds_folder):
    folder = Path(folder)
    magic.run("devices", device_script(quad), folder, quad.kit,
              expect=(f"{quad.name}_t.mag", f"{quad.name}_b.mag"))
    top = read_finger(folder / f"{quad.name}_t.mag")
    bottom = read_finger(folder / f"{quad.name}_b.mag")
    tcl, placed = plan(quad, top, bottom)
    write_gds(tcl, quad.name, folder, gds_folder, quad.kit)
    return placed


def centroid(placed, kind):
    points = [(f["x"], f["y"]) for f in placed if f["kind"] == kind]
    return (sum(p[0] for p in points) / len(points), sum(p[1] for p in points) / len(points))


def fingers(quad):
    """Every drawn finger, top row then bottom row, numbered per kind as in the schematic."""
    count = {"A": 0, "B": 0, "D": 0}
    out = []
    for row in rows(quad):
        for kind in row:
            count[kind] += 1
            out.append({"kind": kind, "index": count[kind]})
    return out


def schematic(quad, path, source, command):
    return netlist.render("ina_quad_p.spice.j2", path, cell=quad, fingers=fingers(quad),
                          source=source, command=command)
