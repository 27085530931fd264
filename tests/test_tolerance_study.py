"""Tests of the tolerance study's deck settings and time-point counts."""
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "analysis"))

import tolerance_study  # noqa: E402
from tables import MeasureError  # noqa: E402

DECK = "title\nr1 a 0 1\n.control\nset xtrtol=7\noption klu\ntran 10n 1u\n.endc\n.end\n"


def test_default_settings_leave_out_the_trial_lines():
    assert tolerance_study.default_settings(DECK) == "title\nr1 a 0 1\n.control\ntran 10n 1u\n.endc\n.end\n"


def test_trial_settings_open_the_control_block():
    deck = tolerance_study.trial_settings(DECK, ["set xtrtol=3"])
    assert ".control\nset xtrtol=3\ntran 10n 1u\n" in deck
    assert "option klu" not in deck and "xtrtol=7" not in deck


def test_a_deck_without_one_control_block_fails():
    with pytest.raises(MeasureError):
        tolerance_study.trial_settings("title\n.end\n", ["option klu"])
    with pytest.raises(MeasureError):
        tolerance_study.with_counts("title\n.end\n")


def test_points_by_tick_separates_idle_and_converting_ticks():
    tick, start = tolerance_study.TICK, 10e-9
    first = 44
    times = []
    for index in range(first - 30, first):
        times += [start + index * tick + offset for offset in (1e-9, 2e-9, 70e-9)]
    for index in range(first, first + 38):
        times += [start + index * tick + offset for offset in (1e-9, 2e-9, 3e-9, 6e-9, 30e-9, 64e-9)]
    idle, converting, near = tolerance_study.points_by_tick(times, first, start)
    assert idle == pytest.approx(3.0)
    assert converting == pytest.approx(6.0)
    assert near == pytest.approx((30 * 2 + 38 * 4) / (30 * 3 + 38 * 6))


def test_points_by_tick_needs_points_after_the_clock_starts():
    with pytest.raises(MeasureError):
        tolerance_study.points_by_tick([1e-9, 5e-9], 44, 10e-9)


@pytest.mark.parametrize("log", ["cpu_s = 10.0\nAccepted timepoints = 5\n",
                                 "cpu_s = 10.0\nAccepted timepoints = 5\nAccepted timepoints = 6\n",
                                 "cpu_s = 10.0\nAccepted timepoints = 5\nRejected timepoints = many\n"])
def test_a_run_without_both_point_counts_fails(tmp_path, log):
    run = tolerance_study.model_params.Run("frame_0_trial", "", tmp_path)
    run.kind, run.log = "frame", log
    with pytest.raises(MeasureError):
        tolerance_study.outcome(run, 1.8)
