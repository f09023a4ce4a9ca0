import math
import os
import re
import shutil
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import pytest

from conftest import CORNER, signoff_sim

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "tests/cases/overload_standin.toml"
DECK = ROOT / "benches" / "overload.sp"
STANDIN = ROOT / "tests" / "cases" / "overload_standin.spice"
LIMITS = ROOT / "signoff" / "ina.limits.toml"
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
LABELS = {"0": "difference", "1": "common mode"}

# tolerances, and the distance of each copy from a limit
DB = 0.01
RATIO = 1e-4
VOLT = 1e-4
MV = 1e-3
PAST_LIMIT = 0.02
MARGIN = 0.01

FIGURE = re.compile(r"^(\w+)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)")
HEADER = re.compile(r"^case: overload (difference|common mode), reset ([01])$")
PRINTED = re.compile(r"\w+=[-+0-9.]")


def number(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnumkg])?", text.lower())
    assert match, f"{text} is not a plain number"
    return float(match[1]) * SUFFIXES.get(match[2], 1.0)


def deck_parameter(name):
    match = re.search(rf"^\.param {name} = (\S+)$", DECK.read_text(), re.M)
    assert match, f"the deck has no plain .param {name}"
    return number(match[1])


def deck_cases():
    """The deck's cases in the order that its nested loops run them, as (overload, reset) words."""
    loops = re.findall(r"^\s*foreach (\w+) (.+)$", DECK.read_text(), re.M)
    cases = [(name, words.split()) for name, words in loops if name in ("overload_v", "blanking_v")]
    assert [name for name, _ in cases] == ["overload_v", "blanking_v"], loops
    return [(LABELS[overload], blanking) for overload in cases[0][1] for blanking in cases[1][1]]


def max_step():
    match = re.search(r"^\s*tran (\S+) \$finish (\S+) (\S+)$", DECK.read_text(), re.M)
    assert match, "the deck has no tran with a maximum step"
    return number(match[3])


def run_end(blanking):
    """The time at which the case's last window closes, from the deck's parameters."""
    tone = deck_parameter("tone_blank") if blanking == "1" else deck_parameter("tone_free")
    return deck_parameter("rest") + deck_parameter("width") + tone + 2 / deck_parameter("tone_hz")


def row(name):
    rows = [spec for spec in tomllib.loads(LIMITS.read_text())["spec"] if spec["name"] == name]
    assert len(rows) == 1, f"{LIMITS} has {len(rows)} rows named {name}"
    return rows[0]


def supply():
    corners = tomllib.loads((ROOT / CONFIG).read_text())["corner"]
    return next(corner["vdd"] for corner in corners if corner["name"] == CORNER)


def standin_parameters(text):
    return {name: number(value) for name, value in re.findall(r"^\.param (\w+) = (\S+)$", text, re.M)}


def standin_copy(folder, **values):
    text = STANDIN.read_text()
    for name, value in values.items():
        text, count = re.subn(rf"^\.param {name} = \S+$", f".param {name} = {value:.9g}", text, flags=re.M)
        assert count == 1, f"the stand-in has no .param {name}"
    path = folder / "standin.spice"
    path.write_text(text)
    return path


def lost_state(folder):
    text = STANDIN.read_text()
    line = "vb1 b1 vss dc 0.55\n"
    assert line in text
    path = folder / "standin.spice"
    path.write_text(text.replace(line, "vb1 b1 vss dc 1.2\n"))
    return path


def short_tran(folder):
    """A deck copy whose tran stops one step before the first case's last window closes."""
    text = DECK.read_text()
    tran = re.compile(r"^(\s*tran \S+ )\$finish( \S+ \S+)$", re.M)
    assert len(tran.findall(text)) == 1, "the deck has not one tran line"
    first = deck_cases()[0][1]
    end = f"{1000 * (run_end(first) - max_step()):.6g}m"
    title, rest = text.split("\n", 1)
    bug = f"* deliberate test bug: the tran ends at {end}, one step before the first case's last window closes\n"
    path = folder / "overload.sp"
    path.write_text(title + "\n" + bug + tran.sub(rf"\g<1>{end}\g<2>", rest))
    return path


def simulate(out, netlist=None, deck=None):
    options = ["-j", "1"]
    if netlist is not None:
        options += ["-D", f"standin={netlist}"]
    if deck is not None:
        options += ["-D", f"deck={deck}"]
    return signoff_sim(CONFIG, "overload", out, *options)


