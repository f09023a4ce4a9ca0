import math

import pytest

from stagm import kit, rfb

GOOD = "rfb_ohm = 1.5e+13\nrfb_op_ohm = 1.49e+13\njunction_share = 0.998\n"


def test_parse_reads_every_figure():
    assert rfb.parse(GOOD) == {"rfb_ohm": 1.5e13, "rfb_op_ohm": 1.49e13, "junction_share": 0.998}


@pytest.mark.parametrize("text, words", [
    ("", "no rfb_ohm"),
    (GOOD.replace("rfb_op_ohm = 1.49e+13\n", ""), "no rfb_op_ohm"),
    (GOOD.replace("1.5e+13", ""), "no rfb_ohm"),
    (GOOD.replace("1.5e+13", "1.5e+13ohm"), "not a number"),
    (GOOD.replace("1.5e+13", "nan"), "not finite"),
])
def test_parse_refuses_missing_or_garbled_output(text, words):
    with pytest.raises(rfb.StudyError, match=words):
        rfb.parse(text)


def test_unknown_kit_and_corner_fail(tmp_path):
    with pytest.raises(kit.KitError, match="nokit"):
        rfb.simulate("tt", 37, True, tmp_path, kit_name="nokit")
    with pytest.raises(rfb.StudyError, match="corner"):
        rfb.simulate("xx", 37, True, tmp_path)


def test_zero_area_pair_matches_the_default_saturation_current(tmp_path):
    # with no junction area each junction takes a saturation current of 1e-14 A that does not follow
    # temperature, so the pair is 2 njs kT/q / 1e-14 A: 7.3 TOhm at 37 C with njs = 1.3632
    values = rfb.simulate("tt", 37, False, tmp_path)
    thermal = 1.380649e-23 * (273.15 + 37) / 1.602176634e-19
    expected = 2 * 1.3632 * thermal / 1e-14
    assert values["rfb_ohm"] == pytest.approx(expected, rel=0.05)


def test_drawn_pair_sweep_agrees_with_operating_point(tmp_path):
    values = rfb.simulate("tt", 60, True, tmp_path)
    assert values["rfb_ohm"] == pytest.approx(values["rfb_op_ohm"], rel=0.05)
    assert values["junction_share"] > 0.9
    assert math.isclose(values["rfb_ohm"], 1.26e12, rel_tol=0.2)
