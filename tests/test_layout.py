import re

import pytest

from stagm import cells, magic, mim, quad
from stagm.cells import MimArray, Quad

from conftest import ROOT

QUAD = dict(name="q", device="pfet_01v8_lvt", w=20.0, l=8.0, fingers=4)


@pytest.mark.parametrize("fingers", [4, 8, 12])
def test_quad_rows_have_dummies_at_both_ends(fingers):
    for row in quad.rows(Quad(**{**QUAD, "w": 5.0 * fingers, "fingers": fingers})):
        assert row[0] == row[-1] == "D"
        assert "D" not in row[1:-1]
        assert row[1:-1].count("A") == row[1:-1].count("B") == fingers // 2


def test_quad_pattern_is_abba_over_baab():
    top, bottom = quad.rows(Quad(**QUAD))
    assert "".join(top) == "DABBAD"
    assert "".join(bottom) == "DBAABD"


def test_built_quad_centroids_coincide(built):
    description = cells.load(ROOT / "design" / "ina_cells.toml")[0]
    top = quad.read_finger(built / "cells" / description.name / f"{description.name}_t.mag")
    bottom = quad.read_finger(built / "cells" / description.name / f"{description.name}_b.mag")
    _, placed = quad.plan(description, top, bottom)
    a, b = quad.centroid(placed, "A"), quad.centroid(placed, "B")
    assert a == pytest.approx(b, abs=0.001)
    for row in ("top", "bottom"):
        line = sorted((f for f in placed if f["row"] == row), key=lambda f: f["x"])
        assert line[0]["kind"] == line[-1]["kind"] == "D"
        assert [f["kind"] for f in line].count("D") == 2


def test_centroid_notices_an_offset():
    placed = [{"kind": "A", "x": 0.0, "y": 0.0}, {"kind": "B", "x": 1.0, "y": 0.0}]
    assert quad.centroid(placed, "A") != quad.centroid(placed, "B")


@pytest.mark.parametrize("rows, cols, caps", [
    (4, 4, {"a": 8, "b": 8}),
    (2, 6, {"a": 4, "b": 8}),
    (3, 3, {"a": 4, "b": 5}),
    (4, 6, {"a": 8, "b": 8, "c": 8}),
    (5, 4, {"a": 2, "b": 18}),
])
def test_array_centroids_coincide(rows, cols, caps):
    array = MimArray(name="m", w=10.0, l=10.0, rows=rows, cols=cols, capacitors=caps)
    grid = mim.assign(array)
    centre = ((rows - 1) / 2, (cols - 1) / 2)
    for cap, units in caps.items():
        assert sum(row.count(cap) for row in grid) == units
        assert mim.centroid(grid, cap) == pytest.approx(centre)


def test_two_equal_capacitors_form_a_checkerboard():
    array = MimArray(name="m", w=10.0, l=10.0, rows=4, cols=4, capacitors={"a": 8, "b": 8})
    grid = mim.assign(array)
    for r in range(4):
        for c in range(3):
            assert grid[r][c] != grid[r][c + 1]


@pytest.mark.parametrize("rows, cols", [(4, 4), (2, 6), (1, 4)])
def test_dummy_ring_is_complete(rows, cols):
    units = rows * cols
    array = MimArray(name="m", w=10.0, l=10.0, rows=rows, cols=cols,
                     capacitors={"a": units // 2, "b": units - units // 2})
    grid = mim.full_grid(array)
    ring = grid[0] + grid[-1] + [row[0] for row in grid[1:-1]] + [row[-1] for row in grid[1:-1]]
    assert ring == ["dummy"] * (2 * (cols + 2) + 2 * rows)
    assert all(cap != "dummy" for row in grid[1:-1] for cap in row[1:-1])


def test_built_array_has_every_unit_and_its_ring(built):
    text = (built / "gds" / "ina_mim_array.mag").read_text()
    assert text.count("use ina_mim_array_unit") == 36
    netlist = (built / "schematic" / "ina_mim_array.spice").read_text()
    assert len(re.findall(r"^xd\d+ dummy dummy ", netlist, re.M)) == 20
    assert len(re.findall(r"^xc\d+ ", netlist, re.M)) == 16


def labels(mag):
    return {line.split()[-1] for line in mag.read_text().splitlines() if line.startswith(("rlabel", "flabel"))}


def ports(spice, cell):
    line = next(line for line in spice.read_text().splitlines() if line.startswith(f".subckt {cell} "))
    return set(line.split()[2:])


@pytest.mark.parametrize("cell", ["ina_quad_p", "ina_mim_array"])
def test_schematic_ports_match_layout_labels(built, cell):
    assert (built / "gds" / f"{cell}.gds").stat().st_size > 0
    assert labels(built / "gds" / f"{cell}.mag") == ports(built / "schematic" / f"{cell}.spice", cell)


def test_quad_schematic_lists_dummies_as_drawn(built):
    text = (built / "schematic" / "ina_quad_p.spice").read_text()
    assert len(re.findall(r"^xd\d+ body body body body sky130_fd_pr__pfet_01v8_lvt w=5 l=8 ad=1.45 as=1.45 pd=10.58 ps=10.58$", text, re.M)) == 4
    assert len(re.findall(r"^xa\d+ da ga s body ", text, re.M)) == 4
    assert len(re.findall(r"^xb\d+ db gb s body ", text, re.M)) == 4


def test_schematic_junctions_equal_magic_extraction(built):
    # the schematic's ad and pd come from a formula; Magic's own extraction of one finger must agree
    description = cells.load(ROOT / "design" / "ina_cells.toml")[0]
    folder = built / "cells" / description.name
    magic.run("extract", f"load {description.name}_t\nextract all\next2spice lvs\next2spice -o finger.spice",
              folder, expect=("finger.spice",))
    line = next(l for l in (folder / "finger.spice").read_text().splitlines() if description.model in l)
    fields = dict(item.split("=") for item in line.split() if "=" in item)
    area, perimeter = description.junction
    assert float(fields["ad"]) == pytest.approx(area, rel=0.01)
    assert float(fields["pd"]) == pytest.approx(perimeter, rel=0.01)


def test_garbled_or_incomplete_device_layout_fails(tmp_path):
    path = tmp_path / "finger.mag"
    path.write_text("not a layout\n")
    with pytest.raises(magic.MagicError, match="not a Magic layout"):
        quad.read_finger(path)
    path.write_text("magic\ntech sky130A\nmagscale 1 2\n<< metal1 >>\nrect 0 0 10 10\n<< end >>\n")
    with pytest.raises(magic.MagicError, match="no polycont"):
        quad.read_finger(path)
    with pytest.raises(magic.MagicError, match="no metal3"):
        mim.read_unit(path)