def run_log(result):
    match = re.search(r"runs in (\S+)", result.stdout)
    if match is None:
        pytest.fail(f"signoff names no run folder:\n{result.stdout}{result.stderr}")
    log = Path(match[1]) / "overload" / CORNER / "run.log"
    if not log.is_file():
        pytest.fail(f"there is no {log}")
    return log.read_text()


def cases(result):
    """Each case's header words and every value printed under each name in it, from the run's log."""
    found = []
    for line in run_log(result).splitlines():
        header = HEADER.match(line)
        if header:
            found.append((header.groups(), {}))
        elif found and (figure := FIGURE.match(line)):
            found[-1][1].setdefault(figure[1], []).append(float(figure[2]))
    return found


def single(figures, name):
    assert len(figures.get(name, [])) == 1, f"{name} is printed {len(figures.get(name, []))} times"
    return figures[name][0]


def inside(value, spec):
    return spec["min"] <= value <= spec["max"]


def hand_gain(standin):
    """The tone's gain in dB, halved for each output that a pin holds still."""
    moving = 2 - standin["pin_p"] - standin["pin_n"]
    return 20 * math.log10(standin["gain"] * moving / 2)


def first_period_factor(standin):
    """The part of the gain that the reset case's tone would show over its first period, in which the
    stand-in's gain is early times gain until ready after the overload's end."""
    end = deck_parameter("rest") + deck_parameter("width")
    frequency = deck_parameter("tone_hz")
    begin = end + deck_parameter("tone_blank")
    time = np.linspace(begin, begin + 1 / frequency, 100001)
    sine = np.sin(2 * np.pi * frequency * (time - begin))
    cosine = np.cos(2 * np.pi * frequency * (time - begin))
    factor = np.where(time < standin["after"] + standin["ready"], standin["early"], 1.0)
    in_phase = np.trapezoid(factor * sine * sine, time)
    quadrature = np.trapezoid(factor * sine * cosine, time)
    return math.hypot(in_phase, quadrature) / np.trapezoid(sine * sine, time)


def hand_levels(standin, hold_from=None):
    """Lowest and highest level of either output over the hold window with no reset, from the
    stand-in's formulas on a 1 us grid."""
    vdd = supply()
    end = deck_parameter("rest") + deck_parameter("width")
    start = end + (deck_parameter("hold_from") if hold_from is None else hold_from)
    time = np.linspace(start, run_end("0"), int(round((run_end("0") - start) / 1e-6)) + 1)
    tone_start = end + deck_parameter("tone_free")
    tone = np.where(time >= tone_start, deck_parameter("tone") * np.sin(2 * np.pi * deck_parameter("tone_hz")
                                                                           * (time - tone_start)), 0.0)
    factor = np.where(time < standin["after"] + standin["ready"], standin["early"], 1.0)
    common = standin["vmid"] + standin["recovery"] * np.exp(-(time - standin["after"]) / standin["recovery_tau"])
    if standin["swing"]:
        phase = np.mod(time - standin["after"], 1 / standin["swing_hz"]) * standin["swing_hz"]
        common = np.where(phase < 0.5, vdd, 0.0)
    levels = []
    for side, sign in (("p", 1), ("n", -1)):
        free = np.clip(common + sign * standin["gain"] / 2 * factor * tone, 0.0, vdd)
        levels.append(np.full_like(time, standin[f"level_{side}"]) if standin[f"pin_{side}"] else free)
    return float(min(np.min(level) for level in levels)), float(max(np.max(level) for level in levels))


