"""Tests of the comparator bench's threshold search."""
import pytest

import deck_fixture
from deck_fixture import CASES, ROOT

LADDER = ROOT / "build" / "xschem" / "ladder.spice"

# The ladder current crosses the 10 ohm reference sources, so the taps sit about 0.08 mV
# inside vref/4 and the offsets read that much toward zero, on top of the bisection's step.
OFFSET_TOLERANCE_MV = 0.25


def run_deck(tmp_path, top, bottom):
    """Run the bench deck with both comparators on fixtures; return status, figures and log."""
    assert LADDER.exists(), "run make netlists first, the deck needs the ladder cell"
    swaps = {name: ("comparator", "comparator_fixture " + " ".join(f"{k}={v:g}" for k, v in cell.items()))
             for name, cell in (("xtop", top), ("xbottom", bottom))}
    print(f"comparator: running the deck on top {top} bottom {bottom}")
    return deck_fixture.run_deck(tmp_path, "comparator", swaps, [f".include {LADDER}", f".include {CASES}/comparator_fixture.sp"])


SEVEN_UP = dict(offset=7e-3, cm_rise=0.01, cm_fall=0.02, delay=0.6e-9)
THREE_DOWN = dict(offset=-3e-3, cm_rise=0.03, cm_fall=0.015, delay=1.2e-9)


@pytest.mark.parametrize("swap, worst", [(False, "top cm_rise"), (True, "top cm_fall"),
                                         (False, "bottom cm_rise"), (True, "bottom cm_fall")])
def test_known_offsets_shift_and_delay(tmp_path, swap, worst):
    cells = {"top": dict(SEVEN_UP), "bottom": dict(THREE_DOWN)}
    if swap:
        cells = {"top": cells["bottom"], "bottom": cells["top"]}
    cell, rate = worst.split()
    cells[cell][rate] = 0.05
    status, figures, log = run_deck(tmp_path, cells["top"], cells["bottom"])
    assert status == 0, log
    assert figures["offset_top_mv"] == pytest.approx(1e3 * cells["top"]["offset"], abs=OFFSET_TOLERANCE_MV)
    assert figures["offset_bottom_mv"] == pytest.approx(1e3 * cells["bottom"]["offset"], abs=OFFSET_TOLERANCE_MV)

    # A common-mode shift of 0.1 V moves a threshold by 0.1 of its rate, and the worst of four is kept
    assert figures["cm_shift_mv"] == pytest.approx(5.0, abs=0.2)
    assert figures["decide_ns"] == pytest.approx(1.2, abs=0.05)


@pytest.mark.parametrize("top, bottom", [
    (dict(offset=0.5), dict(offset=-3e-3)),
    (dict(offset=7e-3), dict(offset=-0.5)),
    (dict(offset=-0.5), dict(offset=0.5)),
])
def test_comparator_that_never_changes_state_fails(tmp_path, top, bottom):
    status, figures, log = run_deck(tmp_path, top, bottom)
    assert status != 0 and "output constant over the span" in log
    assert "offset_top_mv" not in figures and "offset_bottom_mv" not in figures


def test_decision_lost_in_reset_fails(tmp_path):
    status, figures, log = run_deck(tmp_path, SEVEN_UP, dict(THREE_DOWN, keep=0))
    assert status != 0 and "lost it in reset" in log
    assert "decide_ns" not in figures and "offset_top_mv" not in figures
