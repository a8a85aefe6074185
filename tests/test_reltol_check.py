# ---------------------------------------------------------------------------
# test_reltol_check.py    reltol read from a deck and the printed step
# ---------------------------------------------------------------------------

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "scripts"))
import reltol_check  # noqa: E402


def test_deck_reltol(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("* title\n.option seed=1\n.option reltol=1e-3\n.control\n.endc\n.end\n")
    assert reltol_check.deck_reltol(str(deck)) == 1e-3
    deck.write_text("* title\n.options method=gear reltol = 2.5e-4 rshunt=1e12\n.end\n")
    assert reltol_check.deck_reltol(str(deck)) == 2.5e-4


def test_deck_without_or_with_two_reltols_fails(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("* title\n.option method=gear\n.end\n")
    with pytest.raises(SystemExit):
        reltol_check.deck_reltol(str(deck))
    deck.write_text("* title\n.option reltol=1e-3\n.option reltol=1e-4\n.end\n")
    with pytest.raises(SystemExit):
        reltol_check.deck_reltol(str(deck))
    with pytest.raises(SystemExit):
        reltol_check.deck_reltol(str(tmp_path / "none.sp"))


def test_step_parsed_or_refused():
    assert reltol_check.step("channel.code_a = 4159\nchannel.step_codes = 264\n") == 264
    with pytest.raises(SystemExit):
        reltol_check.step("channel.code_a = 4159\n")