def hand_vk_end(standin, overload, blanking):
    """vk at the end: the overload's volt-seconds of difference, the seconds of rst and rstq high and
    the drift since the overload's end."""
    width = deck_parameter("width")
    moved = standin["vk_drift"] * (run_end(blanking) - standin["after"])
    if overload == "difference":
        moved += standin["vk_per_difference"] * deck_parameter("difference") * width
    if blanking == "1":
        rst = width + deck_parameter("rst_delay")
        rstq = rst + deck_parameter("rstq_delay")
        moved += standin["vk_per_reset"] * (rst + rstq)
    return standin["vk_rest"] + moved


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    """Every copy's run, side by side, since each one spends most of its time loading the kit."""
    if shutil.which("signoff") is None:
        pytest.fail("signoff is not on PATH")
    gain = row("overload_gain_db")
    out = row("overload_out_v")
    names = ["standin", "above", "below", "high", "low", "inside", "slow", "swing", "rail", "vss", "lost", "missing",
             "short"]
    folders = {name: tmp_path_factory.mktemp(name) for name in names}
    netlists = {
        "standin": STANDIN,
        "above": standin_copy(folders["above"], gain=10 ** ((gain["max"] + PAST_LIMIT) / 20)),
        "below": standin_copy(folders["below"], gain=10 ** ((gain["min"] - PAST_LIMIT) / 20)),
        "high": standin_copy(folders["high"], pin_p=1, level_p=out["max"] + MARGIN),
        "low": standin_copy(folders["low"], pin_n=1, level_n=out["min"] - MARGIN),
        "inside": standin_copy(folders["inside"], pin_p=1, level_p=out["max"] - MARGIN, pin_n=1,
                               level_n=out["min"] + MARGIN),
        "slow": standin_copy(folders["slow"], recovery=1, recovery_tau=50e-3),
        "swing": standin_copy(folders["swing"], swing=1),
        "rail": standin_copy(folders["rail"], pin_p=1, level_p=supply()),
        "vss": standin_copy(folders["vss"], pin_p=1, level_p=0, pin_n=1, level_n=0),
        "lost": lost_state(folders["lost"]),
        "missing": folders["missing"] / "standin.spice",
        "short": STANDIN,
    }
    decks = {"short": short_tran(folders["short"])}
    with ThreadPoolExecutor(max_workers=min(len(folders), os.cpu_count() or 1)) as pool:
        futures = {name: pool.submit(simulate, folders[name] / "out", netlists[name], decks.get(name))
                   for name in folders}
        results = {name: future.result() for name, future in futures.items()}
    return {name: (netlists[name], results[name]) for name in folders}


@pytest.fixture(scope="module")
def printed(runs):
    """The cases of every run that must finish, checked against the deck's own loops."""
    found = {}
    for name in ["standin", "above", "below", "high", "low", "inside", "slow", "swing", "rail", "vss"]:
        _, result = runs[name]
        if result.returncode != 0:
            pytest.fail(f"{name}: signoff ended with {result.returncode}\n{result.stdout}{result.stderr}")
        found[name] = cases(result)
        assert [words for words, _ in found[name]] == deck_cases(), f"{name}: the log's cases differ from the deck's"
    return found


def test_copies_hold_the_values_the_tests_assume():
    standin = standin_parameters(STANDIN.read_text())
    assert standin["after"] == pytest.approx(deck_parameter("rest") + deck_parameter("width"))
    gain = row("overload_gain_db")
    assert gain["figure"] == "overload.gain_db"
    assert gain["min"] < 20 * math.log10(standin["gain"]) < gain["max"]
    stretch = row("overload_gain_noreset_db")
    assert stretch["figure"] == "overload.noreset_gain_db" and stretch["stretch"]
    out = row("overload_out_v")
    assert out["figure"] == "overload.out_v"
    assert all(inside(level, out) for level in hand_levels(standin))

    # a square wave that covers both rails within the hold window
    hold = run_end("0") - deck_parameter("rest") - deck_parameter("width") - deck_parameter("hold_from")
    assert 1 / standin["swing_hz"] < hold


def test_deck_windows_follow_the_rows():
    """rst falls at most 40 ms after the overload's end and rstq at most 10 ms after rst. The reset
    case's tone is read from 100 ms to 150 ms after the end, and the outputs from 100 ms to 300 ms."""
    assert deck_parameter("rst_delay") <= 40e-3 and deck_parameter("rstq_delay") <= 10e-3
    period = 1 / deck_parameter("tone_hz")
    assert deck_parameter("tone_blank") + period == pytest.approx(100e-3)
    assert run_end("1") - deck_parameter("rest") - deck_parameter("width") == pytest.approx(150e-3)
    assert run_end("0") - deck_parameter("rest") - deck_parameter("width") == pytest.approx(300e-3)
    assert deck_parameter("hold_from") == pytest.approx(100e-3)
    assert deck_parameter("tone_blank") > deck_parameter("rst_delay") + deck_parameter("rstq_delay")


