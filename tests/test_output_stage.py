import re
import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

from stagm import kit, spice

ROOT = Path(__file__).resolve().parent.parent
DESIGN = tomllib.loads((ROOT / "design" / "ina.toml").read_text())
NETLIST = ROOT / "netlist" / "ina.spice"
WORK = ROOT / "build" / "tests" / "output_stage"


def instance(name):
    """The instance line of one device of the design point, as the netlist draws it."""
    device = DESIGN["device"][name]
    return (f"sky130_fd_pr__{device['model']} w={device['w']} l={device['l']} ad={device['ad']} as={device['ad']} "
            f"pd={device['pd']} ps={device['pd']} mult={device['fingers']} m={device['fingers']}")


def mim(name):
    capacitor = DESIGN["capacitor"][name]
    return f"sky130_fd_pr__cap_mim_m3_1 w={capacitor['w']} l={capacitor['l']} m={capacitor['units']}"


def simulate(name, body, temp=37, vdd=1.8):
    folder = WORK / name
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    deck = folder / f"{name}.sp"
    deck.write_text(f"* {name}\n.lib {kit.spice_lib()} tt\n.option gmin=1e-15\n.temp {temp}\n.param vdd={vdd}\n"
                    f"{body}\n.end\n")
    return spice.run(deck, folder)


@pytest.fixture(scope="module")
def gate():
    """The quasi-floating gate alone, driven at node A, at 37 C and 60 C."""
    body = f"""
vdd vdd 0 dc {{vdd}}
vnb nb 0 dc {DESIGN['node']['nb']}
va a 0 dc {DESIGN['node']['a']} ac 1
vrstqb rstqb 0 dc {{vdd}}
xmpq rq rq vdd vdd {instance('mpq')}
xmnq rq nb 0 0 {instance('mnq')}
xcq qp a {mim('cqp')}
xmq1 rqp rqp rq rq {instance('mqp1')}
xmq2 qp rqp rqp rq {instance('mqp2')}
xmsq qp rstqb rq rq {instance('msqp')}
xmp13 out qp vdd vdd {instance('mp13')}
vout out 0 dc {DESIGN['prediction']['output_cm_v']}
.control
ac dec 100 1e-4 100
let share = abs(v(qp))
let top = share[length(share) - 1]
let edge = top / sqrt(2)
meas ac corner_hz when share = edge rise = 1
echo "share = $&top"
quit 0
.endc"""
    found = {}
    for temp in (37, 60):
        text = simulate(f"gate_{temp}c", body, temp=temp)
        found[temp] = spice.figures(text, ("share", "corner_hz"))
    return found


def test_gate_share_agrees_with_a_second_simulation(gate):
    # one Cq unit fewer or Cq against twice the gate would move the share by 5 % or more
    assert gate[37]["share"] == pytest.approx(DESIGN["prediction"]["gate_share"], rel=0.03)


@pytest.mark.parametrize("temp, corner", [(37, "tt_37c_1v80"), (60, "tt_60c_1v98")])
def test_gate_corner_agrees_with_a_second_simulation(gate, temp, corner):
    # leaving out the preset switch's junction, counted as a second pair, would halve the corner
    assert gate[temp]["corner_hz"] == pytest.approx(DESIGN["corner"][corner]["gate_corner_hz"], rel=0.3)


@pytest.fixture(scope="module")
def supply_change():
    """The cascoded bias chain and one pmos tail, with the tail's drain 0.25 V under the lowest supply."""
    body = f"""
vdd vdd 0 dc 1.62
iref vdd ibias dc 25n
xmnbk ibias ibias nb 0 {instance('mnbk')}
xmnb nb nb 0 0 {instance('mnb')}
xmnb2k vbp ibias nbk 0 {instance('mnb2k')}
xmnb2 nbk nb 0 0 {instance('mnb2')}
xmpb vbp vbp vdd vdd {instance('mpb')}
vs s 0 dc 1.37
xmpt1 s vbp vdd vdd {instance('mpt1')}
.control
op
let low = i(vs)
set low = $&low
alter vdd dc = 1.98
op
let high = i(vs)
set high = $&high
echo "low_a = $low"
echo "high_a = $high"
quit 0
.endc"""
    text = simulate("supply_change", body, temp=0)
    return spice.figures(text, ("low_a", "high_a"))


