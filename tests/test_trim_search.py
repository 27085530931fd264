"""Tests of the trim code search."""
import sys
import pathlib

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "scripts"))

import trim_search  # noqa: E402
from tables import MeasureError  # noqa: E402

STEP = 0.0005


def linear(centre, slope=STEP):
    """Gain that crosses 2 at code CENTRE, rising with the code when SLOPE is positive."""
    return lambda code: 2 + slope * (code - centre)


@pytest.mark.parametrize("centre, expected", [(32, 32), (37.3, 37), (37.7, 38), (0.2, 0), (62.6, 63)])
def test_search_finds_the_nearest_code(centre, expected):
    code, value = trim_search.search(linear(centre))
    assert code == expected
    assert value == pytest.approx(2 + STEP * (expected - centre))


def test_search_takes_seven_runs_at_most():
    calls = []

    def measure(code):
        calls.append(code)
        return linear(21.4)(code)

    assert trim_search.search(measure)[0] == 21
    assert len(calls) <= 7 and len(set(calls)) == len(calls)


def test_gain_above_two_everywhere_fails():
    with pytest.raises(MeasureError):
        trim_search.search(linear(-3))


def test_gain_below_two_everywhere_fails():
    with pytest.raises(MeasureError):
        trim_search.search(linear(70))


def test_falling_gain_is_refused():
    # A trim that lowers the gain as the code rises would be a swapped array, so no code is found.
    with pytest.raises(MeasureError):
        trim_search.search(linear(30, slope=-STEP))
