import pytest

from stagm import spice


class OwnError(RuntimeError):
    pass


def test_figures_are_read_one_to_a_line():
    text = "gm_s = 1.5e-06\nft_ac_hz            =  1.62e+08\n"
    assert spice.figures(text, ("gm_s", "ft_ac_hz")) == {"gm_s": 1.5e-6, "ft_ac_hz": 1.62e8}


@pytest.mark.parametrize("text, words", [
    ("gm_s =\nft_ac_hz = 1.62e+08\n", "no gm_s"),
    ("gm_s = 1.5e-06 S\nft_ac_hz = 1.62e+08\n", "no gm_s"),
    ("gm_s = 1.5e-06V\nft_ac_hz = 1.62e+08\n", "not a number"),
    ("gm_s = inf\nft_ac_hz = 1.62e+08\n", "not finite"),
    ("gms = 1.5e-06\nft_ac_hz = 1.62e+08\n", "no gm_s"),
])
def test_missing_or_garbled_figure_raises_the_callers_error(text, words):
    with pytest.raises(OwnError, match=words):
        spice.figures(text, ("gm_s", "ft_ac_hz"), OwnError)


def test_run_without_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    deck = tmp_path / "deck.sp"
    deck.write_text("* empty\n.end\n")
    with pytest.raises(OwnError, match="not on PATH"):
        spice.run(deck, tmp_path, OwnError)


def test_run_refuses_an_error_line(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("* a deck whose control block fails\n.control\nlet a = nosuchvector\nquit 0\n.endc\n.end\n")
    with pytest.raises(OwnError, match="reported an error"):
        spice.run(deck, tmp_path, OwnError)
