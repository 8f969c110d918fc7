import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import strike_decks  # noqa: E402

DECK = """* SCHEDULE
.param tper=25n tfirst=5n trel=111n tidle=1755n tstrike=4262.5n tenlow=4362.5n tenhigh=4612.5n tstop=5612.5n
.param strike=80u width=10n
"""


def test_strike_moves_to_a_cycle_after_the_release():
    text = strike_decks.strike_deck(DECK, 20, 40e-6, 100e-9)
    assert "tstrike=635n" in text and "tidle=1755n" in text
    assert ".param strike=40u width=100n" in text
    # the first rising edge after the release at 111 ns is at 130 ns
    assert "tstrike=135n" in strike_decks.strike_deck(DECK, 0, 40e-6, 100e-9)


def test_a_deck_without_its_parameters_fails():
    with pytest.raises(ValueError):
        strike_decks.strike_deck(DECK.replace(".param strike=80u width=10n\n", ""), 20, 40e-6, 100e-9)
    with pytest.raises(ValueError):
        strike_decks.strike_deck(DECK.replace("trel=111n", "trel=soon"), 20, 40e-6, 100e-9)


def test_the_channel_deck_has_the_parameters():
    text = strike_decks.strike_deck(strike_decks.DECK.read_text(), 13, 40e-6, 100e-9)
    assert "tstrike=460n" in text
