import copy
import math
from dataclasses import replace

import pytest
from scipy import optimize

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
    names |= {member for _, member, _ in sizer.SHIFTED}
    return {"devices": {name: {"vds": vds} for name in names}}


@pytest.mark.parametrize("condition, members", sizer.CONDITIONS)
def test_each_condition_just_past_its_limit_is_refused(condition, members):
    point = point_with(sizer.HEADROOM + 0.2)
    point["devices"][members[0]]["vds"] = sizer.HEADROOM - 0.001
    with pytest.raises(sizer.SizingError, match=f"{condition} keeps 0.149 V at tt_37c_1v80, 1.0 mV under 0.15 V"):
        sizer.check_headroom({CORNER.name: sizer.margins(point, CORNER)})
    point["devices"][members[0]]["vds"] = sizer.HEADROOM + 0.001
    corner, name, margin = sizer.check_headroom({CORNER.name: sizer.margins(point, CORNER)})
    assert name == condition and margin == pytest.approx(sizer.HEADROOM + 0.001)


@pytest.mark.parametrize("condition, member, sign", sizer.SHIFTED)
def test_each_feedback_pair_condition_counts_the_cmfb_offset(condition, member, sign):
    # the device keeps the floor plus the offset less 1 mV, so the shifted output common mode takes it under
    point = point_with(sizer.HEADROOM + 0.2)
    point["devices"][member]["vds"] = sizer.HEADROOM + sizer.CMFB_OFFSET - 0.001
    with pytest.raises(sizer.SizingError, match=f"{condition} keeps 0.149 V"):
        sizer.check_headroom({CORNER.name: sizer.margins(point, CORNER)})
    point["devices"][member]["vds"] = sizer.HEADROOM + sizer.CMFB_OFFSET + 0.001
    corner, name, margin = sizer.check_headroom({CORNER.name: sizer.margins(point, CORNER)})
    assert margin == pytest.approx(sizer.HEADROOM + 0.001)


@pytest.mark.parametrize("order", [(CORNER, COLD), (COLD, CORNER)])
def test_the_worst_corner_is_named_in_either_order(order):
    table = {}
    for corner, short in zip(order, (0.002, 0.005) if order[0] is CORNER else (0.005, 0.002)):
        point = point_with(sizer.HEADROOM + 0.2)
        point["devices"]["mp11"]["vds"] = sizer.HEADROOM - short
        table[corner.name] = sizer.margins(point, corner)
    with pytest.raises(sizer.SizingError, match="floating pair keeps 0.145 V at ss_0c_1v62, 5.0 mV under"):
        sizer.check_headroom(table)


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


def test_every_vds_of_the_design_point_keeps_the_floor(sized):
    for corner, values in sized["results"].items():
        assert min(values["margins"].values()) >= sizer.HEADROOM, corner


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
                         for name in ("mp1", "mn1", "mp3", "mn3", "mnk1", "mpcb1")}}
    terms = sizer.noise_terms(point, 1 / 1.26e12, 15e-12, hot)
    assert sizer._integrate(terms["rfb"]) * 1e6 == pytest.approx(1.8, abs=0.05)
    assert sizer._integrate(terms["gm_in"]) == 0
    assert sizer._integrate(terms["cmfb"]) == 0


def test_cmfb_noise_by_hand():
    # a correction sink and a proportional path of 0.25 uS each, white at 2e-14 V2/Hz, against 5 uS of
    # Gm_in: two halves of both, 2 * 2 * (0.25 / 5)^2 * 2e-14 V2/Hz over 349 Hz
    point = {"devices": {"mp1": {"gm": 2.5e-6}, "mn1": {"gm": 2.5e-6}, "mp3": {"gm": 2.5e-6}, "mn3": {"gm": 2.5e-6},
                         "mnk1": {"gm": 0.25e-6, "flicker": 0.0, "white": 2e-14, "slope": 1.0},
                         "mpcb1": {"gm": 0.25e-6, "flicker": 0.0, "white": 2e-14, "slope": 1.0}}}
    for name in ("mp1", "mn1", "mp3", "mn3"):
        point["devices"][name].update({"flicker": 0.0, "white": 0.0, "slope": 1.0})
    terms = sizer.noise_terms(point, 0.0, 15e-12, CORNER)
    expected = math.sqrt(2 * 2 * (0.25 / 5) ** 2 * 2e-14 * 349)
    assert sizer._integrate(terms["cmfb"]) == pytest.approx(expected, rel=1e-3)


