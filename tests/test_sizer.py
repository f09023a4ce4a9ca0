import math

import pytest

from stagm import sizer

ROOT = sizer.ROOT
CORNER = sizer.Corner("tt_37c_1v80", "tt", 37, 1.8)
COLD = sizer.Corner("ss_0c_1v62", "ss", 0, 1.62)


@pytest.fixture(scope="module")
def sized():
    return sizer.size()


def point_with(vds):
    """A point whose every device has this VDS, as the headroom check reads it."""
    names = {member for _, members in sizer.CONDITIONS for member in members} | set(sizer.OTHERS)
    return {"devices": {name: {"vds": vds} for name in names}}


@pytest.mark.parametrize("condition, members", sizer.CONDITIONS)
def test_each_condition_just_past_its_limit_is_refused(condition, members):
    floor = 3 * CORNER.thermal
    point = point_with(floor + 0.2)
    point["devices"][members[-1]]["vds"] = floor - 0.001
    with pytest.raises(sizer.SizingError, match=f"{condition} misses 3 kT/q at tt_37c_1v80 by 1.0 mV"):
        sizer.check_headroom({CORNER.name: sizer.margins(point, CORNER)})
    point["devices"][members[-1]]["vds"] = floor + 0.001
    corner, name, margin = sizer.check_headroom({CORNER.name: sizer.margins(point, CORNER)})
    assert name == condition and margin == pytest.approx(0.001)


@pytest.mark.parametrize("order", [(CORNER, COLD), (COLD, CORNER)])
def test_the_worst_corner_is_named_in_either_order(order):
    table = {}
    for corner, short in zip(order, (0.002, 0.005) if order[0] is CORNER else (0.005, 0.002)):
        point = point_with(3 * corner.thermal + 0.2)
        point["devices"]["mp11"]["vds"] = 3 * corner.thermal - short
        table[corner.name] = sizer.margins(point, corner)
    with pytest.raises(sizer.SizingError, match="floating pair misses 3 kT/q at ss_0c_1v62 by 5.0 mV"):
        sizer.check_headroom(table)


def test_three_thermal_voltages_follow_the_corner_temperature():
    assert 3 * CORNER.thermal == pytest.approx(0.0802, abs=1e-4)
    assert 3 * COLD.thermal == pytest.approx(0.0706, abs=1e-4)


def test_missing_and_garbled_limits_fail(tmp_path):
    with pytest.raises(sizer.SizingError, match="no limits file"):
        sizer.read_limits(tmp_path / "absent.toml")
    garbled = tmp_path / "garbled.toml"
    garbled.write_text("[[corner]\nname = ")
    with pytest.raises(sizer.SizingError, match="not valid TOML"):
        sizer.read_limits(garbled)
    empty = tmp_path / "empty.toml"
    empty.write_text('kind = "analog"\n')
    with pytest.raises(sizer.SizingError, match="no corners"):
        sizer.read_limits(empty)


def limits_with(tmp_path, old, new):
    text = (ROOT / "signoff" / "ina.limits.toml").read_text()
    assert old in text
    path = tmp_path / "limits.toml"
    path.write_text(text.replace(old, new, 1))
    return path


def test_corner_missing_from_the_tables_fails(tmp_path):
    path = limits_with(tmp_path, "temp = 0\n", "temp = 25\n")
    with pytest.raises(sizer.SizingError, match="tt_0c_1v62: no tables at 25 C"):
        sizer.size(path)


def test_missing_table_fails(tmp_path):
    with pytest.raises(sizer.SizingError, match="no table at"):
        sizer.size(folder=tmp_path)


def test_infeasible_noise_limit_fails(sized, tmp_path):
    corners, rows = sizer.read_limits(limits_with(tmp_path, "max = 4\n", "max = 0.5\n"))
    with pytest.raises(sizer.SizingError, match="noise_uvrms: the sizer predicts .* against the specification's max of 0.5"):
        sizer._check_rows(rows, sized["results"], corners)


def test_infeasible_gain_window_fails(tmp_path):
    path = limits_with(tmp_path, "min = 39\nmax = 41\n", "min = 39.9\nmax = 40.1\n")
    with pytest.raises(sizer.SizingError, match="less than 0.3 dB inside 39.9 dB to 40.1 dB"):
        sizer.size(path)


def test_every_margin_of_the_design_point_is_positive(sized):
    for corner, values in sized["results"].items():
        assert min(values["margins"].values()) >= 0, corner


def test_mim_unit_from_the_kit():
    # 2 fF/um2 over 10.15 um by 10.15 um, the drawn side plus the kit's edge term
    assert sizer.mim_unit() == pytest.approx(2e-15 * 10.15 ** 2, rel=1e-9)


def test_nef_by_hand():
    # 1.5 uVrms at 1 uA over 349 Hz at 37 C is close to 3, as the budget says
    thermal = CORNER.thermal
    kt4 = 4 * sizer.BOLTZMANN * 310.15
    expected = 1.5e-6 * math.sqrt(2 * 1e-6 / (math.pi * thermal * kt4 * 349))
    assert sizer.nef(1.5, 1e-6, CORNER) == pytest.approx(expected)
    assert sizer.nef(1.5, 1e-6, CORNER) == pytest.approx(3.0, abs=0.05)


