"""Tests of the whole-circuit code error measurement."""
import pytest

import code_error

VDD, VREF, TICK = 1.8, 0.8, 125e-9
LSB = 2 * VREF / 1024


def centre(code):
    return (code + 0.75) * LSB - VREF


def write_table(path, frames, names=None):
    """Write one EOC pulse per frame of (input, code read)."""
    names = names or ["time", "vinp", "vinn", "vrefp", "vrefn", "eoc"] + [f"dout{i}" for i in range(10)]
    rows = [" ".join(names)]
    t = 0.0
    for x, code in frames:
        for eoc in (0, 0, VDD, VDD, VDD, 0):
            bits = [VDD * ((code >> i) & 1) for i in range(10)]
            row = [t, 0.8 + x / 2, 0.8 - x / 2, 0.8 + VREF / 2, 0.8 - VREF / 2, eoc] + bits
            rows.append(" ".join(f"{value:.9g}" for value in row[: len(names)]))
            t += TICK / 4
    path.write_text("\n".join(rows) + "\n")
    return path


def run(capsys, path, frames, *extra):
    status = code_error.main([str(path), "--frames", str(frames), "--vdd", str(VDD), *extra])
    return status, capsys.readouterr().out


def test_ideal_codes_of_the_design_review():
    assert [code_error.ideal_code(x, VREF) for x in (0.30, -0.21, 0.79)] == [703, 377, 1017]
    assert code_error.ideal_code(-0.9, VREF) == 0
    assert code_error.ideal_code(0.9, VREF) == 1023


def test_exact_codes_give_zero(tmp_path, capsys):
    path = write_table(tmp_path / "t.dat", [(centre(k), k) for k in (3, 383, 512, 1020)])
    status, out = run(capsys, path, 4)
    assert status == 0 and out.strip().endswith("error_lsb = 0")


def test_two_codes_off_reads_two(tmp_path, capsys):
    path = write_table(tmp_path / "t.dat", [(centre(500), 502)])
    status, out = run(capsys, path, 1)
    assert status == 0 and out.strip().endswith("error_lsb = 2")


def test_swapped_input_sign_is_caught(tmp_path, capsys):
    path = write_table(tmp_path / "t.dat", [(-centre(700), 700)])
    status, out = run(capsys, path, 1)
    assert out.strip().endswith(f"error_lsb = {700 - code_error.ideal_code(-centre(700), VREF)}")
    assert int(out.split("=")[-1]) > 300


@pytest.mark.parametrize("errors", [(1, 3), (3, 1)])
def test_worst_frame_in_either_order(tmp_path, capsys, errors):
    frames = [(centre(200), 200 + errors[0]), (centre(800), 800 - errors[1])]
    status, out = run(capsys, write_table(tmp_path / "t.dat", frames), 2)
    assert status == 0 and out.strip().endswith("error_lsb = 3")


def test_first_frame_only(tmp_path, capsys):
    frames = [(centre(200), 201), (centre(800), 805)]
    status, out = run(capsys, write_table(tmp_path / "t.dat", frames), 2, "--first", "1")
    assert status == 0 and out.strip().endswith("error_lsb = 1")


def test_missing_file_fails(tmp_path, capsys):
    status, out = run(capsys, tmp_path / "none.dat", 1)
    assert status == 1 and "error_lsb" not in out


def test_missing_column_fails(tmp_path, capsys):
    names = ["time", "vinp", "vinn", "vrefp", "vrefn", "eoc"] + [f"dout{i}" for i in range(9)]
    status, out = run(capsys, write_table(tmp_path / "t.dat", [(centre(5), 5)], names), 1)
    assert status == 1 and "error_lsb" not in out


def test_garbled_number_fails(tmp_path, capsys):
    path = write_table(tmp_path / "t.dat", [(centre(5), 5)])
    path.write_text(path.read_text().replace("1.8", "1.8x", 1))
    status, out = run(capsys, path, 1)
    assert status == 1 and "error_lsb" not in out


def test_missing_frame_fails(tmp_path, capsys):
    status, out = run(capsys, write_table(tmp_path / "t.dat", [(centre(5), 5)]), 2)
    assert status == 1 and "error_lsb" not in out


def test_undecided_bit_fails(tmp_path, capsys):
    path = write_table(tmp_path / "t.dat", [(centre(1), 1)])
    lines = path.read_text().splitlines()
    for number in (3, 4, 5):
        words = lines[number].split()
        words[6] = "0.9"
        lines[number] = " ".join(words)
    path.write_text("\n".join(lines) + "\n")
    status, out = run(capsys, path, 1)
    assert status == 1 and "error_lsb" not in out


def test_input_kick_at_the_edge_is_not_read(tmp_path, capsys):
    # Many points crowd at the rising edge of EOC while the input recovers from the switching kick
    names = ["time", "vinp", "vinn", "vrefp", "vrefn", "eoc"] + [f"dout{i}" for i in range(10)]
    x, code = centre(300), 300
    bits = [VDD * ((code >> i) & 1) for i in range(10)]
    rows, t = [" ".join(names)], 0.0
    samples = [(0.0, 0, 0.0)] + [(1e-9 + k * 1e-11, VDD, 0.05) for k in range(50)] + [(60e-9, VDD, 0.0), (120e-9, VDD, 0.0), (130e-9, 0, 0.0)]
    for when, eoc, kick in samples:
        row = [when, 0.8 + x / 2 + kick, 0.8 - x / 2, 0.8 + VREF / 2, 0.8 - VREF / 2, eoc] + bits
        rows.append(" ".join(f"{value:.9g}" for value in row))
    path = tmp_path / "t.dat"
    path.write_text("\n".join(rows) + "\n")
    status, out = run(capsys, path, 1)
    assert status == 0 and out.strip().endswith("error_lsb = 0")


def test_missing_supply_fails(tmp_path, capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    path = write_table(tmp_path / "t.dat", [(centre(5), 5)])
    status = code_error.main([str(path), "--frames", "1"])
    assert status == 1 and "error_lsb" not in capsys.readouterr().out
