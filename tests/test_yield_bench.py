"""Tests of the yield bench's measurements."""
import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "scripts"))

import model  # noqa: E402
import yield_bench  # noqa: E402
from tables import MeasureError  # noqa: E402

ARRAY_LOG = """array at code 31: Cs/Cf 0.999618
ratio_low = 0.997691
ratio_mid = 0.999618
ratio_high = 1.00155
side_difference = -3.9E-05
"""
COMPARATOR_LOG = """supply_v            =  1.620000e+00
threshold_top = 0.201367
threshold_bottom = -0.196680
"""


def uniform(level=100):
    return [level] * 1024


# Code density

def test_uniform_ramp_has_no_dnl():
    dnl, missing = yield_bench.code_density(uniform())
    assert len(dnl) == 1022 and max(map(abs, dnl)) == 0 and missing == []
    assert yield_bench.judge(dnl, missing) == (1, 0)


def test_wide_and_narrow_codes_of_known_size():
    hits = uniform()
    hits[500] = 150
    hits[600] = 40
    dnl, missing = yield_bench.code_density(hits)
    mean = (1020 * 100 + 150 + 40) / 1022
    assert dnl[500 - 1] == pytest.approx(150 / mean - 1)
    assert dnl[600 - 1] == pytest.approx(40 / mean - 1)
    assert yield_bench.judge(dnl, missing) == (1, pytest.approx(1 - 40 / mean))


@pytest.mark.parametrize("first, second", [(500, 600), (600, 500)])
def test_largest_dnl_is_found_in_either_order(first, second):
    hits = uniform()
    hits[first] = 170
    hits[second] = 45
    passed, largest = yield_bench.judge(*yield_bench.code_density(hits))
    mean = (1020 * 100 + 170 + 45) / 1022
    assert largest == pytest.approx(170 / mean - 1)
    assert passed == 1


@pytest.mark.parametrize("count", [180, 20])
def test_dnl_beyond_the_limit_fails_with_either_sign(count):
    hits = uniform()
    hits[321] = count
    passed, largest = yield_bench.judge(*yield_bench.code_density(hits))
    assert passed == 0 and largest > 0.75


def test_missing_code_fails():
    hits = uniform()
    hits[700] = 0
    hits[701] = 200
    dnl, missing = yield_bench.code_density(hits)
    assert missing == [700]
    assert yield_bench.judge(dnl, missing)[0] == 0


def test_end_codes_are_left_out():
    hits = uniform()
    hits[0] = 5000
    hits[1023] = 0
    dnl, missing = yield_bench.code_density(hits)
    assert missing == [] and yield_bench.judge(dnl, missing) == (1, 0)


@pytest.mark.parametrize("hits", [uniform()[:-1], [-1] + uniform()[1:], [0.5] * 1024, [0] * 1024, None])
def test_garbled_histogram_fails(hits):
    with pytest.raises(MeasureError):
        yield_bench.judge(*yield_bench.code_density(hits))


def test_full_scale_ramp_passes_both_ends_by_two_codes():
    start, stop, points = yield_bench.full_scale(0.8)
    lsb = 1.6 / 1024
    assert (start, stop) == (pytest.approx(-0.8 - 2 * lsb), pytest.approx(0.8 + 2 * lsb))
    assert (points - 1) / ((stop - start) / lsb) == pytest.approx(128)


# Deck outputs

def test_array_and_comparator_logs_are_read():
    assert yield_bench.read_array(ARRAY_LOG) == [0.997691, 0.999618, 1.00155]
    assert yield_bench.read_comparators(COMPARATOR_LOG) == (0.201367, -0.19668, 1.62)


@pytest.mark.parametrize("log", [
    ARRAY_LOG.replace("ratio_mid = 0.999618\n", ""),
    ARRAY_LOG.replace("ratio_mid = 0.999618", "ratio_mid = 0.99x"),
    ARRAY_LOG.replace("ratio_mid = 0.999618", "ratio_mid = nan"),
    ARRAY_LOG.replace("ratio_low = 0.997691", "ratio_low = -0.997691"),
    ARRAY_LOG + "ratio_high = 1.00155\n",
    "",
])
def test_garbled_array_log_fails(log):
    with pytest.raises(MeasureError):
        yield_bench.read_array(log)


@pytest.mark.parametrize("log", [
    COMPARATOR_LOG.replace("threshold_top = 0.201367\n", ""),
    COMPARATOR_LOG.replace("supply_v", "supply"),
    COMPARATOR_LOG.replace("-0.196680", "0.3"),
    COMPARATOR_LOG.replace("0.201367", "inf"),
    COMPARATOR_LOG.replace("0.201367", "0.2o1"),
])
def test_garbled_comparator_log_fails(log):
    with pytest.raises(MeasureError):
        yield_bench.read_comparators(log)


# Model parameters

def test_unit_ratio_gives_the_ideal_gains_less_the_ota_loss():
    params = yield_bench.model_parameters([0.998, 1.0, 1.002], (27, 31, 35), (0.2, -0.2), 0.8)
    loss = 1 / (1 + 2 / 10 ** (yield_bench.OPEN_LOOP_DB / 20))
    assert params["gain_first"] == pytest.approx(2 * loss) and params["gain_recirculating"] == params["gain_first"]
    assert params["dac_gain_first"] == pytest.approx(loss)
    assert params["trim_step_down"] == pytest.approx(0.0005 * loss)
    assert params["trim_step_up"] == pytest.approx(0.0005 * loss)
    uneven = yield_bench.model_parameters([0.998, 1.0, 1.0012], (27, 31, 35), (0.2, -0.2), 0.8)
    assert uneven["trim_step_down"] == pytest.approx(0.0005 * loss) and uneven["trim_step_up"] == pytest.approx(0.0003 * loss)
    edge = yield_bench.model_parameters([1.0, 1.0, 1.002], (0, 0, 4), (0.2, -0.2), 0.8)
    assert edge["trim_step_down"] == edge["trim_step_up"] == pytest.approx(0.0005 * loss)
    assert params["trim_code"] == 31
    model.check_params(params)


@pytest.mark.parametrize("ratios, codes, thresholds", [
    ([1.002, 1.0, 0.998], (27, 31, 35), (0.2, -0.2)),
    ([1.0, 1.0, 1.0], (27, 31, 35), (0.2, -0.2)),
    ([0.998, 1.0, 1.002], (35, 31, 27), (0.2, -0.2)),
    ([0.998, 1.0, 1.002], (27, 31, 35), (-0.2, 0.2)),
    ([0.998, float("nan"), 1.002], (27, 31, 35), (0.2, -0.2)),
])
def test_implausible_blocks_fail(ratios, codes, thresholds):
    with pytest.raises(MeasureError):
        yield_bench.model_parameters(ratios, codes, thresholds, 0.8)


@pytest.mark.parametrize("code, expected", [(31, (27, 31, 35)), (2, (0, 2, 6)), (62, (58, 62, 63))])
def test_trim_codes_stay_within_the_range(code, expected):
    assert yield_bench.trim_codes(code) == expected


def test_bench_outside_signoff_fails(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_SEED"):
        monkeypatch.delenv(name, raising=False)
    assert yield_bench.main() == 1
