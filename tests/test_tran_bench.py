import math
import re
import tomllib
from pathlib import Path

import numpy as np
import pytest
from scipy import integrate, optimize

from conftest import CORNER, printed_figures, signoff_sim

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "tests/cases/tran_standin.toml"
DECK = ROOT / "benches" / "tran.sp"
STANDIN = ROOT / "tests" / "cases" / "tran_standin.spice"
LIMITS = ROOT / "signoff" / "ina.limits.toml"
DESIGN = ROOT / "design" / "ina.toml"
ROW = "pulse_error_pct"

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
KELVIN = 310.15
# emission coefficient of the pfet_01v8 drain junction, which carries the pseudo-resistors' current
JUNCTION = 1.3632
SHAPE = ("amplitude", "width", "period", "delay", "count")
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}

# tolerances, percentage points and millivolts
STANDIN_PCT = 0.02
SMALL_PCT = 0.02
JUNCTION_PCT = 0.02
RISE = 0.05
SHIFT_MV = 1e-3


def read_parameters(path):
    parameters = {}
    for name, value in re.findall(r"^\.param (\w+) = (\S+)$", path.read_text(), re.M):
        match = re.fullmatch(r"([0-9.e+-]+)(meg|[fpnumkg])?", value)
        assert match, f"{name} = {value} is not a plain number"
        parameters[name] = float(match[1]) * SUFFIXES.get(match[2], 1.0)
    return parameters


def shape():
    parameters = read_parameters(DECK)
    assert set(SHAPE) <= set(parameters), "the deck lacks a parameter of the pulse"
    return {name: parameters[name] for name in SHAPE}


def respond(pulse, gain, corner, junction=None):
    """Peak error of the last pulse, %, and the output common mode's mean rise over its period, V, for a
    gain and a first-order high-pass at corner (Hz).

    Without junction the feedback conductance is linear and the common mode stays put. With junction,
    (n kT/q, G, C), each pseudo-resistor is a junction of saturation current Is = G n kT/q with its
    well on the output. The cmfb holds cms at vocm, so the sense pseudo-resistors' rectified current
    lifts the outputs' common mode d through the sense capacitors C:
    dd/dt = Is / C (exp(-d / n kT/q) cosh(v / 2 n kT/q) - 1), v the differential output. Cfb equals
    C, so the feedback nodes' common level holds, and their current drains the feedback capacitor as
    exp(-d / n kT/q) 2 n kT/q sinh(v / 2 n kT/q) in place of v. The peak is taken from the level 1 ms
    before the pulse, as the deck does."""
    amplitude, width, period, delay, count = (pulse[name] for name in SHAPE)
    tau = 1 / (2 * math.pi * corner)
    last = delay + (int(count) - 1) * period

    def source(t, start):
        x = np.asarray(t) - start
        return np.where((x >= 0) & (x < width), amplitude * np.sin(2 * np.pi * x / width), 0.0)

    def rate(t, state, start):
        held, rise = state
        output = gain * (float(source(t, start)) - held)
        if junction is None:
            return [output / (gain * tau), 0.0]
        thermal, conductance, capacitance = junction
        weight = math.exp(-rise / thermal)
        return [weight * 2 * thermal * math.sinh(output / (2 * thermal)) / (gain * tau),
                conductance * thermal / capacitance * (weight * math.cosh(output / (2 * thermal)) - 1)]

    def solve(begin, end, state, start, step=np.inf):
        return integrate.solve_ivp(rate, (begin, end), state, args=(start,), method="LSODA", rtol=1e-10,
                                   atol=1e-15, dense_output=True, max_step=step)

    state, end = [0.0, 0.0], 0.0
    for index in range(int(count)):
        start = delay + index * period
        quiet = solve(end, start, state, start)
        during = solve(start, start + width, quiet.y[:, -1], start, width / 200)
        state, end = during.y[:, -1], start + width
    rest = -gain * quiet.sol(last - 1e-3)[0]
    after = solve(end, last + period, state, last)

    def output(t):
        return gain * (source(t, last) - during.sol(t)[0])

    grid = np.linspace(last, last + width, 3001)
    index = int(np.argmax(output(grid)))
    best = optimize.minimize_scalar(lambda t: -float(output(t)), method="bounded",
                                    bounds=(grid[max(index - 1, 0)], grid[min(index + 1, grid.size - 1)]),
                                    options={"xatol": 1e-9})
    tail = np.linspace(end, last + period, 4001)
    rise = (integrate.trapezoid(during.sol(grid)[1], grid) + integrate.trapezoid(after.sol(tail)[1], tail)) / period
    return 100 * ((-best.fun - rest) / (100 * amplitude) - 1), rise


