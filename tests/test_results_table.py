"""Tests of the README's CPU table."""
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import results_table  # noqa: E402


def write(folder, path, text):
    target = folder / path
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(text)


def sign_off_tree(folder, frames=(300.0, 500.0)):
    write(folder, "spec/gain/tt/run.log", "gain = 2.0\ncpu_s = 60.0\n")
    write(folder, "spec/gain/ss_cold/run.log", "cpu_s = 120.0\n")
    write(folder, "spec/model/tt/command.log", "model: 6 decks\ncpu_s = 1200.0\n")
    for index, seconds in enumerate(frames):
        write(folder, f"spec/model/tt/frame_{index}/run.log", f"cpu_s = {seconds}\n")
    write(folder, "spec/comparator/ss_cold_sample_1/run.log", "cpu_s = 10.0\n")
    write(folder, "spec/comparator/ss_cold_sample_2/run.log", "cpu_s = 20.0\n")
    return folder


def test_runs_and_their_longest_simulation(tmp_path):
    runs = results_table.cpu_runs(sign_off_tree(tmp_path))
    found = {(bench, corner): (seconds, longest) for _, bench, corner, seconds, longest in runs}
    assert found[("gain", "tt")] == (60.0, 60.0)
    assert found[("gain", "ss_cold")] == (120.0, 120.0)
    assert found[("model", "tt")] == (1200.0, 500.0)
    assert len(runs) == 5


@pytest.mark.parametrize("frames", [(300.0, 500.0), (500.0, 300.0)])
def test_longest_simulation_in_either_order(tmp_path, frames):
    runs = results_table.cpu_runs(sign_off_tree(tmp_path, frames))
    assert [longest for _, bench, _, _, longest in runs if bench == "model"] == [500.0]


def test_table_sums_samples_and_corners(tmp_path):
    lines, total = results_table.cpu_table([("adc", results_table.cpu_runs(sign_off_tree(tmp_path)))], "a run", 8)
    assert total == pytest.approx(1410.0)
    assert "| comparator | ss_cold | 2 | 0.5 | 0.3 |" in lines
    assert "| model | tt | 1 | 20.0 | 8.3 |" in lines
    assert "| total | | 5 | 23.5 | 8.3 |" in lines
    assert lines[-1].endswith("none.")


def test_a_simulation_over_the_limit_is_named(tmp_path):
    lines, _ = results_table.cpu_table([("adc", results_table.cpu_runs(sign_off_tree(tmp_path, (950.0, 300.0))))],
                                       "a run", 8)
    assert lines[-1] == "Simulations over 15 CPU minutes: model at tt."


def test_fault_runs_are_counted_under_their_fault(tmp_path):
    sign_off_tree(tmp_path)
    write(tmp_path, "faults/cf_short/run/spec/gain/tt/run.log", "cpu_s = 90.0\n")
    runs = results_table.cpu_runs(tmp_path)
    assert ("fault cf_short", "gain", "tt", 90.0, 90.0) in runs
    lines, total = results_table.cpu_table([("adc", runs)], "a run", 8)
    assert "| gain (fault cf_short) | tt | 1 | 1.5 | 1.5 |" in lines
    assert total == pytest.approx(1500.0)


def test_another_configuration_is_labelled(tmp_path):
    lines, _ = results_table.cpu_table([("mdac_core", results_table.cpu_runs(sign_off_tree(tmp_path)))], "a run", 8)
    assert "| gain (mdac_core) | tt | 1 | 1.0 | 1.0 |" in lines


@pytest.mark.parametrize("text", ["gain = 2.0\n", "cpu_s = fast\n", "cpu_s = 1.0\ncpu_s = 2.0\n"])
def test_a_run_without_one_readable_time_fails(tmp_path, text):
    sign_off_tree(tmp_path)
    write(tmp_path, "spec/gain/tt/run.log", text)
    with pytest.raises(ValueError):
        results_table.cpu_runs(tmp_path)


def test_a_folder_without_runs_fails(tmp_path):
    with pytest.raises(ValueError):
        results_table.cpu_runs(tmp_path)


def power_tree(folder, analog="total_mw = 0.6689\n", logic="logic_total_mw = 0.0379\nlogic_clock_mw = 0.0197\n"):
    write(folder, "power/tt/run.log", analog)
    write(folder, "flow/tt/command.log", logic)
    return folder


def test_power_adds_the_sequencer_to_the_analog_section(tmp_path):
    parts = results_table.power_parts(power_tree(tmp_path))
    lines = results_table.power_lines(parts, "a run", markdown=True)
    assert any(line.startswith("| Total | 0.7068 |") for line in lines)
    assert any(line.startswith("| Sequencer | 0.0379 |") for line in lines)


@pytest.mark.parametrize("analog, logic", [("cpu_s = 1.0\n", "logic_total_mw = 0.0379\nlogic_clock_mw = 0.02\n"),
                                           ("total_mw = 0.6689\n", "logic_clock_mw = 0.02\n"),
                                           ("total_mw = 0.6689\n", "logic_total_mw = high\nlogic_clock_mw = 0.02\n")])
def test_a_missing_or_garbled_power_fails(tmp_path, analog, logic):
    with pytest.raises(ValueError):
        results_table.power_parts(power_tree(tmp_path, analog, logic))
