import csv
import math
import re
import subprocess
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "ac.sp"
SCALES = (0.5, 1.0, 2.0)


def deck_conductance():
    text = DECK.read_text()
    return {temp: float(re.search(rf"^\.param g_{temp}c = (\S+)$", text, re.M).group(1)) for temp in (0, 37, 60)}


def test_injected_conductance_is_the_table_of_the_drawn_connection():
    for temp, conductance in deck_conductance().items():
        with (ROOT / "tables" / "pseudo_resistor" / f"tt_{temp}c.csv").open() as handle:
            lines = [line for line in handle if not line.startswith("#")]
        row = next(r for r in csv.DictReader(lines)
                   if (r["device"], r["well"], float(r["w_um"]), float(r["l_um"])) == ("pfet_01v8", "output", 0.42, 1.0))
        # the pair and the reset switch's junction beside it, counted as a second pair
        assert conductance == pytest.approx(2 / float(row["r_ohm"]), rel=1e-3)


@pytest.fixture(scope="module")
def noise():
    """vn_uvrms of the amplifier at tt, 37 C, 1.8 V with the injected conductance halved, as drawn and doubled."""
    at = ",".join(f"{scale:g}" for scale in SCALES)
    run = subprocess.run(["signoff", "sim", "signoff/ina.toml", "ac", "--corner", "tt_37c_1v80", "--schematic",
                          "--samples", "0", "--at", f"rfb_g_scale={at}"], cwd=ROOT, capture_output=True, text=True)
    assert "Not a sign-off." in run.stdout, run.stdout + run.stderr
    found = {}
    for line in run.stdout.splitlines():
        match = re.match(r"ac tt_37c_1v80 rfb_g_scale=(\S+): .*\bvn_uvrms=([0-9.eE+-]+)", line)
        if match:
            found[float(match.group(1))] = float(match.group(2))
    assert sorted(found) == list(SCALES), run.stdout
    return found


def test_noise_power_moves_linearly_with_the_conductance(noise):
    power = {scale: value ** 2 for scale, value in noise.items()}
    assert power[0.5] < power[1.0] < power[2.0]
    # the step from G to 2G is twice the step from G/2 to G; a term that did not follow G would give 1
    assert (power[2.0] - power[1.0]) / (power[1.0] - power[0.5]) == pytest.approx(2.0, rel=0.1)


def test_the_injected_term_is_the_sizers(noise):
    term = math.sqrt(2 * (noise[1.0] ** 2 - noise[0.5] ** 2))
    design = tomllib.loads((ROOT / "design" / "ina.toml").read_text())
    # one node injected instead of two, or the wrong temperature, would be off by 30 % or more
    assert term == pytest.approx(design["prediction"]["noise_rfb_uvrms"], rel=0.15)


@pytest.fixture(scope="module")
def well_copies(tmp_path_factory):
    """The feedback pair's conductance with its well on ideal copies of its nodes, at 0 C, 37 C and 60 C."""
    out = tmp_path_factory.mktemp("well_copies")
    run = subprocess.run(["signoff", "sim", "signoff/studies/well_copies.toml", "well_copies", "--corner",
                          "tt_37c_1v80", "--schematic", "--samples", "0", "-j", "1", "--out", str(out)],
                         cwd=ROOT, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    assert run.returncode == 0, run.stdout + run.stderr
    log = (out / "spec" / "well_copies" / "tt_37c_1v80" / "run.log").read_text()
    found, temp = {}, None
    for line in log.splitlines():
        header = re.match(r"^case: (\d+) C$", line)
        if header:
            temp = int(header.group(1))
            found[temp] = {}
        figure = re.match(r"^(\w+)_s = (\S+)$", line)
        if figure and temp is not None:
            found[temp][figure.group(1)] = float(figure.group(2))
    assert sorted(found) == [0, 37, 60], log
    return found


def test_a_well_on_a_copy_of_the_output_keeps_the_table_conductance(well_copies):
    # the well followers copy the output, so the junctions' conductance reaches the feedback node from
    # the output's level as when the well sat on the output; the table and the ac bench stand as they are
    for temp, conductance in deck_conductance().items():
        figures = well_copies[temp]
        assert figures["output_copy"] == pytest.approx(figures["output_well"], rel=1e-3)
        assert 2 * figures["output_copy"] == pytest.approx(conductance, rel=1e-2)


def test_a_well_on_a_copy_of_the_held_node_leaves_only_the_channels(well_copies):
    # a copy of the held node takes the junctions out of the node's dc path, hundreds of times less
    for figures in well_copies.values():
        assert figures["held_copy"] < figures["output_well"] / 100
        assert figures["middle_copy"] == pytest.approx(figures["middle_well"], rel=0.1)
