import re
import shutil
from pathlib import Path

import pytest

from conftest import CORNER, signoff_sim
from stagm import sizer

CONFIG = "tests/cases/rail_hold.toml"
HEADER = re.compile(r"^case: cms (\S+) V from vcm$")
FIGURE = re.compile(r"^(\w+) = ([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)$")


def run_log(result):
    match = re.search(r"runs in (\S+)", result.stdout)
    if match is None:
        pytest.fail(f"signoff names no run folder:\n{result.stdout}{result.stderr}")
    log = Path(match[1]) / "rail_hold" / CORNER / "run.log"
    if not log.is_file():
        pytest.fail(f"there is no {log}")
    return log.read_text()


def cases(text):
    found = {}
    current = None
    for line in text.splitlines():
        header = HEADER.match(line)
        if header:
            current = found.setdefault(float(header[1]), {})
        elif current is not None and (figure := FIGURE.match(line)):
            current[figure[1]] = float(figure[2])
    return found


@pytest.fixture(scope="module")
def simulated(tmp_path_factory):
    if shutil.which("signoff") is None:
        pytest.fail("signoff is not on PATH")
    result = signoff_sim(CONFIG, "rail_hold", tmp_path_factory.mktemp("rail_hold"), "--samples", "0", "-j", "1")
    assert result.returncode == 0, result.stdout + result.stderr
    found = cases(run_log(result))
    assert sorted(found) == [-sizer.RAIL_ERROR_V, sizer.RAIL_ERROR_V], found
    return found


@pytest.fixture(scope="module")
def predicted():
    """The sizer's large-signal figures at tt with no mismatch, as the long form simulates them."""
    result = sizer.size()
    corner = next(corner for corner in result["corners"] if corner.name == CORNER)
    models = sizer.Models(corner, sizer.lookup.TABLES)
    saved = sizer.MISMATCH_SIGMAS
    sizer.MISMATCH_SIGMAS = 0.0
    try:
        return sizer.large_signal(models, result["design"], result["points"][CORNER], result["capacitors"],
                                  result["unit_f"])
    finally:
        sizer.MISMATCH_SIGMAS = saved


def test_the_held_error_is_the_sizers(simulated):
    for error, figures in simulated.items():
        assert figures["cms_error_v"] == pytest.approx(error, abs=2e-3)


def test_the_leak_charges_vk_towards_the_rail_it_corrects(simulated):
    # cms low means the outputs sit low, so the leak must raise vk and the sinks; cms high, lower them
    assert simulated[-sizer.RAIL_ERROR_V]["leak_a"] > 0
    assert simulated[sizer.RAIL_ERROR_V]["leak_a"] < 0


def test_the_leak_agrees_with_the_sizer(simulated, predicted):
    for figures in simulated.values():
        assert abs(figures["leak_a"]) == pytest.approx(predicted["large_signal_leak_a"], rel=0.35)


def test_the_swing_agrees_with_the_sizer(simulated, predicted):
    # only the low side stands for a true rail state; held high, node B leaves the fingers no VDS
    low = simulated[-sizer.RAIL_ERROR_V]
    assert low["swing_a"] == pytest.approx(predicted["large_signal_swing_a"], rel=0.15)
    assert simulated[sizer.RAIL_ERROR_V]["proportional_vds_v"] < 0.05


def test_a_missing_netlist_fails(tmp_path):
    result = signoff_sim(CONFIG, "rail_hold", tmp_path / "out", "--samples", "0", "-j", "1",
                         "-D", f"netlist={tmp_path / 'missing.spice'}")
    assert result.returncode != 0 or "leak_a=" not in result.stdout
