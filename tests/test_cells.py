import dataclasses

import pytest

from stagm import cells, kit
from stagm.cells import DescriptionError, MimArray, Quad

from conftest import ROOT

QUAD = dict(name="q", device="pfet_01v8_lvt", w=20.0, l=8.0, fingers=4)
ARRAY = dict(name="m", w=10.0, l=10.0, rows=4, cols=4, capacitors={"a": 8, "b": 8})


def test_project_description_loads():
    quad, array = cells.load(ROOT / "design" / "ina_cells.toml")
    assert (quad.device, quad.finger_w, quad.l, quad.fingers) == ("pfet_01v8_lvt", 5.0, 8.0, 4)
    assert (array.rows, array.cols, array.capacitors) == (4, 4, {"a": 8, "b": 8})


@pytest.mark.parametrize("key, value, words", [
    ("w", 0.0, "positive"),
    ("w", -20.0, "positive"),
    ("l", 0.0, "positive"),
    ("l", -8.0, "positive"),
    ("fingers", 0, "positive whole"),
    ("fingers", 6, "cannot be split"),
    ("fingers", 2, "cannot be split"),
    ("fingers", 4.0, "positive whole"),
    ("device", "nfet_01v8", "unknown device"),
    ("device", "pfet_01v8_bogus", "unknown device"),
    ("l", 0.345, "outside"),
    ("l", 20.005, "outside"),
    ("w", 1.64, "under 0.42"),
])
def test_bad_quad_fails(key, value, words):
    with pytest.raises(DescriptionError, match=words):
        Quad(**{**QUAD, key: value})


def test_quad_limits_just_inside_pass():
    Quad(**{**QUAD, "l": 0.35})
    Quad(**{**QUAD, "l": 20.0})
    Quad(**{**QUAD, "w": 1.68})


def test_long_narrow_pfet_refused():
    with pytest.raises(DescriptionError, match="ss"):
        Quad(**{**QUAD, "device": "pfet_01v8", "w": 4.4})
    Quad(**{**QUAD, "device": "pfet_01v8", "w": 4.44})


def test_unknown_kit_fails():
    with pytest.raises(kit.KitError, match="nokit"):
        Quad(**{**QUAD, "kit": "nokit"})
    with pytest.raises(kit.KitError, match="nokit"):
        MimArray(**{**ARRAY, "kit": "nokit"})


def test_missing_kit_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(kit.KitError, match="PDK_ROOT"):
        Quad(**QUAD)


@pytest.mark.parametrize("change, words", [
    ({"w": 0.0}, "positive"),
    ({"l": -10.0}, "positive"),
    ({"w": 1.995}, "outside"),
    ({"l": 30.005}, "outside"),
    ({"rows": 0}, "positive whole"),
    ({"capacitors": {"a": 8, "b": 7}}, "grid holds"),
    ({"capacitors": {"a": 9, "b": 7}}, "odd unit count"),
    ({"capacitors": {"a": 16}}, "two or more"),
    ({"capacitors": {"a": 8, "dummy": 8}}, "lower-case word"),
    ({"capacitors": {"a": 8, "b": 0, "c": 8}}, "positive whole"),
])
def test_bad_array_fails(change, words):
    with pytest.raises(DescriptionError, match=words):
        MimArray(**{**ARRAY, **change})


def test_odd_centre_unit_allowed():
    MimArray(**{**ARRAY, "rows": 3, "cols": 3, "capacitors": {"a": 4, "b": 5}})


def test_missing_file_fails(tmp_path):
    with pytest.raises(DescriptionError, match="no cell description file"):
        cells.load(tmp_path / "none.toml")


def test_garbled_file_fails():
    with pytest.raises(DescriptionError, match="garbled_cells.toml"):
        cells.load(ROOT / "tests" / "cases" / "garbled_cells.toml")


def test_unknown_key_fails():
    with pytest.raises(DescriptionError, match="drain_extension"):
        cells.load(ROOT / "tests" / "cases" / "bad_cells.toml")


def test_missing_key_fails(tmp_path):
    path = tmp_path / "short.toml"
    path.write_text('[[quad]]\nname = "q"\ndevice = "pfet_01v8_lvt"\nw = 20.0\nfingers = 4\n')
    with pytest.raises(DescriptionError, match="lacks l"):
        cells.load(path)


def test_descriptions_are_frozen():
    with pytest.raises(dataclasses.FrozenInstanceError):
        Quad(**QUAD).w = 40.0
