"""Tests of the gain and settling measurements."""
import pytest

import residue

LSB = 1.6 / 1024


def table(path, names, rows):
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{v:.10g}" for v in row) for row in rows) + "\n")
    return path


def run(capsys, *argv):
    status = residue.main([str(word) for word in argv])
    return status, capsys.readouterr().out


def test_exact_gain_of_two(tmp_path, capsys):
    path = table(tmp_path / "g.dat", ["a", "xp", "xn", "rp", "rn", "qp", "qn"], [[1, 0.175, -0.175, 0.35, -0.35, 0.7, -0.7]])
    status, out = run(capsys, "gain", path)
    assert status == 0 and "gain = 2.000000" in out and out.strip().endswith("error_pct = 0.00000")


def test_gain_error_known_value(tmp_path, capsys):
    path = table(tmp_path / "g.dat", ["xp", "xn", "rp", "rn", "qp", "qn"], [[0.175, -0.175, 0.35 * 1.001, -0.35 * 1.001, 0.7, -0.7]])
    status, out = run(capsys, "gain", path)
    assert status == 0 and out.strip().endswith("error_pct = 0.10000")


def test_gain_of_one_reads_fifty_percent(tmp_path, capsys):
    path = table(tmp_path / "g.dat", ["xp", "xn", "rp", "rn", "qp", "qn"], [[0.175, -0.175, 0.175, -0.175, 0.35, -0.35]])
    status, out = run(capsys, "gain", path)
    assert out.strip().endswith("error_pct = 50.00000")


def test_inverted_gain_is_caught(tmp_path, capsys):
    path = table(tmp_path / "g.dat", ["xp", "xn", "rp", "rn", "qp", "qn"], [[0.175, -0.175, -0.35, 0.35, 0.7, -0.7]])
    status, out = run(capsys, "gain", path)
    assert "gain = -2.000000" in out and out.strip().endswith("error_pct = 200.00000")


def test_recirculating_gain_known_value(tmp_path, capsys):
    rows = [[0.175, -0.175, 0.35, -0.35, 0.7 * 0.999, -0.7 * 0.999]]
    path = table(tmp_path / "g.dat", ["xp", "xn", "rp", "rn", "qp", "qn"], rows)
    status, out = run(capsys, "gain", path)
    assert status == 0 and "recirculating_gain = 1.998000" in out and "recirculating_error_pct = 0.10000" in out
    assert out.strip().endswith("error_pct = 0.00000")


def test_recirculating_gain_takes_the_held_residue_as_input(tmp_path, capsys):
    rows = [[0.175, -0.175, 0.35 * 1.002, -0.35 * 1.002, 0.7 * 1.002, -0.7 * 1.002]]
    path = table(tmp_path / "g.dat", ["xp", "xn", "rp", "rn", "qp", "qn"], rows)
    status, out = run(capsys, "gain", path)
    assert status == 0 and "recirculating_error_pct = 0.00000" in out and out.strip().endswith("error_pct = 0.20000")


def test_missing_recirculated_residue_fails(tmp_path, capsys):
    path = table(tmp_path / "g.dat", ["xp", "xn", "rp", "rn"], [[0.175, -0.175, 0.35, -0.35]])
    status, out = run(capsys, "gain", path)
    assert status == 1 and "error_pct" not in out


def test_settling_known_value(tmp_path, capsys):
    path = table(tmp_path / "s.dat", ["short", "long", "vref"], [[0.4 + 0.5 * LSB, 0.4, 0.8]])
    status, out = run(capsys, "settling", path, "--cases", 1)
    assert status == 0 and out.strip().endswith("error_lsb = 0.5000")


@pytest.mark.parametrize("order", [(0.1, -0.3), (-0.3, 0.1)])
def test_settling_worst_case_in_either_order(tmp_path, capsys, order):
    rows = [[0.4 + order[0] * LSB, 0.4, 0.8], [-0.39 + order[1] * LSB, -0.39, 0.8]]
    status, out = run(capsys, "settling", table(tmp_path / "s.dat", ["short", "long", "vref"], rows), "--cases", 2)
    assert status == 0 and out.strip().endswith("error_lsb = 0.3000")


def test_missing_table_fails(tmp_path, capsys):
    status, out = run(capsys, "settling", tmp_path / "none.dat")
    assert status == 1 and "error_lsb" not in out


def test_missing_column_fails(tmp_path, capsys):
    path = table(tmp_path / "g.dat", ["xp", "xn", "rp"], [[0.175, -0.175, 0.35]])
    status, out = run(capsys, "gain", path)
    assert status == 1 and "error_pct" not in out


def test_garbled_value_fails(tmp_path, capsys):
    path = tmp_path / "s.dat"
    path.write_text("short long vref\n0.4 nan?x 0.8\n")
    status, out = run(capsys, "settling", path)
    assert status == 1 and "error_lsb" not in out


def test_missing_case_fails(tmp_path, capsys):
    path = table(tmp_path / "s.dat", ["short", "long", "vref"], [[0.4, 0.4, 0.8]])
    status, out = run(capsys, "settling", path, "--cases", 4)
    assert status == 1 and "error_lsb" not in out


def test_nan_value_fails(tmp_path, capsys):
    path = tmp_path / "s.dat"
    path.write_text("short long vref\n0.4 nan 0.8\n")
    status, out = run(capsys, "settling", path)
    assert status == 1 and "error_lsb" not in out