def test_closed_loop_gain_by_hand():
    # with a large loop gain the gain is 1 + (2 Cd + Cp) / Cfb
    devices = {name: {"gm": 5e-6, "gds": 1e-11, "cgg": 1e-12} for name in
               ("mp1", "mp4", "mn1", "mn4", "mp3", "mn3", "mp11", "mn11", "mp13", "mn13")}
    devices.update({name: {"gm": 0.0, "gds": 0.0, "cgg": 0.0} for name in ("mnk1", "mpcb1", "mnw1p")})
    caps = {"cfbp": 2, "cdp": 50, "cdn": 49, "ccp": 10, "cmp": 2, "cqp": 4, "cvp": 0}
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
                         "mnt1": {"gds": 0.0, "id": 2e-7}, "mnu1": {"gds": 0.0, "id": 1e-7}}}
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
    devices.update({name: {"gm": 0.0, "gds": 0.0, "cgg": 0.0} for name in ("mnk1", "mpcb1", "mnw1p")})
    caps = {"cfbp": 2, "cdp": 50, "cdn": 49, "ccp": 3, "cmp": 2, "cqp": 4, "cvp": 0}
    figures = sizer.response({"devices": devices}, caps, 200e-15)
    unity = figures["beta"] * 10e-6 / (2 * math.pi * 3 * 200e-15)
    expected = 90 - math.degrees(math.atan(unity / figures["pole_hz"]) + math.atan(unity / figures["zero_hz"]))
    assert figures["pm_deg"] == pytest.approx(expected, abs=2)


def test_gate_share_and_corner_by_hand():
    # 1 pF of Cq, 0.25 pF of Cv and 0.25 pF of gate pass two thirds of node A; 1e-13 S on 1.5 pF
    point = {"devices": {"mp13": {"cgg": 0.25e-12}}}
    caps = {"cqp": 5, "cvp": 1.25}
    assert sizer.gate_share(point, caps, 0.2e-12) == pytest.approx(1 / 1.5)
    assert sizer.gate_corner_hz(point, caps, 0.2e-12, 1e-13) == pytest.approx(1e-13 / (2 * math.pi * 1.5e-12))


def test_output_psrr_by_hand():
    # 10 nS of gm difference, a quarter of the supply on the gate, 1 nS and 1 pF at the node, 60 Hz
    point = {"devices": {"mp13": {"cgg": 0.2e-12}}}
    caps = {"cqp": 3, "cvp": 0, "ccp": 2}
    figures = {"g1": 1e-9, "c_node": 0.6e-12, "gm_in": 6e-6, "gm_out": 4e-6}
    psrr, to_supply = sizer.output_psrr_db(point, caps, 0.2e-12, figures, 10e-9)
    assert to_supply == pytest.approx(0.25)
    node = abs(complex(1e-9, 2 * math.pi * 60 * 1e-12))
    assert psrr == pytest.approx(-20 * math.log10(10e-9 * 0.75 * node / (6e-6 * 4e-6)), abs=1e-9)
    # a larger gm difference costs as many dB as it grows, in either sign
    assert sizer.output_psrr_db(point, caps, 0.2e-12, figures, -20e-9)[0] == pytest.approx(psrr - 6.0206, abs=1e-3)


def test_mismatch_from_the_kit():
    assert sizer.kit_mismatch("pfet_01v8") == pytest.approx(5.856e-3)
    # two 4 x 5/4 um devices: sqrt 2 times 5.856 mV um over sqrt of 80 um2
    device = sizer.Device("pfet_01v8", 5.0, 4.0, 4)
    assert sizer.pair_mismatch(device) == pytest.approx(math.sqrt(2) * 5.856e-3 / math.sqrt(80))
    with pytest.raises(sizer.SizingError, match="does not give sw_mm_vth0_sky130_fd_pr__nokit"):
        sizer.kit_mismatch("nokit")


def test_missing_and_garbled_kit_mismatch_fail(tmp_path, monkeypatch):
    folder = tmp_path / "libs.tech" / "combined" / "continuous"
    monkeypatch.setattr(sizer.kit, "kit_root", lambda: tmp_path)
    with pytest.raises(sizer.SizingError, match="global model parameters are missing"):
        sizer.kit_mismatch("pfet_01v8")
    folder.mkdir(parents=True)
    (folder / "models_global.spice").write_text("+ sw_mm_vth0_sky130_fd_pr__pfet_01v8 = 5.8x6e-03 ;  Pmos VT\n")
    with pytest.raises(sizer.SizingError, match="cannot read sw_mm_vth0_sky130_fd_pr__pfet_01v8"):
        sizer.kit_mismatch("pfet_01v8")


