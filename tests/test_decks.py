"""Tests of the command benches' deck helpers."""
import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "scripts"))

import decks  # noqa: E402
from tables import MeasureError  # noqa: E402


def test_expand_replaces_the_code_and_drops_supplied_cells(tmp_path):
    code_file = tmp_path / "trim_code.spice"
    code_file.write_text("* code\n.param trim_code = 32\n.subckt trim_pins a b\n.ends trim_pins\n")
    core = tmp_path / "core.spice"
    core.write_text(".subckt mdac_core a b\n.ends mdac_core\n")
    deck = f"title\n.include {core}\n.include {code_file}\n.end\n"
    original = decks.CODE_FILE
    decks.CODE_FILE = code_file
    try:
        text = decks.expand(deck, {"mdac_core"}, 45)
    finally:
        decks.CODE_FILE = original
    assert ".param trim_code = 45" in text and "trim_code = 32" not in text
    assert "mdac_core" not in text and ".subckt trim_pins" in text


def test_committed_code_reads_one_line(tmp_path):
    code_file = tmp_path / "trim_code.spice"
    code_file.write_text("* code\n.param trim_code = 31\n")
    assert decks.committed_code(code_file) == 31
    code_file.write_text("* code\n.param trim_code = 31\n.param trim_code = 30\n")
    with pytest.raises(MeasureError):
        decks.committed_code(code_file)


def test_measures_reads_each_name_once():
    log = "supply_v = 1.62\ngain_top = 2.0001\nother = 3\n"
    assert decks.measures(log, ["gain_top", "other"]) == {"gain_top": 2.0001, "other": 3.0}
    assert decks.supply(log) == 1.62
    with pytest.raises(MeasureError):
        decks.measures(log + "gain_top = 2\n", ["gain_top"])
    with pytest.raises(MeasureError):
        decks.measures("gain_top = x\n", ["gain_top"])
    with pytest.raises(MeasureError):
        decks.supply("gain_top = 2\n")
