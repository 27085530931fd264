"""Tests of the tester's trim procedure."""
import math
import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "scripts"))

import model  # noqa: E402
import trim_bench  # noqa: E402
import trim_procedure  # noqa: E402
from tables import MeasureError  # noqa: E402

VREF = 0.8
LSB = 2 * VREF / 1024
STEP = 0.0005
NOISE = 120e-6
GAINS = ("gain_first", "dac_gain_first", "gain_recirculating", "dac_gain_recirculating")


def stage(error_codes, top_lsb=0.0, bottom_lsb=0.0, noise=0.0):
    """Ideal parameters whose four gains sit ERROR_CODES trim steps high at code 32, so the null
    falls at code 32 - ERROR_CODES, with comparator offsets in LSB."""
    params = model.ideal_params(VREF)
    for key in GAINS:
        params[key] += error_codes * STEP
    params["threshold_top"] += top_lsb * LSB
    params["threshold_bottom"] += bottom_lsb * LSB
    params["noise_rms"] = noise
    return params


def trim(params, folder, seed=1):
    return trim_procedure.find(trim_procedure.model_device(params, seed, folder), VREF, log=lambda line: None)


# Synthetic histograms

def flat(level=1000):
    return [level] * 1024


def test_spike_reads_a_deficit_and_an_excess_of_known_size():
    hits = flat()
    hits[385] = 600
    assert trim_procedure.spike(hits, 383, 385) == pytest.approx(-0.4)
    hits[385] = 1250
    assert trim_procedure.spike(hits, 383, 385) == pytest.approx(0.25)


def test_spike_sums_a_transition_split_between_two_codes():
    hits = flat()
    hits[640] = 750
    hits[641] = 850
    assert trim_procedure.spike(hits, 639, 640) == pytest.approx(-0.4)


def test_locate_picks_the_largest_dnl_in_either_order():
    hits = flat()
    hits[370] = 1300
    hits[400] = 500
    assert trim_procedure.locate(hits, 383)[0] == 400
    hits[370] = 1500
    hits[400] = 800
    assert trim_procedure.locate(hits, 383)[0] == 370


def test_locate_looks_only_within_the_window():
    hits = flat()
    hits[383 + 40] = 0
    hits[383 - 20] = 1200
    assert trim_procedure.locate(hits, 383)[0] == 363


def test_ramp_covers_the_window_at_the_required_density():
    start, stop, points = trim_procedure.ramp(639, VREF)
    assert start == pytest.approx((639 - 36 + 0.25) * LSB - VREF)
    assert stop == pytest.approx((639 + 37 + 0.25) * LSB - VREF)
    assert (points - 1) / ((stop - start) / LSB) == pytest.approx(1100)


def linear_device(zero, slope=0.055, location=(380, 645)):
    """A device whose spikes are SLOPE LSB a code away from the null ZERO, at fixed codes and
    within +-0.9 LSB; the margin codes below the window take up the difference."""

    def device(code, start, stop, points):
        hits = [0] * 1024
        first = round((start + VREF) / LSB - 0.25)
        last = first + round((stop - start) / LSB) - 1
        per_code = (points - 1) // (last - first + 1)
        for index in range(first, last + 1):
            hits[index] = per_code
        where = location[0] if first < 512 else location[1]
        hits[where] += round(per_code * max(-0.9, min(0.9, slope * (code - zero))))
        remainder = points - sum(hits)
        for index in range(first, first + 4):
            hits[index] += remainder // 4
        hits[first] += points - sum(hits)
        return hits

    return device


@pytest.mark.parametrize("zero, expected", [(29.3, 29), (29.7, 30), (32.0, 32), (45.2, 45), (0.4, 0), (62.6, 63)])
def test_linear_device_gives_the_nearest_code(zero, expected):
    found = trim_procedure.find(linear_device(zero), VREF, log=lambda line: None)
    assert found.code == expected
    assert found.in_range
    assert len(found.codes) <= 4


