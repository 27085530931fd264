"""Tests of the coupling report of an extracted netlist"""
import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "scripts"))

import couplings

CASE = pathlib.Path(__file__).parent / "cases" / "couplings_array.spice"


def run(capsys, *args):
    status = couplings.main([str(CASE), *args])
    return status, capsys.readouterr().out


def figure(out, name):
    for line in out.splitlines():
        key, _, value = line.partition(" = ")
        if key == name:
            return float(value)
    raise AssertionError(f"{name} not printed in {out!r}")


def test_sums_every_capacitor_in_either_order(capsys):
    status, out = run(capsys, "vgp:csbp")
    assert status == 0
    assert figure(out, "coupling_vgp_csbp_ff") == pytest.approx(0.035, rel=1e-6)


def test_both_orders_give_the_same_figure(capsys):
    status, out = run(capsys, "csbn:vgp", "vgp:csbn", "vgn:csbn")
    assert status == 0
    assert figure(out, "coupling_csbn_vgp_ff") == pytest.approx(0.0047, rel=1e-6)
    assert figure(out, "coupling_vgp_csbn_ff") == pytest.approx(0.0047, rel=1e-6)
    assert figure(out, "coupling_vgn_csbn_ff") == pytest.approx(0.1, rel=1e-6)


def test_continued_line_and_uncoupled_pair(capsys):
    status, out = run(capsys, "csap:csbp", "vgn:csbp")
    assert status == 0
    assert figure(out, "coupling_csap_csbp_ff") == pytest.approx(0.5, rel=1e-6)
    assert figure(out, "coupling_vgn_csbp_ff") == 0.0


def test_missing_net_fails(capsys):
    status, out = run(capsys, "vgp:outp")
    assert status != 0 and "coupling_" not in out


def test_garbled_value_fails(tmp_path, capsys):
    path = tmp_path / "garbled.spice"
    path.write_text(CASE.read_text().replace("C3 vgn csbn 0.1f", "C3 vgn csbn 0.1x2f"))
    status = couplings.main([str(path), "vgp:csbp"])
    assert status != 0 and "coupling_" not in capsys.readouterr().out


def test_truncated_capacitor_fails(tmp_path, capsys):
    path = tmp_path / "truncated.spice"
    path.write_text(CASE.read_text().replace("C3 vgn csbn 0.1f", "C3 vgn"))
    assert couplings.main([str(path), "vgp:csbp"]) != 0


def test_missing_file_fails(tmp_path):
    assert couplings.main([str(tmp_path / "none.spice"), "vgp:csbp"]) != 0
