"""Tests of the simulator's CPU time read from /proc."""
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import cpu_time  # noqa: E402


def stat(pid, name, parent, user, system):
    return (f"{pid} ({name}) S {parent} {pid} {pid} 0 -1 4194304 100 0 0 0 {user} {system} 0 0 20 0 1 0 "
            "5000 1000000 200 18446744073709551615 0 0 0 0 0 0 0 0 0 0 0 0 17 3 0 0 0 0 0\n")


def processes(table):
    return lambda pid: table[pid]


def test_time_of_the_simulator_above_the_shell():
    table = {30: stat(30, "python3", 20, 5, 1), 20: stat(20, "sh", 10, 0, 0),
             10: stat(10, "ngspice", 5, 12000, 300), 5: stat(5, "bash", 1, 7, 7)}
    assert cpu_time.simulator_seconds(30, processes(table), hertz=100) == pytest.approx(123.0)


def test_user_and_system_both_count():
    table = {10: stat(10, "ngspice", 1, 0, 250)}
    assert cpu_time.simulator_seconds(10, processes(table), hertz=100) == pytest.approx(2.5)
    table = {10: stat(10, "ngspice", 1, 250, 0)}
    assert cpu_time.simulator_seconds(10, processes(table), hertz=100) == pytest.approx(2.5)


def test_a_name_with_spaces_and_brackets():
    table = {30: stat(30, "a (b) c", 10, 1, 1), 10: stat(10, "ngspice", 1, 400, 0)}
    assert cpu_time.simulator_seconds(30, processes(table), hertz=100) == pytest.approx(4.0)


def test_no_simulator_above_fails():
    table = {30: stat(30, "python3", 20, 5, 1), 20: stat(20, "sh", 1, 0, 0)}
    with pytest.raises(LookupError):
        cpu_time.simulator_seconds(30, processes(table), hertz=100)


def test_a_garbled_stat_fails():
    with pytest.raises((ValueError, IndexError)):
        cpu_time.simulator_seconds(30, processes({30: "30 python3 S"}), hertz=100)


def test_outside_a_simulator_the_script_fails():
    assert cpu_time.main() == 1
