import numpy as np
import pytest

from doowell import results
from doowell.results import ResultError


def test_numbers_with_suffixes():
    assert results.spice_number("25n") == pytest.approx(25e-9)
    assert results.spice_number("4262.5n") == pytest.approx(4.2625e-6)
    assert results.spice_number("80u") == pytest.approx(80e-6)
    assert results.spice_number("1meg") == pytest.approx(1e6)
    assert results.spice_number("2.5mV") == pytest.approx(2.5e-3)
    assert results.spice_number("-1e-3") == pytest.approx(-1e-3)
    with pytest.raises(ResultError):
        results.spice_number("{tper/2}")


def test_deck_params(tmp_path):
    deck = tmp_path / "deck.spice"
    deck.write_text("title\n.param tper=25n tstop=1u\nV1 a 0 1\n.param strike=80u\n")
    params = results.deck_params(deck)
    assert results.param(params, "tper") == pytest.approx(25e-9)
    assert results.param(params, "strike") == pytest.approx(80e-6)
    with pytest.raises(ResultError):
        results.param(params, "width")


def test_wrdata_columns(tmp_path):
    table = tmp_path / "run.dat"
    table.write_text(" time v(a) i(vdd)\n 0 1.0 -1e-6\n 1e-9 1.5 -2e-6\n 2e-9 0.5 -3e-6\n")
    columns = results.read_wrdata(table, ["time", "v(a)", "i(vdd)"])
    assert list(columns["v(a)"]) == [1.0, 1.5, 0.5]
    assert columns["i(vdd)"][2] == pytest.approx(-3e-6)


def test_wrdata_missing_or_garbled(tmp_path):
    with pytest.raises(ResultError):
        results.read_wrdata(tmp_path / "none.dat", ["time"])
    table = tmp_path / "run.dat"
    table.write_text(" time v(a)\n 0 1.0\n 1e-9 x\n 2e-9 0.5\n")
    with pytest.raises(ResultError):
        results.read_wrdata(table, ["time"])
    table.write_text(" time v(a)\n 0 1.0\n 1e-9 1.5 2.0\n 2e-9 0.5\n")
    with pytest.raises(ResultError):
        results.read_wrdata(table, ["time"])
    table.write_text(" time v(a)\n 0 1.0\n 1e-9 1.5\n 2e-9 0.5\n")
    with pytest.raises(ResultError):
        results.read_wrdata(table, ["v(b)"])