def test_node_a_is_refused_when_the_floating_nmos_carries_it_all(sized):
    corner = next(corner for corner in sized["corners"] if corner.name == "tt_37c_1v80")
    models = sizer.Models(corner, sizer.lookup.TABLES)
    nodes = sized["points"]["tt_37c_1v80"]["nodes"]
    a = sizer._node_a(models, sized["design"], corner, sizer.ITAIL, nodes["abp"], nodes["abn"], nodes["b"],
                      nodes["spi"])
    assert nodes["b"] < a < nodes["spi"]
    with pytest.raises(sizer.SizingError, match="floating nmos alone carries more than the half-stage current of 1 nA"):
        sizer._node_a(models, sized["design"], corner, 1e-9, nodes["abp"], nodes["abn"], nodes["b"], nodes["spi"])


@pytest.mark.parametrize("longer", [False, True])
def test_pmos_unit_is_the_shortest_within_its_share(monkeypatch, longer):
    corners, _ = sizer.read_limits()
    models = {corner.name: sizer.Models(corner, sizer.lookup.TABLES) for corner in corners}
    correction = sizer.CORRECTION_A
    monkeypatch.setattr(sizer, "SUPPLY_SHARE", 1.0)
    worst = {}
    for length in (2.0, 8.0):
        monkeypatch.setattr(sizer, "PMOS_UNIT_LENGTHS", (length,))
        worst[length] = max(sizer.unit_length(models, corners)[1].values())
    assert worst[8.0] < worst[2.0]
    # a share just under the short unit's change picks the long one, just over it the short one
    edge = worst[2.0] * (0.99 if longer else 1.01)
    monkeypatch.setattr(sizer, "PMOS_UNIT_LENGTHS", (2.0, 8.0))
    monkeypatch.setattr(sizer, "SUPPLY_SHARE", edge / correction)
    assert sizer.unit_length(models, corners)[0] == (8.0 if longer else 2.0)


def test_no_pmos_unit_within_a_tiny_share_is_refused(monkeypatch):
    corners, _ = sizer.read_limits()
    models = {corner.name: sizer.Models(corner, sizer.lookup.TABLES) for corner in corners}
    monkeypatch.setattr(sizer, "SUPPLY_SHARE", 1e-4)
    with pytest.raises(sizer.SizingError, match="no pmos unit length"):
        sizer.unit_length(models, corners)


def test_garbled_table_fails(tmp_path):
    import shutil
    folder = tmp_path / "tables"
    shutil.copytree(sizer.lookup.TABLES, folder)
    path = folder / "nfet_01v8" / "tt_37c.csv"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:len(lines) // 2]) + "\n0.5,0.1,not a number\n")
    with pytest.raises(sizer.SizingError, match="tt_37c"):
        sizer.size(folder=folder)


def cm_point(front_gm=0.0, sink_cgg=1e-15, positive=0.0):
    """A common-mode loop whose parts are set by hand: 50 nS of proportional transconductance into each
    node B, a sense divider of 0.8, fast mirrors, and no positive loop unless asked."""
    fast = {"gm": 1e-6, "gds": 0.0, "cgg": 1e-18}
    devices = {name: dict(fast) for name in ("mncs", "mncx", "mpcd", "mpcx", "mncr", "mncm")}
    devices.update({"mpcb1": {"gm": 100e-9}, "mpc2m": {"gm": front_gm * sizer.CMFB_DIVISION},
                    "mnk1": {"gm": 1e-6, "cgg": sink_cgg}, "mpc1": {"cgg": 0.15e-12}, "mpc1m": {"cgg": 0.05e-12},
                    "mpt2": {"gds": positive}, "mnt2": {"gds": positive}, "mnu2": {"gds": 0.0}})
    devices["mpcx"]["gds"] = devices["mncm"]["gds"] = 1e-13
    figures = {"second": 500.0, "g1": 1e-9, "dominant_hz": 0.5, "pole_hz": 1e12, "zero_hz": 1e12, "cp": 1e-12}
    return {"devices": devices, "limit_gain": 1.0}, figures


CM_CAPS = {"ck": 0, "cmp": 2, "cfbp": 2}
CM_UNIT = 0.2e-12


def test_cm_loop_by_hand_proportional_only():
    # the crossing is the divider times G_P times the plant's gain-bandwidth, 0.8 * 50 nS * 500 / 1 nS * 0.5 Hz
    point, figures = cm_point()
    common = sizer.cm_response(point, CM_CAPS, CM_UNIT, figures)
    assert common["cm_divider"] == pytest.approx(0.8)
    assert common["cm_proportional_s"] == pytest.approx(50e-9)
    assert common["cm_unity_hz"] == pytest.approx(10e3, rel=0.01)
    assert common["cm_pm_deg"] == pytest.approx(90, abs=0.5)