def test_each_case_prints_its_own_figures(printed):
    for name in printed:
        for (overload, blanking), figures in printed[name]:
            free = blanking == "0"
            assert len(figures.get("out_v", [])) == (2 if free else 0), f"{name} {overload} {blanking}"
            assert ("noreset_gain_db" in figures) == free and ("gain_db" in figures) != free
            assert ("vfb_offset_mv" in figures) == free
            for label in ("vcm_excursion_mv", "vk_before_v", "vk_end_v", "tone_polarity"):
                single(figures, label)


@pytest.mark.parametrize("name", ["standin", "above", "below", "high", "low"])
def test_gain_agrees_with_hand_calculation(runs, printed, name):
    standin = standin_parameters(runs[name][0].read_text())
    expected = hand_gain(standin)
    wrong = {"doubled": expected + 20 * math.log10(2), "halved": expected - 20 * math.log10(2),
             "sign": -expected, "power": 2 * expected,
             "first period": expected + 20 * math.log10(first_period_factor(standin))}
    for label, other in wrong.items():
        assert abs(other - expected) > DB, f"{label} is within tolerance"

    for (overload, blanking), figures in printed[name]:
        label = "gain_db" if blanking == "1" else "noreset_gain_db"
        value = single(figures, label)
        assert abs(value - expected) <= DB, f"{name} {overload} {blanking}: {value:g} dB, not {expected:g}"

        # the in-phase parts keep the sign that the gain drops, so a swapped input reads -gain
        in_phase = single(figures, "sum_os") / single(figures, "sum_is")
        assert in_phase == pytest.approx(10 ** (expected / 20), rel=RATIO), f"{name} {overload} {blanking}"
        assert single(figures, "tone_polarity") == 1


def test_gain_past_each_limit_is_outside_the_row(printed):
    rows = {"1": row("overload_gain_db"), "0": row("overload_gain_noreset_db")}
    values = {}
    for name, verdict in [("standin", True), ("above", False), ("below", False)]:
        for (overload, blanking), figures in printed[name]:
            value = single(figures, "gain_db" if blanking == "1" else "noreset_gain_db")
            assert inside(value, rows[blanking]) == verdict, f"{name} {overload} {blanking}: {value:g} dB"
            values.setdefault(name, []).append((value, rows[blanking]))
    for value, spec in values["above"]:
        assert spec["max"] < value < spec["max"] + 2 * PAST_LIMIT
    for value, spec in values["below"]:
        assert spec["min"] - 2 * PAST_LIMIT < value < spec["min"]


def test_gain_of_still_outputs_is_finite(printed):
    """Outputs held apart carry no tone, and outputs held together carry no difference at all, for
    which the deck prints its floor in place of log10(0)."""
    match = re.search(r"^\s*if out_part < (\S+) \* in_part$", DECK.read_text(), re.M)
    assert match, "the deck has no floor under the output's tone"
    floor = 20 * math.log10(number(match[1]))
    for name, top in [("inside", -60.0), ("vss", floor + DB)]:
        for (overload, blanking), figures in printed[name]:
            value = single(figures, "gain_db" if blanking == "1" else "noreset_gain_db")
            assert floor - DB <= value < top, f"{name} {overload} {blanking}: {value:g} dB"


@pytest.mark.parametrize("name", ["standin", "high", "low", "inside", "slow", "swing", "rail", "vss"])
def test_output_levels_agree_with_hand_calculation(runs, printed, name):
    standin = standin_parameters(runs[name][0].read_text())
    lowest, highest = hand_levels(standin)
    for (overload, blanking), figures in printed[name]:
        if blanking == "0":
            low, high = figures["out_v"]
            assert low == pytest.approx(lowest, abs=VOLT), f"{name} {overload}: lowest {low:g} V, not {lowest:g}"
            assert high == pytest.approx(highest, abs=VOLT), f"{name} {overload}: highest {high:g} V, not {highest:g}"


@pytest.mark.parametrize("name, verdicts", [("standin", (True, True)), ("inside", (True, True)),
                                            ("slow", (True, True)), ("high", (True, False)), ("low", (False, True)),
                                            ("swing", (False, False)), ("rail", (True, False)),
                                            ("vss", (False, False))])