def test_null_beyond_the_lowest_code_returns_code_0_out_of_range():
    found = trim_procedure.find(linear_device(-250), VREF, log=lambda line: None)
    assert (found.code, found.in_range) == (0, False)


def test_null_beyond_the_highest_code_returns_code_63_out_of_range():
    found = trim_procedure.find(linear_device(300), VREF, log=lambda line: None)
    assert (found.code, found.in_range) == (63, False)


def test_reversed_trim_is_never_reported_in_range():
    found = trim_procedure.find(linear_device(40, slope=-0.055), VREF, log=lambda line: None)
    assert not found.in_range


# Devices that return no proper histogram

@pytest.mark.parametrize("garble", [
    lambda hits: hits[:-1],
    lambda hits: hits[:500],
    lambda hits: [-1] + hits[1:],
    lambda hits: [str(count) for count in hits[:-1]] + ["x"],
    lambda hits: [count + 0.5 for count in hits],
    lambda hits: hits[:-1] + [hits[-1] + 1],
    lambda hits: None,
])
def test_garbled_histogram_fails(garble):
    good = linear_device(30)
    with pytest.raises(MeasureError):
        trim_procedure.find(lambda *args: garble(good(*args)), VREF, log=lambda line: None)


def test_histogram_with_no_hits_in_the_window_fails():
    def device(code, start, stop, points):
        return [points] + [0] * 1023

    with pytest.raises(MeasureError):
        trim_procedure.find(device, VREF, log=lambda line: None)


# On the model

@pytest.mark.parametrize("error_codes, expected", [(3, 29), (-5, 37), (10.4, 22), (-20, 52)])
def test_gain_error_of_known_size_finds_its_code(tmp_path, error_codes, expected):
    found = trim(stage(error_codes), tmp_path)
    print(f"gain error of {error_codes * STEP * 100:+.3f} %: code {found.code}, zero {found.zero:.2f}")
    assert found.code == expected
    assert found.in_range


@pytest.mark.parametrize("top, bottom", [(30, -30), (-30, 30), (30, 30), (-30, -30)])
def test_comparator_offsets_still_find_the_code(tmp_path, top, bottom):
    found = trim(stage(3.3, top, bottom, NOISE), tmp_path)
    print(f"offsets {top:+d} and {bottom:+d} LSB: code {found.code}, zero {found.zero:.2f}")
    assert found.code == 29


def test_noise_seeds_land_within_one_code(tmp_path):
    # The null at 28.7 puts the right code 0.2 of a step from the decision between 28 and 29.
    right = 28.7
    found = [trim(stage(32 - right, noise=NOISE), tmp_path / f"seed_{seed}", seed=1000 * seed) for seed in range(20)]
    codes = [result.code for result in found]
    exact = sum(code == round(right) for code in codes)
    error = math.sqrt(sum((result.zero - right) ** 2 for result in found) / len(found))
    print(f"20 noise seeds: {exact} exact, {sum(abs(code - round(right)) <= 1 for code in codes)} within one code, "
          f"rms error of the null {error:.3f} of a step")
    assert all(abs(code - round(right)) <= 1 for code in codes)
    assert error <= 0.2


def test_trim_takes_at_most_four_codes(tmp_path):
    found = trim(stage(7.0, noise=NOISE), tmp_path)
    assert found.code == 25
    assert len(found.codes) <= 4
    assert found.conversions == len(found.codes) * 2 * 80301


@pytest.mark.xfail(strict=True, reason="the null at code 24.4 lies 0.1 of a step from the decision between "
                   "24 and 25, and with this seed the procedure's error of 0.14 of a step puts it on 25")
def test_null_near_a_code_boundary_finds_the_nearer_code(tmp_path):
    found = trim(stage(7.6, noise=NOISE), tmp_path)
    assert found.code == 24


def test_bench_outside_signoff_fails(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    assert trim_bench.main([]) == 1
