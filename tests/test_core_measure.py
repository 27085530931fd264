"""Tests of the core bench's loop measurement."""
import numpy as np
import pytest

import deck_fixture
from deck_fixture import CASES
from test_stability_measure import FREQUENCY, S, TIE, TIE_END, margin

CORE = dict(gain=1e4, pole1=2e3, pole2=30e6, sense=1, capacitor=1e-12, cm_gain=10, cm_level=1.0, rout=1e3)

# Two comparator inputs a side, each a 7 um cap_mim_m3_1 (2 fF/um2 on sides grown by 0.15 um)
COMPARATORS = 2 * 2e-15 * (7 + 0.15) ** 2


def run_deck(tmp_path, core=None):
    """Run the core bench with the MDAC core on its fixture; return status, figures, log."""
    values = {**CORE, **(core or {})}
    swaps = {"xcore": ("mdac_core", "core_fixture " + " ".join(f"{k}={v:g}" for k, v in values.items()))}
    print(f"core: running the deck on {core or {}}")
    return deck_fixture.run_deck(tmp_path, "core", swaps, [f".include {CASES}/core_fixture.sp"])


def expected(core=None):
    """Margin and crossing of the fixture in the bench's loop, by hand."""
    c = {**CORE, **(core or {})}
    amplifier = c["sense"] * c["gain"] / ((1 + S / (2 * np.pi * c["pole1"])) * (1 + S / (2 * np.pi * c["pole2"])))
    cap = c["capacitor"]
    feedback = S * cap / (S * (2 * cap + TIE_END) + 1 / TIE)
    load = 1 + c["rout"] * S * (COMPARATORS + cap * (1 - feedback))
    return margin(amplifier * feedback / load)


@pytest.mark.parametrize("core", [{}, {"pole2": 15e6}])
def test_margin_of_a_known_two_pole_core(tmp_path, core):
    status, figures, log = run_deck(tmp_path, core)
    phase, crossing = expected(core)
    assert status == 0, log
    assert figures["pm_amp_deg"] == pytest.approx(phase, abs=2.0)
    assert figures["fu_amp_mhz"] == pytest.approx(crossing / 1e6, rel=0.05)
    assert figures["supply_v"] == pytest.approx(1.8, abs=0.01)


def test_second_pole_moves_the_margin():
    assert expected()[0] - expected({"pole2": 15e6})[0] > 10


def test_inverted_core_reads_no_healthy_margin(tmp_path):
    status, figures, log = run_deck(tmp_path, {"sense": -1})
    assert figures["pm_amp_deg"] == pytest.approx(expected()[0] - 180, abs=2.0), log


def test_common_mode_out_of_reach_fails(tmp_path):
    status, figures, log = run_deck(tmp_path, {"cm_level": 5.0})
    assert status != 0 and "no control level holds" in log
    assert "pm_amp_deg" not in figures