def pulse_error(pulse, gain, corner, junction=None):
    return respond(pulse, gain, corner, junction)[0]


def mean_square(pulse):
    """The input difference's mean square over one period that holds a pulse, V^2."""
    return pulse["amplitude"] ** 2 / 2 * pulse["width"] / pulse["period"]


def locked_row():
    limits = tomllib.loads(LIMITS.read_text())
    rows = [row for row in limits["spec"] if row["name"] == ROW]
    assert len(rows) == 1, f"{ROW} is not a row of {LIMITS.name}"
    return rows[0]


def simulate(out, netlist=None, deck=None):
    options = ["-j", "1"]
    if netlist is not None:
        options += ["-D", f"standin={netlist}"]
    if deck is not None:
        options += ["-D", f"deck={deck}"]
    return signoff_sim(CONFIG, "tran", out, *options)


def figures(text, prefix=f"tran {CORNER}"):
    return printed_figures(text, prefix)


def with_gain(tmp_path, gain):
    text = STANDIN.read_text()
    assert ".param gain = 100\n" in text
    netlist = tmp_path / "standin.spice"
    netlist.write_text(text.replace(".param gain = 100\n", f".param gain = {gain:.9g}\n"))
    return netlist


@pytest.fixture(scope="module")
def standin():
    return read_parameters(STANDIN)


@pytest.fixture(scope="module")
def printed(tmp_path_factory):
    result = simulate(tmp_path_factory.mktemp("standin"))
    assert result.returncode == 0, result.stdout + result.stderr
    return figures(result.stdout)


def test_pulse_is_one_sine_period_written_once():
    text = DECK.read_text()
    pulse = shape()
    assert pulse["amplitude"] == pytest.approx(2.5e-3)
    assert pulse["width"] == pytest.approx(30e-3)
    assert pulse["period"] == pytest.approx(1.0)
    assert pulse["count"] >= 2
    assert ".func electrogram(x) {x < width ? amplitude * sin(2 * pi * x / width) : 0}" in text
    for name in SHAPE:
        assert len(re.findall(rf"^\.param {name} = ", text, re.M)) == 1


def test_standin_error_agrees_with_the_model(printed, standin):
    pulse = shape()
    expected = pulse_error(pulse, standin["gain"], standin["corner"])
    assert printed["peak_error_pct"] == pytest.approx(expected, abs=STANDIN_PCT)
    wrong = {"sign": -expected, "doubled": 2 * expected, "as a fraction": expected / 100,
             "no high-pass": 100 * (standin["gain"] / 100 - 1),
             "corner doubled": pulse_error(pulse, standin["gain"], 2 * standin["corner"]),
             "peak to peak": 100 * (2 * (1 + expected / 100) - 1)}
    for label, value in wrong.items():
        assert value != pytest.approx(expected, abs=STANDIN_PCT), label


def test_standin_levels_agree_with_the_model(printed, standin):
    square = mean_square(shape())
    feedback = 1e3 * (standin["feedback_offset"] + standin["feedback_square"] * square)
    common = 1e3 * standin["common_square"] * square
    assert printed["vfb_shift_mv"] == pytest.approx(feedback, abs=SHIFT_MV)
    assert printed["vout_cm_shift_mv"] == pytest.approx(common, abs=SHIFT_MV)
    pulse = shape()
    window = pulse["amplitude"] ** 2 / 2
    wrong_feedback = {"sign": -feedback, "volts": feedback / 1e3,
                      "pulse alone": 1e3 * (standin["feedback_offset"] + standin["feedback_square"] * window),
                      "against vcm": feedback + common,
                      "aids left on": 1e3 * (standin["feedback_offset"]
                                             + (standin["feedback_square"] - standin["common_square"]) * square) / 2}
    for label, value in wrong_feedback.items():
        assert value != pytest.approx(feedback, abs=SHIFT_MV), label
    wrong_common = {"sign": -common, "volts": common / 1e3, "pulse alone": 1e3 * standin["common_square"] * window}
    for label, value in wrong_common.items():
        assert value != pytest.approx(common, abs=SHIFT_MV), label


