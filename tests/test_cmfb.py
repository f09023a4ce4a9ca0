"""The common-mode loop of the design point in ngspice at tt, 37 C, 1.8 V, against a hand calculation
from the correction path's transconductances and the Miller capacitor, and against the sizer's model."""

import math
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


@pytest.fixture(scope="module")
def simulated(amplifier_ac):
    return amplifier_ac


@pytest.fixture(scope="module")
def design():
    with open(ROOT / "design" / "ina.toml", "rb") as handle:
        return tomllib.load(handle)


def hand(design):
    """Crossing: the sense divider times G_P, the proportional fingers' current per volt of error into one
    node B (half their gm), over 2 pi Cc, since above its dominant pole the first stage integrates on Cc.
    Margin: 90 degrees less the integrator's lead over G_P below its zero and the output pole's lag."""
    prediction = design["prediction"]
    proportional = design["device"]["mpcb1"]["gm_s"] / 2
    crossing = prediction["cm_divider"] * proportional / (2 * math.pi * design["capacitor"]["ccp"]["c_f"])
    margin = 90 - math.degrees(math.atan(prediction["cm_zero_hz"] / crossing)
                               + math.atan(crossing / prediction["output_pole_hz"]))
    return crossing, margin


def test_crossing_agrees_with_the_hand_calculation(simulated, design):
    crossing, _ = hand(design)
    found = simulated["cm_unity_hz"]
    assert found == pytest.approx(crossing, rel=0.25)
    # a factor of 2 in G_P (the fingers' whole gm) or in Cc would fall outside
    assert found != pytest.approx(2 * crossing, rel=0.25)
    assert found != pytest.approx(crossing / 2, rel=0.25)


@pytest.mark.xfail(strict=True, reason="listed miss: with the well followers ngspice reads 57.3 degrees at tt where "
                                       "the hand calculation gives 65.8, which leaves the well followers out")
def test_margin_agrees_with_the_hand_calculation(simulated, design):
    _, margin = hand(design)
    found = simulated["cm_pm_deg"]
    assert found == pytest.approx(margin, abs=6)
    # the output pole's lag counted as a lead would read some 40 degrees more
    prediction = design["prediction"]
    wrong = margin + 2 * math.degrees(math.atan(hand(design)[0] / prediction["output_pole_hz"]))
    assert found != pytest.approx(wrong, abs=6)


def test_sizer_model_agrees_with_ngspice_on_the_crossing(simulated, design):
    assert simulated["cm_unity_hz"] == pytest.approx(design["prediction"]["cm_unity_hz"], rel=0.15)


@pytest.mark.xfail(strict=True, reason="listed miss: the sizer's model reads 66.3 degrees at tt where ngspice reads "
                                       "57.3 with the well followers, of which the model has only the pair's gate load")
def test_sizer_model_agrees_with_ngspice_on_the_margin(simulated, design):
    assert simulated["cm_pm_deg"] == pytest.approx(design["prediction"]["cm_pm_deg"], abs=6)


def test_correction_sink_current_agrees_with_the_sizer(simulated, design):
    # the sink carries what the tails leave over, a small difference of large currents
    assert simulated["correction_na"] == pytest.approx(1e9 * design["prediction"]["correction_a"], rel=0.25)
