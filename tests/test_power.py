"""Tests of the power measurement."""
import pytest

import power

VDD = 1.8


def write(path, supply_amps, reference_amps, frame=10e-6, steps=40):
    """Three EOC edges one frame apart, with each source's current a function of time."""
    rows = ["time eoc v_supply i_supply v_refp i_refp"]
    for k in range(3 * steps + 1):
        t = k * frame / steps
        eoc = VDD if k % steps in (1, 2) else 0.0
        rows.append(f"{t:.9g} {eoc} {VDD} {supply_amps(t):.9g} 1.2 {reference_amps(t):.9g}")
    path.write_text("\n".join(rows) + "\n")
    return path


def run(capsys, path, *extra):
    status = power.main([str(path), "--sources", "supply,refp", "--vdd", str(VDD), *extra])
    return status, capsys.readouterr().out


def test_constant_currents(tmp_path, capsys):
    status, out = run(capsys, write(tmp_path / "p.dat", lambda t: -500e-6, lambda t: -10e-6))
    assert status == 0 and out.strip().endswith(f"total_mw = {1.8 * 0.5 + 1.2 * 0.01:.4f}")


def test_sinking_reference_counts_at_its_magnitude(tmp_path, capsys):
    status, out = run(capsys, write(tmp_path / "p.dat", lambda t: -500e-6, lambda t: +10e-6))
    assert status == 0 and "refp: -0.0120 mW" in out
    assert out.strip().endswith(f"total_mw = {1.8 * 0.5 + 1.2 * 0.01:.4f}")


def test_ramp_averages_over_the_last_frame(tmp_path, capsys):
    # Current rises 100 uA per frame and the last frame runs 10.25 to 20.25 us, so it averages 152.5 uA
    status, out = run(capsys, write(tmp_path / "p.dat", lambda t: -100e-6 * t / 10e-6, lambda t: 0.0))
    assert status == 0 and "supply: 0.2745 mW" in out


@pytest.mark.parametrize("swap", [False, True])
def test_both_sources_add_in_either_order(tmp_path, capsys, swap):
    amps = [lambda t: -300e-6, lambda t: -100e-6]
    if swap:
        amps.reverse()
    status, out = run(capsys, write(tmp_path / "p.dat", *amps))
    expected = 1.8 * (0.3 if not swap else 0.1) + 1.2 * (0.1 if not swap else 0.3)
    assert status == 0 and out.strip().endswith(f"total_mw = {expected:.4f}")


def test_missing_source_fails(tmp_path, capsys):
    path = write(tmp_path / "p.dat", lambda t: -1e-3, lambda t: 0.0)
    status = power.main([str(path), "--sources", "supply,vcm", "--vdd", "1.8"])
    assert status == 1 and "total_mw" not in capsys.readouterr().out


def test_one_frame_is_not_enough(tmp_path, capsys):
    path = tmp_path / "p.dat"
    path.write_text("time eoc v_supply i_supply v_refp i_refp\n0 0 1.8 -1e-3 1.2 0\n1e-6 1.8 1.8 -1e-3 1.2 0\n2e-6 0 1.8 -1e-3 1.2 0\n")
    status, out = run(capsys, path)
    assert status == 1 and "total_mw" not in out


def test_garbled_row_fails(tmp_path, capsys):
    path = write(tmp_path / "p.dat", lambda t: -1e-3, lambda t: 0.0)
    path.write_text(path.read_text().replace("1.2", "1.2.3", 1))
    status, out = run(capsys, path)
    assert status == 1 and "total_mw" not in out
