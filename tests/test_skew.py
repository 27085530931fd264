"""Tests of the edge-skew bench's waveform handling."""
import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "scripts"))

import skew  # noqa: E402
from tables import MeasureError  # noqa: E402


def test_crossings_of_a_ramp_in_both_directions():
    times = [0.0, 1.0, 2.0, 3.0, 4.0]
    values = [0.0, 0.0, 1.8, 1.8, 0.0]
    assert skew.crossings(times, values, 0.9) == [(1.5, 1), (3.5, -1)]


def test_crossings_read_the_level_given():
    times = [0.0, 1.0]
    assert skew.crossings(times, [0.0, 1.8], 0.45) == [(0.25, 1)]
    assert skew.crossings(times, [1.8, 0.0], 0.45) == [(0.75, -1)]


def test_pwl_moves_only_the_edge_asked():
    waves = [(10e-9, 1), (20e-9, -1)]
    text = skew.pwl(waves, 1.8, {1: 1e-9}, high=False)
    numbers = [float(word) for word in text.split()]
    times, levels = numbers[0::2], numbers[1::2]
    assert times[1:3] == pytest.approx([9.9e-9, 10.1e-9]) and levels[1:3] == [0.0, 1.8]
    assert times[3:5] == pytest.approx([20.9e-9, 21.1e-9]) and levels[3:5] == [1.8, 0.0]


def test_pwl_starts_at_the_recorded_level():
    assert skew.pwl([], 1.8, {}, high=True) == "0 1.8"
    assert skew.pwl([], 1.8, {}, high=False) == "0 0"


def test_pwl_refuses_edges_moved_past_each_other():
    with pytest.raises(MeasureError):
        skew.pwl([(10e-9, 1), (10.5e-9, -1)], 1.8, {0: 1e-9}, high=False)


def test_edges_join_a_net_and_its_complement():
    instants = [100e-9, 350e-9, 600e-9, 1100e-9, 1350e-9, 1600e-9]
    waveforms = {
        "pse": [(101e-9, -1), (352e-9, 1), (1101e-9, -1), (1352e-9, 1)],
        "pseb": [(101.1e-9, 1), (352.1e-9, -1), (1101.1e-9, 1), (1352.1e-9, -1)],
        "c1": [(30e-9, 1)],
    }
    found = skew.edges(waveforms, instants)
    assert found[("pse", 0, -1)] == {"pse": [0, 2], "pseb": [0, 2]}
    assert found[("pse", 1, 1)] == {"pse": [1, 3], "pseb": [1, 3]}
    assert ("c1", 0, 1) not in found


def test_phase_outputs_from_a_netlist(tmp_path):
    path = tmp_path / "phasegen.spice"
    path.write_text(".subckt phasegen clk pse pseb vdd vss\n*.PININFO clk:I pse:O\n*+ pseb:O vdd:B vss:B\n.ends\n")
    assert skew.phase_outputs(path) == ["pse", "pseb"]


def test_phase_outputs_without_directions_fail(tmp_path):
    path = tmp_path / "phasegen.spice"
    path.write_text(".subckt phasegen clk pse vdd vss\n.ends\n")
    with pytest.raises(MeasureError):
        skew.phase_outputs(path)


def test_deck_without_the_phase_generator_fails():
    with pytest.raises(MeasureError):
        skew.drive_deck("title\nxana a b adc_analog\n.end\n", {}, {}, 1.8, {})


def test_limits_follow_the_ordered_groups():
    instants = [100e-9, 350e-9, 600e-9, 1100e-9, 1350e-9, 1600e-9]
    waveforms = {"pa": [(351e-9, -1)], "pab": [(351e-9, 1)], "dacz": [(351.1e-9, -1)], "pse": [(353.5e-9, 1)],
                 "sr": [(354.3e-9, 1)], "c2": [(351.5e-9, 1)]}
    # pse may move back to the DAC's opening and on to sr's closing, but not past them
    assert skew.limits(waveforms, "pse", 1, instants, 353.5e-9, -1) == ("c2", pytest.approx(2.0e-9))
    assert skew.limits(waveforms, "pse", 1, instants, 353.5e-9, 1) == ("sr", pytest.approx(0.8e-9))
    # the DAC opens after pa, and an edge of its own group, such as c2, does not stop it
    assert skew.limits(waveforms, "dacz", 1, instants, 351.1e-9, -1) == ("pa", pytest.approx(0.1e-9))
    assert skew.limits(waveforms, "dacz", 1, instants, 351.1e-9, 1) == ("pse", pytest.approx(2.4e-9))
    assert skew.limits(waveforms, "pa", 1, instants, 351e-9, -1) == ("none", float("inf"))


def test_free_edges_stop_at_the_freeze():
    instants = [100e-9, 350e-9, 600e-9, 1100e-9, 1350e-9, 1600e-9]
    waveforms = {"pse": [(600.7e-9, -1)], "clkc": [(601.5e-9, 1)]}
    assert skew.limits(waveforms, "clkc", 2, instants, 601.5e-9, -1) == ("pse", pytest.approx(0.8e-9))
    assert skew.limits(waveforms, "clkc", 2, instants, 601.5e-9, 1) == ("none", float("inf"))


@pytest.mark.parametrize("shift, gap, moved", [(1e-9, 5e-9, 1e-9), (-1e-9, 5e-9, -1e-9), (1e-9, 0.5e-9, 0.3e-9),
                                               (-1e-9, 0.7e-9, -0.5e-9), (1e-9, 0.1e-9, 0.0)])
def test_moves_stop_short_of_the_next_edge(shift, gap, moved):
    assert skew.within_order(shift, gap) == pytest.approx(moved)