def test_test_row_is_the_locked_row():
    config = tomllib.loads((ROOT / CONFIG).read_text())
    copy = next(row for row in config["spec"] if row["name"] == ROW)
    locked = locked_row()
    for key in ("figure", "min", "max", "unit", "stretch"):
        assert copy[key] == locked[key], key


@pytest.mark.parametrize("target, verdict", [(10.1, "missed"), (-10.1, "missed"), (9.9, "met"), (-9.9, "met")],
                         ids=["above", "below", "inside above", "inside below"])
def test_error_at_the_limits(tmp_path, standin, target, verdict):
    pulse = shape()
    ratio = 1 + pulse_error(pulse, 100.0, standin["corner"]) / 100
    gain = 100 * (1 + target / 100) / ratio
    assert pulse_error(pulse, gain, standin["corner"]) == pytest.approx(target, abs=1e-6)
    result = simulate(tmp_path / "out", with_gain(tmp_path, gain))
    assert result.returncode == 0, result.stdout + result.stderr
    value = figures(result.stdout)["peak_error_pct"]
    assert value == pytest.approx(target, abs=STANDIN_PCT)
    row = locked_row()
    assert (row["min"] <= value <= row["max"]) == (verdict == "met")
    assert re.search(rf"^row {ROW}, {verdict} ", result.stdout, re.M), result.stdout


def test_aids_left_on_move_the_feedback_level(tmp_path, printed):
    text = DECK.read_text()
    assert "alterparam g_hold = 0\n" in text
    deck = tmp_path / "tran.sp"
    deck.write_text(text.replace("alterparam g_hold = 0\n", ""))
    result = simulate(tmp_path / "out", deck=deck)
    assert result.returncode == 0, result.stdout + result.stderr
    assert figures(result.stdout)["vfb_shift_mv"] != pytest.approx(printed["vfb_shift_mv"], abs=SHIFT_MV)


@pytest.mark.parametrize("old, new, message",
                         [("vb1 b1 vss dc 0.55", "vb1 b1 vss dc 1.2", "the working state does not hold"),
                          ("v(vocm) + common_square", "common_square", "the working state does not hold"),
                          ("vmid vcm vss dc {vmid}\n", "", "vcm lies outside the middle half of the supply")],
                         ids=["b1 above a1", "output common mode at ground", "no vcm level"])
def test_lost_state_or_level_voids_the_run(tmp_path, old, new, message):
    text = STANDIN.read_text()
    assert old in text
    netlist = tmp_path / "standin.spice"
    netlist.write_text(text.replace(old, new))
    result = simulate(tmp_path / "out", netlist)
    assert result.returncode != 0
    assert not re.search(r"\w+=[-+0-9.]", result.stdout), result.stdout
    log = re.search(r"see (\S+run\.log)", result.stdout)
    assert log, result.stdout
    assert message in Path(log[1]).read_text()


@pytest.mark.parametrize("text", [None, ".subckt ina vdd vss inp inn outp outn vcm vocm ibias rst rstq\nr1 vdd\n"
                                        ".ends ina\n",
                                  STANDIN.read_text().replace("chp difference filtered 1u", "chp difference filtered {1u")],
                         ids=["missing", "too few nodes", "open brace"])
def test_garbled_standin_fails(tmp_path, text):
    netlist = tmp_path / "standin.spice"
    if text is not None:
        netlist.write_text(text)
    result = simulate(tmp_path / "out", netlist)
    assert result.returncode != 0
    assert not re.search(r"\w+=[-+0-9.]", result.stdout), result.stdout


# the amplifier at tt, 37 C, 1.8 V

@pytest.fixture(scope="module")
def amplifier(tmp_path_factory, amplifier_ac):
    """The ac bench's figures, and the pulse bench's at a tenth of the pulse and at the row's pulse."""
    amplitude = shape()["amplitude"]
    levels = {"small": f"{amplitude / 10:g}", "row": f"{amplitude:g}"}
    tran = signoff_sim("signoff/ina.toml", "tran", tmp_path_factory.mktemp("tran"), "--samples", "0", "-j", "2",
                       "--at", f"amplitude={levels['small']},{levels['row']}")
    assert tran.returncode == 0, tran.stdout + tran.stderr
    found = {"ac": amplifier_ac}
    for label, level in levels.items():
        found[label] = figures(tran.stdout, f"tran {CORNER} amplitude={level}")
    return found