def test_cm_loop_by_hand_with_the_integrator():
    # the integrator, 1 uS of sink times its front end over 2 pF, meets G_P at a quarter of the crossing
    # and takes atan(1/4) from the margin there; the crossing itself moves up by the same factor's root
    target = 2.5e3
    front = target * 2 * math.pi * 2e-12 * 50e-9 / 1e-6
    point, figures = cm_point(front_gm=front, sink_cgg=1e-12)
    common = sizer.cm_response(point, CM_CAPS, CM_UNIT, figures)
    assert common["cm_zero_hz"] == pytest.approx(target, rel=1e-3)
    crossing = optimize.brentq(lambda f: f / 10e3 - math.sqrt(1 + (target / f) ** 2), 5e3, 20e3)
    assert common["cm_unity_hz"] == pytest.approx(crossing, rel=0.01)
    expected = 90 - math.degrees(math.atan(target / crossing))
    assert common["cm_pm_deg"] == pytest.approx(expected, abs=0.5)
    # the margin is taken, not given: a wrong sense of the integrator's phase would read 90 + 13.5
    assert common["cm_pm_deg"] < 85


def test_cm_dc_ratio_by_hand():
    # the integrator's dc transconductance, sink gm times front end over vk's 2e-13 S, against the
    # positive loop's half of both feedback tails' gds
    point, figures = cm_point(front_gm=1e-9, positive=2e-9)
    common = sizer.cm_response(point, CM_CAPS, CM_UNIT, figures)
    assert common["cm_dc_ratio"] == pytest.approx((1e-6 * 1e-9 / 2e-13) / 2e-9, rel=1e-9)


@pytest.mark.parametrize("step, chosen", [(-0.01, "same"), (0.01, "more")])
def test_correction_capacitor_just_past_its_target(sized, monkeypatch, step, chosen):
    corners, _ = sizer.read_limits()
    caps, unit = sized["capacitors"], sized["unit_f"]

    def worst(units):
        trial = dict(caps, ck=units)
        return min(sizer.cm_response(sized["points"][c.name], trial, unit,
                                     sizer.response(sized["points"][c.name], trial, unit),
                                     sized["conductance"][c.name])["cm_pm_deg"] for c in corners)

    margin = worst(caps["ck"])
    monkeypatch.setattr(sizer, "CM_PM_MIN_DEG", margin + step)
    reaching = [units for units in range(sizer.MAX_UNITS + 1) if worst(units) >= margin + step]
    if chosen == "same":
        found = sizer._correction_capacitor(sized["points"], corners, dict(caps, ck=0), unit, sized["conductance"])
        assert found["ck"] == caps["ck"] == reaching[0]
        return

    # just past the target the chosen Ck must not stand. The margin hardly moves with Ck once the
    # integrator's zero sits far below the crossing, so the sizer must take the least Ck that a scan
    # finds reaching the target, or refuse when none does.
    assert caps["ck"] not in reaching
    if reaching:
        found = sizer._correction_capacitor(sized["points"], corners, dict(caps, ck=0), unit, sized["conductance"])
        assert found["ck"] == reaching[0] > caps["ck"]
    else:
        with pytest.raises(sizer.SizingError, match="no Ck up to"):
            sizer._correction_capacitor(sized["points"], corners, dict(caps, ck=0), unit, sized["conductance"])


def test_no_correction_capacitor_reaches_an_impossible_margin(sized, monkeypatch):
    corners, _ = sizer.read_limits()
    monkeypatch.setattr(sizer, "CM_PM_MIN_DEG", 95.0)
    with pytest.raises(sizer.SizingError, match="no Ck up to"):
        sizer._correction_capacitor(sized["points"], corners, dict(sized["capacitors"]), sized["unit_f"],
                                    sized["conductance"])


@pytest.mark.parametrize("key, message", [("noise_cmfb_uvrms", "over the budget of"),
                                          ("cm_dc_ratio", "positive common-mode loop")])
@pytest.mark.parametrize("step, refused", [(1e-3, True), (-1e-3, False)])
def test_cmfb_checks_just_past_their_limits(sized, key, message, step, refused):
    corners, rows = sizer.read_limits()
    results = copy.deepcopy(sized["results"])
    name = "tt_37c_1v80"
    if key == "noise_cmfb_uvrms":
        for entry in results.values():
            entry["noise_cmfb_uvrms"] = min(entry["noise_cmfb_uvrms"], sizer.BUDGET["cmfb"] * 0.9)
        results[name]["noise_cmfb_uvrms"] = sizer.BUDGET["cmfb"] * (1 + step)
    else:
        for entry in results.values():
            entry["common"]["cm_dc_ratio"] = max(entry["common"]["cm_dc_ratio"], sizer.CM_DC_RATIO * 2)
        results[name]["common"]["cm_dc_ratio"] = sizer.CM_DC_RATIO * (1 - step)
    if refused:
        with pytest.raises(sizer.SizingError, match=message):
            sizer._check_rows(rows, results, corners)
    else:
        sizer._check_rows(rows, results, corners)


