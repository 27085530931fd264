"""Tests of the source resistance sweep."""
import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "scripts"))

import source_impedance  # noqa: E402
from tables import MeasureError  # noqa: E402

DECK = "title\nrvinp vinp_drive vinp 100\nrvinn vinn_drive vinn 100\nrclock clock_drive clk 100\n"


def test_both_input_resistors_change_and_nothing_else():
    text = source_impedance.with_source(DECK, 30000)
    assert "rvinp vinp_drive vinp 30000\n" in text and "rvinn vinn_drive vinn 30000\n" in text
    assert "rclock clock_drive clk 100\n" in text


@pytest.mark.parametrize("deck", [DECK.replace("rvinn vinn_drive vinn 100\n", ""), DECK.replace("vinp 100", "vinp 50"),
                                  ""])
def test_a_deck_without_both_resistors_fails(deck):
    with pytest.raises(MeasureError):
        source_impedance.with_source(deck, 1000)


@pytest.mark.parametrize("errors, expected", [
    ({100: 0.01, 1000: 0.02, 3000: 0.06, 10000: 0.03}, 1000),
    ({10000: 0.03, 3000: 0.06, 1000: 0.02, 100: 0.01}, 1000),
    ({100: 0.051, 1000: 0.01}, None),
    ({1000: 0.01, 100: 0.049}, 1000),
])
def test_largest_met_stops_at_the_first_miss(errors, expected):
    assert source_impedance.largest_met(errors) == expected


def test_convert_deck_writes_the_source_voltages():
    deck = "title\nx1 a b c\n.control\ntran 1n 1u\nwrdata convert.dat v(vinp) v(vinn) v(eoc)\n.endc\n"
    text = source_impedance.source_side(deck)
    assert "wrdata convert.dat v(vinp_drive) v(vinn_drive) v(eoc)" in text
    assert ".save v(vinp_drive) v(vinn_drive)\n.control" in text
    with pytest.raises(MeasureError):
        source_impedance.source_side(deck.replace("v(vinp) v(vinn)", "v(vinn) v(vinp)"))
