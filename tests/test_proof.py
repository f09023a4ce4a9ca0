import shutil
from pathlib import Path

import pytest

from stagm import proof

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


def predicted(**figures):
    values = {"id_a": 1e-7, "gm_s": 2e-6, "vgs_v": 0.5, "vds_v": 0.3, "noise_1hz_v_rthz": 1e-6,
              "noise_100hz_v_rthz": 2e-7}
    values.update(figures)
    return values


def simulated():
    return {"id_a": 1e-7, "gm_s": 2e-6, "vgs_v": 0.5, "vds_v": 0.3, "noise_1hz_v_rthz": 1e-6,
            "noise_100hz_v_rthz": 2e-7}


@pytest.mark.parametrize("factor, held", [(1.199, True), (1.201, False), (0.801, True), (0.799, False)])
def test_limit_on_both_sides(factor, held):
    rows = proof.compare({"mp1": predicted(gm_s=2e-6 * factor)}, {"mp1": simulated()})
    row = [row for row in rows if row[1] == "gm_s"][0]
    assert row[5] is held
    assert row[4] == pytest.approx(factor - 1)


def test_error_is_relative_to_the_simulation():
    rows = proof.compare({"mn1": predicted(id_a=1.5e-7)}, {"mn1": simulated()})
    assert [row for row in rows if row[1] == "id_a"][0][4] == pytest.approx(0.5)


def test_device_missing_from_the_simulation_fails():
    with pytest.raises(proof.ProofError, match="mn2 is missing"):
        proof.compare({"mn1": predicted(), "mn2": predicted()}, {"mn1": simulated()})


def test_figure_missing_from_the_simulation_fails():
    values = simulated()
    del values["noise_100hz_v_rthz"]
    with pytest.raises(proof.ProofError, match="noise_100hz"):
        proof.compare({"mn1": predicted()}, {"mn1": values})


def test_unlisted_miss_fails_and_listed_miss_is_kept():
    rows = proof.compare({"mp1": predicted(gm_s=3e-6), "mn1": predicted(id_a=2e-7)},
                         {"mp1": simulated(), "mn1": simulated()})
    problems = proof.judge(rows, {("mp1", "gm_s")})
    assert len(problems) == 1 and "mn1 id_a" in problems[0]


def test_listed_miss_that_holds_must_leave_the_list():
    rows = proof.compare({"mp1": predicted()}, {"mp1": simulated()})
    problems = proof.judge(rows, {("mp1", "gm_s")})
    assert problems and "remove" in problems[0]


def test_pending_rows_give_the_misses(tmp_path):
    pending = tmp_path / "pending"
    pending.write_text("ina:spec:gain_db   not yet\nstagm:proof:ina:mn1:gm_s   12 % high\n")
    assert proof.listed_misses(pending) == {("mn1", "gm_s")}
    pending.write_text("stagm:proof:ina:mn1   no figure\n")
    with pytest.raises(proof.ProofError, match="names a device and a figure"):
        proof.listed_misses(pending)
    with pytest.raises(proof.ProofError, match="no pending list"):
        proof.listed_misses(tmp_path / "absent")


def test_stack_units_join_into_one_device():
    text = (".subckt ina vdd vss inp inn outp outn vcm vocm ibias rst rstq\n"
            "xmn1_1 mn1_1 inp sni vss sky130_fd_pr__nfet_01v8 w=5.0 l=20.0 mult=6 m=6\n"
            "xmn1_2 b1 inp mn1_1 vss sky130_fd_pr__nfet_01v8 w=5.0 l=20.0 mult=6 m=6\n"
            "xcqp qp a1 sky130_fd_pr__cap_mim_m3_1 w=10.0 l=10.0 m=6\n"
            ".ends ina\n")
    devices, ports = proof.devices_of(text)
    assert list(devices) == ["mn1"]
    assert devices["mn1"]["source"] == "sni" and devices["mn1"]["drain"] == "b1"
    assert devices["mn1"]["series"] == 2 and devices["mn1"]["unit"] == "mn1_1"
    assert devices["mn1"]["size"] == "w=5.0 l=20.0 mult=6 m=6"
    assert proof.node_name("vss", ports) == "0" and proof.node_name("b1", ports) == "xdut.b1"
    assert proof.node_name("vcm", ports) == "vcm" and proof.node_name("vocm", ports) == "vocm"


def test_garbled_netlist_fails():
    with pytest.raises(proof.ProofError, match="unreadable"):
        proof.devices_of(".subckt ina vdd vss\nxmn1 a b\n.ends ina\n")
    with pytest.raises(proof.ProofError, match="no devices"):
        proof.devices_of("* nothing here\n")
    with pytest.raises(proof.ProofError, match="units"):
        proof.devices_of(".subckt ina vdd vss\nxmn1_2 a g s vss sky130_fd_pr__nfet_01v8 w=1 l=1\n.ends ina\n")


def test_unparsed_figure_fails():
    with pytest.raises(proof.ProofError, match="gm mn1 is not a number"):
        proof._values("gm mn1 = 1.2e-6x\n", "gm", ["mn1"])
    with pytest.raises(proof.ProofError, match="printed no"):
        proof._values("gm mn2 = 1e-6\n", "gm", ["mn1"])


def test_failed_simulation_fails(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    design = ROOT / "design" / "ina.toml"
    broken = tmp_path / "ina.spice"
    broken.write_text((ROOT / "netlist" / "ina.spice").read_text().replace("sky130_fd_pr__nfet_01v8 ",
                                                                           "sky130_fd_pr__nokit_nfet ", 1))
    with pytest.raises(proof.ProofError, match="ngspice"):
        proof.simulate(design, broken, tmp_path / "work")


@pytest.mark.parametrize("change, hold, message", [
    (proof.SETTLED * 1.01, 0.0, "did not settle"), (0.0, proof.HOLD * 1.01, "holding the feedback nodes carry"),
])
def test_unsettled_or_loaded_operating_point_fails(change, hold, message):
    with pytest.raises(proof.ProofError, match=message):
        proof.check_settled({"fixed_point_change_v": change, "hold_current_a": hold})
    proof.check_settled({"fixed_point_change_v": proof.SETTLED * 0.99, "hold_current_a": proof.HOLD * 0.99})
