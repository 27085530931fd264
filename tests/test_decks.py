"""Tests of the command benches' deck composition."""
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


def test_relative_includes_follow_the_including_file(tmp_path):
    (tmp_path / "levels").mkdir()
    (tmp_path / "levels" / "inner.spice").write_text(".subckt inner a\n.ends inner\n")
    (tmp_path / "levels" / "top.spice").write_text(".include inner.spice\n.subckt top a\nxinner a inner\n.ends top\n")
    deck = tmp_path / "deck.sp"
    deck.write_text(f"title\n.include {tmp_path / 'levels' / 'top.spice'}\n.end\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt other a\n.ends other\n")
    text = decks.compose(deck, tmp_path / "header.spice", netlist)
    assert ".subckt inner a" in text and ".subckt top a" in text


def test_record_writes_the_printed_code(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("trim_search: code 32 gain 2.000100\ncode_found = 29\ntrim_gain = 2.000010\n")
    code_file = tmp_path / "trim_code.spice"
    code_file.write_text("* Set the production trim, 100000 is the untrimmed centre\n.param trim_code = 32\n")
    decks.record_code(log, "code_found", "make trim", code_file)
    text = code_file.read_text()
    assert ".param trim_code = 29\n" in text and "make trim" in text


@pytest.mark.parametrize("printed", ["", "code_found = 29\ncode_found = 30\n", "code_found = x\n"])
def test_record_refuses_a_garbled_log(tmp_path, printed):
    log = tmp_path / "command.log"
    log.write_text(printed)
    code_file = tmp_path / "trim_code.spice"
    code_file.write_text(".param trim_code = 32\n")
    with pytest.raises(MeasureError):
        decks.record_code(log, "code_found", "make trim", code_file)
    assert code_file.read_text() == ".param trim_code = 32\n"