def test_output_levels_past_each_limit_fail_the_row(printed, name, verdicts):
    out = row("overload_out_v")
    for (overload, blanking), figures in printed[name]:
        if blanking == "0":
            judged = tuple(inside(value, out) for value in figures["out_v"])
            assert judged == verdicts, f"{name} {overload}: {figures['out_v']}"


def test_slow_recovery_is_read_from_the_window_start(runs, printed):
    """The slow copy's common-mode error peaks where the hold window opens, 100 ms after the overload."""
    standin = standin_parameters(runs["slow"][0].read_text())
    highest = hand_levels(standin)[1]
    for shift in (-5e-3, 5e-3):
        other = hand_levels(standin, hold_from=deck_parameter("hold_from") + shift)[1]
        assert abs(other - highest) > 10 * VOLT, f"a window {1000 * shift:g} ms off reads {other:g} V"
    for (overload, blanking), figures in printed["slow"]:
        if blanking == "0":
            assert max(figures["out_v"]) == pytest.approx(highest, abs=VOLT), f"slow {overload}"


def test_one_output_at_a_rail_fails_with_the_common_mode_inside(runs, printed):
    """The rail copy's output common mode stays inside the band, so only a bound on each output fails it."""
    standin = standin_parameters(runs["rail"][0].read_text())
    swing = standin["gain"] / 2 * deck_parameter("tone")
    out = row("overload_out_v")
    for common in ((supply() + standin["vmid"] - swing) / 2, (supply() + standin["vmid"] + swing) / 2):
        assert inside(common, out)
    for (overload, blanking), figures in printed["rail"]:
        if blanking == "0":
            assert max(figures["out_v"]) == pytest.approx(supply(), abs=VOLT)


def test_set_levels_are_read_back(printed):
    standin = standin_parameters(STANDIN.read_text())
    drop = 1000 * standin["coupling"] * deck_parameter("drop")
    for (overload, blanking), figures in printed["standin"]:
        words = f"{overload} {blanking}"
        excursion = single(figures, "vcm_excursion_mv")
        assert excursion == pytest.approx(drop if overload == "common mode" else 0.0, abs=MV), words
        assert single(figures, "vk_before_v") == pytest.approx(standin["vk_rest"], abs=VOLT), words
        expected = hand_vk_end(standin, overload, blanking)
        assert single(figures, "vk_end_v") == pytest.approx(expected, abs=VOLT), words
        if blanking == "0":
            offset = single(figures, "vfb_offset_mv")
            assert offset == pytest.approx(1000 * standin["feedback_offset"], abs=MV), words


def test_set_levels_tell_the_wrong_readings_apart():
    standin = standin_parameters(STANDIN.read_text())
    offset = 1000 * standin["feedback_offset"]
    for label, other in {"fbp alone": offset + 1000 * standin["skew"], "before the overload": 0.0,
                         "sign": -offset}.items():
        assert abs(other - offset) > MV, label
    for blanking in ("0", "1"):
        expected = hand_vk_end(standin, "difference", blanking)
        others = {"no overload": hand_vk_end(standin, "common mode", blanking),
                  "other reset": hand_vk_end(standin, "difference", "1" if blanking == "0" else "0"),
                  "before": standin["vk_rest"],
                  "at the hold window": expected - standin["vk_drift"] * (run_end(blanking) - standin["after"]
                                                                          - deck_parameter("hold_from"))}
        for label, other in others.items():
            assert abs(other - expected) > VOLT, label


def test_lost_working_state_voids_the_run(runs):
    _, result = runs["lost"]
    assert result.returncode != 0
    assert not PRINTED.search(result.stdout), result.stdout
    log = run_log(result)
    assert "the working state does not hold without the aids" in log
    assert not any(HEADER.match(line) for line in log.splitlines())


def test_missing_standin_fails(runs):
    _, result = runs["missing"]
    assert result.returncode != 0
    assert not PRINTED.search(result.stdout), result.stdout
    assert "there is no file" in result.stdout


def test_tran_ending_before_the_window_closes_fails(runs):
    _, result = runs["short"]
    assert result.returncode != 0
    assert not PRINTED.search(result.stdout), result.stdout
    log = run_log(result)
    headers = [line for line in log.splitlines() if HEADER.match(line)]
    assert len(headers) == 1, headers
    tail = log.split(headers[0], 1)[1]
    assert "the run ends before its last window closes" in tail
    assert "gain_db" not in tail and "out_v" not in tail