def test_rfb_noise_by_hand():
    # two 1.26 TOhm pairs on 15 pF at 60 C give about 1.8 uVrms from 1 Hz to 350 Hz
    hot = sizer.Corner("tt_60c_1v98", "tt", 60, 1.98)
    point = {"devices": {name: {"gm": 1e-6, "flicker": 0.0, "white": 0.0, "slope": 1.0}
                         for name in ("mp1", "mn1", "mp3", "mn3")}}
    terms = sizer.noise_terms(point, 1 / 1.26e12, 15e-12, hot)
    assert sizer._integrate(terms["rfb"]) * 1e6 == pytest.approx(1.8, abs=0.05)
    assert sizer._integrate(terms["gm_in"]) == 0


def test_closed_loop_gain_by_hand():
    # with a large loop gain the gain is 1 + (2 Cd + Cp) / Cfb
    devices = {name: {"gm": 5e-6, "gds": 1e-11, "cgg": 1e-12} for name in
               ("mp1", "mp4", "mn1", "mn4", "mp3", "mn3", "mp11", "mn11", "mp13", "mn13")}
    caps = {"cfbp": 2, "cdp": 50, "cdn": 49, "ccp": 10, "cmp": 2}
    unit = 200e-15
    figures = sizer.response({"devices": devices}, caps, unit)
    expected = 1 + (2 * 99 * unit + 2e-12) / (2 * unit)
    assert 10 ** (figures["gain_db"] / 20) == pytest.approx(expected, rel=2e-3)
    assert figures["bw_hz"] == pytest.approx(figures["beta"] * 10e-6 / (2 * math.pi * 10 * unit), rel=0.3)


def test_flicker_corner_by_hand():
    # equal devices whose flicker equals their white density at 10 Hz with a slope of one
    device = {"gm": 1e-6, "flicker": 1e-12, "white": 1e-13, "slope": 1.0}
    assert sizer.flicker_corner({"devices": {"mp1": device, "mn1": device}}) == pytest.approx(10.0, rel=1e-6)


def test_tail_budget_by_hand():
    # the second review's case: 0.5 mV of offset, a pmos tail moving 2.2 per volt, half of Gm_in from it
    point = {"devices": {"mp1": {"gm": 3e-6}, "mn1": {"gm": 3e-6}, "mpt1": {"gds": 2.2 * 3e-7, "id": 3e-7},
                         "mnt1": {"gds": 0.0, "id": 2e-7}, "mnc1": {"gds": 0.0, "id": 1e-7}}}
    assert sizer.tail_cmrr_db(point) == pytest.approx(-20 * math.log10(0.55e-3), abs=0.01)


@pytest.mark.parametrize("step, refused", [(-0.01, True), (0.01, False)])
def test_tail_budget_just_past_its_limit(sized, step, refused):
    corners, rows = sizer.read_limits()
    worst = min(sized["results"].values(), key=lambda entry: entry["tail_cmrr_db"])["tail_cmrr_db"]
    rows["cmrr_cold_db"]["min"] = worst - sizer.TAIL_CMRR_SPARE_DB - step
    if refused:
        with pytest.raises(sizer.SizingError, match="cmrr_cold_db: the tails leave"):
            sizer._check_rows(rows, sized["results"], corners)
    else:
        sizer._check_rows(rows, sized["results"], corners)


@pytest.mark.parametrize("row, key, side", [("noise_uvrms", "noise_uvrms", "max"), ("idd_ua", "idd_ua", "max"),
                                            ("bw_hz", "bw_hz", "min")])
@pytest.mark.parametrize("step, refused", [(1e-3, True), (-1e-3, False)])
def test_each_row_just_past_the_prediction(sized, row, key, side, step, refused):
    corners, rows = sizer.read_limits()
    values = [entry.get(key, entry["figures"].get(key)) for entry in sized["results"].values()]
    if side == "max":
        rows[row]["max"] = max(values) * (1 - step)
    else:
        rows[row]["min"] = min(values) * (1 + step)
    if refused:
        with pytest.raises(sizer.SizingError, match=f"{row}: the sizer predicts"):
            sizer._check_rows(rows, sized["results"], corners)
    else:
        sizer._check_rows(rows, sized["results"], corners)


def test_phase_margin_by_hand():
    # far above the dominant pole: 90 degrees less the second pole and the Miller zero at unity gain
    devices = {name: {"gm": 5e-6, "gds": 1e-11, "cgg": 1e-13} for name in
               ("mp1", "mp4", "mn1", "mn4", "mp3", "mn3", "mp11", "mn11", "mp13", "mn13")}
    caps = {"cfbp": 2, "cdp": 50, "cdn": 49, "ccp": 3, "cmp": 2}
    figures = sizer.response({"devices": devices}, caps, 200e-15)
    unity = figures["beta"] * 10e-6 / (2 * math.pi * 3 * 200e-15)
    expected = 90 - math.degrees(math.atan(unity / figures["pole_hz"]) + math.atan(unity / figures["zero_hz"]))
    assert figures["pm_deg"] == pytest.approx(expected, abs=2)
