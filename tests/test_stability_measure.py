"""Tests of the stability bench's loop measurement."""
import numpy as np
import pytest

import deck_fixture
from deck_fixture import CASES

# Feedback network of the bench at typical: Cf = Cs and the load of cap_mim_m3_1 (2 fF/um2 on
# sides grown by 0.15 um), and the 1000 x 0.35 res_high_po tie with its end capacitance.
CAPACITOR = 2e-15 * (22.4 + 0.15) ** 2
# The bench adds wire loads of 78 fF on each output and 36 fF from each output to the Miller
# node, which the fixture ties down through 1 kohm, so both load the output.
LOAD = 2e-15 * (13.08 + 0.15) ** 2 + 78e-15 + 36e-15
TIE = 325 * 1000.247 / 0.349 + 345.8312 / (0.349 + 0.1558)
TIE_END = 0.5 * 0.349 * 1002.08 * 1.06e-16

OTA = dict(gain=1e4, pole1=5e3, pole2=50e6, sense=1, cm_gain=10, cm_pole=100e3, cm_level=1.0, cmc_load=0.5e-12,
           rout=1e3, supply=250e-6)
CMFB = dict(gain=10, pole=20e6, level=0.93, rout=10e3)


def run_deck(tmp_path, ota=None, cmfb=None):
    """Run the bench deck with its bias, OTA and CMFB instances on fixtures; return status, figures, log."""
    swaps = {
        "xb": ("bias", "stability_bias"),
        "x1": ("ota", "stability_ota " + " ".join(f"{k}={v:g}" for k, v in {**OTA, **(ota or {})}.items())),
        "x2": ("cmfb", "stability_cmfb " + " ".join(f"{k}={v:g}" for k, v in {**CMFB, **(cmfb or {})}.items())),
    }
    fixtures = [f".include {CASES}/stability_{name}.sp" for name in ("ota", "cmfb", "bias")]
    print(f"stability: running the deck on ota {ota or {}} cmfb {cmfb or {}}")
    return deck_fixture.run_deck(tmp_path, "stability", swaps, fixtures)


FREQUENCY = np.logspace(1, np.log10(20e9), 400001)
S = 2j * np.pi * FREQUENCY


def margin(loop):
    """Phase margin in degrees and frequency at the first falling unity crossing of a return ratio."""
    magnitude = np.abs(loop)
    phase = np.degrees(np.unwrap(np.angle(loop)))
    k = np.nonzero((magnitude[:-1] >= 1) & (magnitude[1:] < 1))[0][0]
    return 180 + phase[k], FREQUENCY[k]


def expected(ota=None, cmfb=None):
    """Margins, crossings and GBW of the fixtures in the bench's loops, by hand."""
    a = {**OTA, **(ota or {})}
    c = {**CMFB, **(cmfb or {})}
    amplifier = a["sense"] * a["gain"] / ((1 + S / (2 * np.pi * a["pole1"])) * (1 + S / (2 * np.pi * a["pole2"])))

    # feed back through Cf and load the output resistance with the bench's capacitors
    amplification = S * CAPACITOR / (S * (2 * CAPACITOR + TIE_END) + 1 / TIE)
    amplification_load = 1 + a["rout"] * S * (LOAD + CAPACITOR * (1 - amplification))
    hold = S * CAPACITOR / (S * (CAPACITOR + TIE_END) + 1 / TIE)
    hold_load = 1 + a["rout"] * S * (LOAD + CAPACITOR + CAPACITOR * (1 - hold))

    # close the common-mode loop through both fixtures' poles and cmc's RC
    common = a["cm_gain"] * c["gain"] / ((1 + S / (2 * np.pi * a["cm_pole"])) * (1 + S / (2 * np.pi * c["pole"])))
    common /= (1 + S * c["rout"] * a["cmc_load"]) * amplification_load
    return {
        "amp": margin(amplifier * amplification / amplification_load),
        "hold": margin(amplifier * hold / hold_load),
        "cmfb": margin(common),
        "gbw": margin(amplifier)[1],
        "loaded_gbw": margin(amplifier / amplification_load)[1],
    }


@pytest.mark.parametrize("ota, cmfb", [({}, {}), ({"pole2": 100e6}, {"pole": 5e6})])
def test_margins_of_known_two_pole_loops(tmp_path, ota, cmfb):
    status, figures, log = run_deck(tmp_path, ota, cmfb)
    known = expected(ota, cmfb)
    assert status == 0, log
    for loop in ("amp", "hold", "cmfb"):
        assert figures[f"pm_{loop}_deg"] == pytest.approx(known[loop][0], abs=1.0), loop
        assert figures[f"fu_{loop}_mhz"] == pytest.approx(known[loop][1] / 1e6, rel=0.02), loop
    assert figures["a0_db"] == pytest.approx(80.0, abs=0.05)
    assert figures["ota_ua"] == pytest.approx(250.0, abs=0.5)


@pytest.mark.parametrize("pole2", [50e6, 100e6])
def test_gain_and_gbw_of_a_stiff_output(tmp_path, pole2):
    status, figures, log = run_deck(tmp_path, {"pole2": pole2, "rout": 1.0})
    assert status == 0, log
    assert figures["a0_db"] == pytest.approx(80.0, abs=0.05)
    assert figures["gbw_mhz"] == pytest.approx(expected({"pole2": pole2, "rout": 1.0})["gbw"] / 1e6, rel=0.01)


@pytest.mark.xfail(strict=True, reason="gbw_mhz is read at the OTA pin during voltage injection, so it carries "
                   "the injected drop on the output resistance and reads about 15 % low at 1 kohm")
def test_gbw_of_a_loaded_output(tmp_path):
    status, figures, log = run_deck(tmp_path)
    assert figures["gbw_mhz"] == pytest.approx(expected()["loaded_gbw"] / 1e6, rel=0.05)


def test_second_pole_moves_the_margin():
    # Doubling the second pole must move every OTA margin by far more than the tolerance
    near, far = expected(), expected({"pole2": 100e6})
    assert far["amp"][0] - near["amp"][0] > 8 and far["hold"][0] - near["hold"][0] > 8


def test_inverted_amplifier_reads_no_healthy_margin(tmp_path):
    status, figures, log = run_deck(tmp_path, {"sense": -1})
    known = expected()
    assert figures["pm_amp_deg"] < 0 and figures["pm_hold_deg"] < 0, log
    assert figures["pm_amp_deg"] == pytest.approx(known["amp"][0] - 180, abs=1.0)
    assert figures["pm_hold_deg"] == pytest.approx(known["hold"][0] - 180, abs=1.0)


@pytest.mark.parametrize("ota, cmfb", [({"cm_level": 2.0}, {}), ({}, {"gain": -10})])
def test_common_mode_out_of_reach_fails(tmp_path, ota, cmfb):
    status, figures, log = run_deck(tmp_path, ota, cmfb)
    assert status != 0 and "no cmc offset holds" in log
    assert not any(name.startswith("pm_") for name in figures)


def test_dead_common_mode_loop_gives_no_margin(tmp_path):
    # The deck exits 0 here, but it prints no number and ngspice reports the failed measure.
    status, figures, log = run_deck(tmp_path, {"cm_gain": 0})
    assert figures.get("pm_cmfb_deg") is None and "Error" in log
    assert figures["pm_amp_deg"] == pytest.approx(expected()["amp"][0], abs=1.0)