def test_small_pulse_agrees_with_the_ac_bench(amplifier):
    """A tenth of the pulse keeps the pseudo-resistors linear, so the ac bench's gain at 20 Hz and its
    lower corner predict the error."""
    pulse = dict(shape(), amplitude=shape()["amplitude"] / 10)
    gain = 10 ** (amplifier["ac"]["gain_db"] / 20)
    corner = amplifier["ac"]["fc_low_hz"]
    expected = pulse_error(pulse, gain, corner)
    assert amplifier["small"]["peak_error_pct"] == pytest.approx(expected, abs=SMALL_PCT)
    wrong = {"sign": -expected, "doubled": 2 * expected, "no high-pass": 100 * (gain / 100 - 1),
             "gain of 100": pulse_error(pulse, 100.0, corner)}
    for label, value in wrong.items():
        assert value != pytest.approx(expected, abs=SMALL_PCT), label


def junction_at_37c():
    """n kT/q at 37 C, the ac bench's Rfb conductance at 37 C and the sense capacitor. The sense
    pseudo-resistors are the feedback pair's devices (a pair and a switch junction a side), so the
    conductance is theirs too."""
    conductance = float(re.search(r"^\.param g_37c = (\S+)$", (ROOT / "benches" / "ac.sp").read_text(), re.M)[1])
    capacitance = tomllib.loads(DESIGN.read_text())["capacitor"]["cmp"]["c_f"]
    return JUNCTION * BOLTZMANN * KELVIN / CHARGE, conductance, capacitance


@pytest.mark.xfail(strict=True, reason="listed miss: the junction model puts the wells on the outputs; with "
                                       "the well followers ngspice reads +0.28 % where the model gives -0.05 %")
def test_row_pulse_agrees_with_the_junction_model(amplifier):
    """At the row's pulse each output swings by 125 mV across its pseudo-resistors."""
    pulse = shape()
    gain = 10 ** (amplifier["ac"]["gain_db"] / 20)
    corner = amplifier["ac"]["fc_low_hz"]
    expected = pulse_error(pulse, gain, corner, junction_at_37c())
    assert amplifier["row"]["peak_error_pct"] == pytest.approx(expected, abs=JUNCTION_PCT)
    wrong = {"linear": pulse_error(pulse, gain, corner), "sign": -expected, "doubled": 2 * expected}
    for label, value in wrong.items():
        assert value != pytest.approx(expected, abs=JUNCTION_PCT), label


@pytest.mark.xfail(strict=True, reason="listed miss: the junction model puts the sense wells on the outputs; "
                                       "with the well followers ngspice reads 0.23 mV where the model gives 2.6 mV")
def test_output_common_mode_rise_agrees_with_the_junction_model(amplifier):
    pulse = shape()
    gain = 10 ** (amplifier["ac"]["gain_db"] / 20)
    corner = amplifier["ac"]["fc_low_hz"]
    thermal, conductance, capacitance = junction_at_37c()
    expected = 1e3 * respond(pulse, gain, corner, junction_at_37c())[1]
    assert amplifier["row"]["vout_cm_shift_mv"] == pytest.approx(expected, rel=RISE)
    wrong = {"doubled": 2 * expected,
             "conductance doubled": 1e3 * respond(pulse, gain, corner, (thermal, 2 * conductance, capacitance))[1],
             "one pulse": 1e3 * respond(dict(pulse, count=1), gain, corner, junction_at_37c())[1]}
    for label, value in wrong.items():
        assert value != pytest.approx(expected, rel=RISE), label


@pytest.mark.xfail(strict=True, reason="listed miss: the case expects the sense wells' rectification to lift the "
                                       "output common mode by more than 1 mV; with the well followers it is 0.23 mV")
def test_feedback_nodes_hold_their_level(amplifier):
    """Cfb equals the sense capacitor, so the charge that each feedback node's Rfb rectifies away is
    what Cfb couples in from the rising outputs, and vfb_shift_mv is the rise with its sign turned,
    from the difference that the operating point already holds."""
    start = 1e3 * (amplifier["ac"]["vfb_v"] - amplifier["ac"]["vout_cm_v"])
    expected = start - amplifier["row"]["vout_cm_shift_mv"]
    assert amplifier["row"]["vfb_shift_mv"] == pytest.approx(expected, abs=0.05)
    assert amplifier["row"]["vout_cm_shift_mv"] > 1.0