def test_tail_change_over_the_supply_agrees_with_a_second_simulation(supply_change):
    change = supply_change["high_a"] - supply_change["low_a"]
    predicted = DESIGN["supply"]["pmos_tail_change_a_tt_0c"]
    # without the cascode the mirror's output conductance would triple the change
    assert change == pytest.approx(predicted, rel=0.35)
    assert change > 0


@pytest.fixture(scope="module")
def offset_psrr():
    """PSRR at tt, 37 C, 1.8 V with 1 mV in series with the gate of the output pmos on the negative side."""
    text = NETLIST.read_text()
    line = next(line for line in text.splitlines() if line.startswith("xmp14 "))
    words = line.split()
    assert words[2] == "qn"
    changed = text.replace(line, " ".join([words[0], words[1], "qn_offset"] + words[3:]) + "\nvoffset qn_offset qn dc 1m")
    folder = WORK / "offset"
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    (folder / "ina.spice").write_text(changed)
    config = (ROOT / "signoff" / "ina.toml").read_text()
    config = config.replace('schematic = "netlist/ina.spice"', f'schematic = "{(folder / "ina.spice").relative_to(ROOT)}"')
    config = re.sub(r"\n\[\[fault\]\].*?(?=\n\[\[|\Z)", "", config, flags=re.S)
    (folder / "offset.toml").write_text(config)
    run = subprocess.run(["signoff", "sim", str((folder / "offset.toml").relative_to(ROOT)), "ac", "--corner",
                          "tt_37c_1v80", "--schematic", "--samples", "0"], cwd=ROOT, capture_output=True, text=True)
    match = re.search(r"\bpsrr_db=([0-9.eE+-]+)", run.stdout)
    assert match, run.stdout + run.stderr
    return float(match.group(1))


def test_output_pmos_psrr_bound_holds(offset_psrr):
    # the sizer's term leaves out the cancellation by the output nmos, so ngspice may only read higher
    assert offset_psrr >= DESIGN["prediction"]["psrr_output_1mv_db"] - 1


@pytest.mark.xfail(strict=True, reason="listed miss: the sizer's bound reads 15 dB under "
                                       "ngspice, because the output nmos cancel most of the pmos term")
def test_output_pmos_psrr_term_agrees_with_a_second_simulation(offset_psrr):
    predicted = DESIGN["prediction"]["psrr_output_1mv_db"]
    # a factor of 2 in the term is 6 dB
    assert offset_psrr == pytest.approx(predicted, abs=3)


@pytest.fixture(scope="module")
def gate_drain():
    """Gate-drain capacitance of one output pmos finger in saturation at the design point's bias, from the
    gate current that an ac drain voltage drives."""
    device = DESIGN["device"]["mp13"]
    body = f"""
vs s 0 dc {{vdd}}
vg g 0 dc {DESIGN['node']['rq']}
vd d 0 dc {DESIGN['prediction']['output_cm_v']} ac 1
x1 d g s s sky130_fd_pr__pfet_01v8 w={device['w']} l={device['l']} ad={device['ad']} as={device['ad']}
+ pd={device['pd']} ps={device['pd']} mult=1 m=1
.control
ac lin 1 1k 1k
let cgd = abs(imag(i(vg))) / (2 * pi * 1000)
echo "cgd_f = $&cgd"
quit 0
.endc
"""
    return spice.figures(simulate("gate_drain", body), ("cgd_f",))["cgd_f"] / device["w"]


def test_gate_drain_capacitance_agrees_with_a_second_simulation(gate_drain):
    from stagm import sizer
    assert sizer.GATE_DRAIN_F_PER_UM == pytest.approx(gate_drain, rel=0.1)


def test_band_share_by_hand():
    # 1 pF of Cq against 0.25 pF of gate and 1 fF of gate-drain capacitance; with the output nmos off the
    # output swings by gm_p / g_out = 1000 against the gate, so the gate takes 1 pF more and passes 0.444
    from stagm import sizer
    point = {"devices": {"mp13": {"gm": 1e-6, "gds": 1e-9, "cgg": 0.25e-12}, "mn13": {"gm": 0.0, "gds": 0.0}}}
    caps = {"cqp": 5, "cvp": 0}
    share = sizer.miller_share(point, caps, 0.2e-12, width=1e-15 / sizer.GATE_DRAIN_F_PER_UM)
    assert share == pytest.approx(1 / (1 + 0.25 + 1.001), rel=1e-6)
