import math
import shutil
from pathlib import Path

import pytest

from stagm import mc_long
from stagm.mc_long import MonteCarloError

CASES = Path(__file__).parent / "cases" / "mc_long"


@pytest.fixture
def runs(tmp_path):
    """The case values and three samples' runs laid out as signoff sim leaves them; sample 3 is void."""
    shutil.copy(CASES / "values.csv", tmp_path / "values.csv")
    for sample in (1, 2, 3):
        folder = tmp_path / "ac" / f"tt_37c_1v80_sample_{sample}"
        folder.mkdir(parents=True)
        shutil.copy(CASES / f"sample_{sample}.out", folder / "run.log")
        shutil.copy(CASES / f"sample_{sample}.sp", folder / "run.sp")
    return tmp_path


@pytest.fixture
def rows():
    return mc_long.mismatch_rows(CASES / "limits.toml")


def test_rows_at_the_typical_corner_only(rows):
    assert [row["name"] for row in rows] == ["cmrr_db", "offset_uv"]
    assert rows[1]["statistic"] == "3sigma" and rows[1]["figure"] == "offset_uv"


def test_missing_or_garbled_limits_fail(tmp_path):
    with pytest.raises(MonteCarloError, match="no limits file"):
        mc_long.mismatch_rows(tmp_path / "nokit.toml")
    garbled = tmp_path / "garbled.toml"
    garbled.write_text("[[spec]\nname = ")
    with pytest.raises(MonteCarloError, match="not valid TOML"):
        mc_long.mismatch_rows(garbled)
    empty = tmp_path / "empty.toml"
    empty.write_text('kind = "analog"\n')
    with pytest.raises(MonteCarloError, match="no mismatch row"):
        mc_long.mismatch_rows(empty)


def test_a_void_run_has_no_value(runs, rows):
    # signoff left sample 3 out of values.csv, so its log is not read although it prints figures
    values = mc_long.read_samples(runs, rows)
    assert values["cmrr_db"] == {1: 74.5, 2: 69.99}
    assert values["offset_uv"] == {1: 310.0, 2: -420.0}


def test_missing_or_garbled_runs_fail(runs, rows, tmp_path):
    with pytest.raises(MonteCarloError, match="no values file"):
        mc_long.read_samples(tmp_path / "nowhere", rows)
    log = runs / "ac" / "tt_37c_1v80_sample_1" / "run.log"
    log.write_text(log.read_text().replace("310.0", "3x0.0"))
    with pytest.raises(MonteCarloError, match="offset_uv"):
        mc_long.read_samples(runs, rows)
    log.unlink()
    with pytest.raises(MonteCarloError, match="no log"):
        mc_long.read_samples(runs, rows)
    table = runs / "values.csv"
    table.write_text(table.read_text().replace("74.5", "7y.5"))
    with pytest.raises(MonteCarloError, match="cmrr_db"):
        mc_long.read_samples(runs, rows)
    table.write_text("row,where\n")
    with pytest.raises(MonteCarloError, match="lacks the columns"):
        mc_long.read_samples(runs, rows)


def test_a_value_just_past_the_limit_fails_and_a_void_run_counts_as_a_failure(runs, rows):
    values = mc_long.read_samples(runs, rows)
    result = mc_long.judge(rows[0], values["cmrr_db"], 3)
    assert result["yield"] == pytest.approx(1 / 3)
    assert result["missing"] == [3] and not result["passed"]
    assert result["worst"] == 69.99 and result["worst_sample"] == 2
    assert mc_long.judge(rows[0], {1: 70.0, 2: 70.01}, 2)["passed"]


@pytest.mark.parametrize("order", [(1, 2), (2, 1)])
def test_worst_is_the_least_margin_in_either_order(rows, order):
    low, high = {1: 71.0, 2: 95.0}, {1: -900.0, 2: 950.0}
    low = {sample: low[sample] for sample in order}
    high = {sample: high[sample] for sample in order}
    assert mc_long.judge(rows[0], low, 2)["worst_sample"] == 1
    assert mc_long.judge(rows[1], high, 2)["worst_sample"] == 2


def test_three_sigma_against_a_hand_calculation(rows):
    values = {1: 310.0, 2: -420.0, 3: 5.0}
    mean = (310.0 - 420.0 + 5.0) / 3
    sigma = math.sqrt(((310.0 - mean) ** 2 + (-420.0 - mean) ** 2 + (5.0 - mean) ** 2) / 2)
    result = mc_long.judge(rows[1], values, 3)
    assert result["three_sigma"] == pytest.approx([mean - 3 * sigma, mean + 3 * sigma])
    assert result["three_sigma"] == pytest.approx([-1134.92, 1064.92], abs=0.01)
    assert not result["passed"]
    assert mc_long.judge(rows[1], {1: 100.0, 2: 120.0, 3: 110.0}, 3)["passed"]


def test_seed_from_the_deck(runs, tmp_path):
    assert mc_long.seed_of(runs / "ac" / "tt_37c_1v80_sample_2") == 2
    with pytest.raises(MonteCarloError, match="no deck"):
        mc_long.seed_of(tmp_path)
    (tmp_path / "run.sp").write_text("* no seed here\n")
    with pytest.raises(MonteCarloError, match="sets no seed"):
        mc_long.seed_of(tmp_path)