def test_nmos_tails_that_leave_the_sinks_nothing_are_refused(sized):
    corners, _ = sizer.read_limits()
    corner = [c for c in corners if c.name == "tt_37c_1v80"][0]
    models = sizer.Models(corner, sizer.lookup.TABLES)
    devices = dict(sized["design"].devices)
    for name in ("mnt1", "mnt2"):
        devices[name] = replace(devices[name], fingers=sizer.TAIL_UNITS + 1)
    with pytest.raises(sizer.SizingError, match="correction sinks have nothing to carry"):
        sizer.operate(models, sizer.Design(devices), corner)


def test_cm_loop_zero_follows_the_limits_gain():
    # the conditional limits scale the integrator's front end, so half the gain puts the zero at half
    target = 2.5e3
    front = target * 2 * math.pi * 2e-12 * 50e-9 / 1e-6
    point, figures = cm_point(front_gm=front, sink_cgg=1e-12)
    point["limit_gain"] = 0.5
    assert sizer.cm_response(point, CM_CAPS, CM_UNIT, figures)["cm_zero_hz"] == pytest.approx(target / 2, rel=1e-3)


def rail_entry(margin):
    return {"large_signal_margin_a": margin}


def test_large_signal_margin_just_past_zero_is_refused():
    with pytest.raises(sizer.SizingError, match="tt_37c_1v80: .* 0.01 nA past the proportional path's swing"):
        sizer.check_large_signal({CORNER.name: rail_entry(-0.01e-9)})
    assert sizer.check_large_signal({CORNER.name: rail_entry(0.01e-9)}) == (CORNER.name, 0.01e-9)


@pytest.mark.parametrize("order", [(CORNER, COLD), (COLD, CORNER)])
def test_the_least_large_signal_margin_is_named_in_either_order(order):
    margins = {CORNER.name: 2e-9, COLD.name: 1e-9}
    table = {corner.name: rail_entry(margins[corner.name]) for corner in order}
    assert sizer.check_large_signal(table) == (COLD.name, 1e-9)
    margins = {CORNER.name: -1e-9, COLD.name: -2e-9}
    table = {corner.name: rail_entry(margins[corner.name]) for corner in order}
    with pytest.raises(sizer.SizingError, match="ss_0c_1v62: .* 2.00 nA past"):
        sizer.check_large_signal(table)


def test_missing_large_signal_margin_fails():
    with pytest.raises(KeyError):
        sizer.check_large_signal({CORNER.name: {"large_signal_hold_s": 1.0}})


def test_hold_and_margin_agree(sized, monkeypatch):
    # the hold is the time at which the margin reaches zero, so a hold 1 % longer than the one printed
    # must leave a negative margin at that corner and 1 % shorter a positive one
    point = sized["points"][CORNER.name]
    models = sizer.Models(CORNER, sizer.lookup.TABLES)
    entry = sizer.large_signal(models, sized["design"], point, sized["capacitors"], sized["unit_f"])
    for factor, sign in ((1.01, -1), (0.99, 1)):
        monkeypatch.setattr(sizer, "HOLD_S", entry["large_signal_hold_s"] * factor)
        again = sizer.large_signal(models, sized["design"], point, sized["capacitors"], sized["unit_f"])
        assert again["large_signal_margin_a"] * sign > 0


def test_limits_cut_the_hold_without_them_by_far(sized):
    # without the limits the whole tap charges vk, so the hold is the starved leak's ratio shorter
    for corner in sized["corners"]:
        rail = sized["results"][corner.name]["rail"]
        assert rail["large_signal_hold_unlimited_s"] < rail["large_signal_hold_s"] / 10, corner.name
        assert rail["large_signal_margin_a"] > 0, corner.name


def test_every_corner_writes_its_large_signal_figures(sized):
    text = sizer.design_text(sized, "test")
    for corner in sized["corners"]:
        section = text.split(f"[corner.{corner.name}]")[1].split("\n\n")[0]
        for key in ("large_signal_margin_a", "large_signal_hold_s", "large_signal_leak_a"):
            assert f"{key} = " in section, (corner.name, key)
