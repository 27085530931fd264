"""Checks on the netlisted leaf cells."""
import pathlib
import re

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CELLS = ["ota", "cmfb", "bias", "caparray", "switches", "phasegen", "comparator", "ladder"]


def devices(cell):
    path = ROOT / "build" / "xschem" / f"{cell}.spice"
    assert path.exists(), f"{path} is missing: run make netlists"
    text = re.sub(r"\n\+", " ", path.read_text())
    return [line for line in text.splitlines() if line[:1].upper() in "XMRC"]


@pytest.mark.parametrize("cell", CELLS)
def test_cell_has_one_subcircuit(cell):
    text = (ROOT / "build" / "xschem" / f"{cell}.spice").read_text()
    assert re.findall(r"(?m)^\.subckt (\S+)", text) == [cell]


@pytest.mark.parametrize("cell", CELLS)
def test_every_mos_has_junction_areas(cell):
    for line in devices(cell):
        if re.search(r"sky130_fd_pr__[np]fet", line):
            for key in ("ad", "as", "pd", "ps"):
                assert re.search(rf"\b{key}=\S", line), f"{cell}: {line.split()[0]} has no {key}"


@pytest.mark.parametrize("cell", CELLS)
def test_only_kit_resistors(cell):
    for line in devices(cell):
        assert "res_xhigh_po" not in line, f"{cell}: {line.split()[0]} uses res_xhigh_po"
        assert not re.match(r"(?i)R\w*\s", line), f"{cell}: {line.split()[0]} is an ideal resistor"
