"""Tests of the model parameters taken from the block benches."""
import math
import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "scripts"))

import model_params  # noqa: E402
from tables import MeasureError  # noqa: E402

BOLTZMANN = 1.380649e-23
KELVIN = 300.15


def dac_row(first, dac_first, again, dac_again, vr=0.7993, xp=0.5, xn=-0.5):
    """The DAC deck's row for known gains: digit 2 on xp, digit 0 on xn."""
    rp, rn = first * xp - dac_first * vr, first * xn + dac_first * vr
    return {"xp": xp, "xn": xn, "rp": rp, "rn": rn, "qp": again * rp - dac_again * vr,
            "qn": again * rn + dac_again * vr, "vr": vr}


def rc_spectrum(resistance, capacitance, points=20):
    """Differential density of two equal RC halves, from 10 kHz to 100 GHz."""
    pole = 1 / (2 * math.pi * resistance * capacitance)
    frequency = [1e4 * 10 ** (index / points) for index in range(7 * points + 1)]
    level = math.sqrt(2 * 4 * BOLTZMANN * KELVIN * resistance)
    return frequency, [level / math.sqrt(1 + (f / pole) ** 2) for f in frequency]


def settling_rows(fractions, steps=(-394.0, 392.0)):
    """Settling rows that leave FRACTIONS of steps of STEPS (mV)."""
    return [{"left_uv": fraction * step * 1e3, "step_mv": step} for fraction, step in zip(fractions, steps)]


def test_neighbours_stay_in_range():
    assert model_params.neighbours(31) == (30, 32)
    assert model_params.neighbours(0) == (0, 1)
    assert model_params.neighbours(63) == (62, 63)
    with pytest.raises(MeasureError):
        model_params.neighbours(64)


def test_trim_steps_to_each_neighbour():
    assert model_params.trim_steps({30: 1.9990, 31: 2.0, 32: 2.0004}, 31) == pytest.approx((0.0010, 0.0004))
    assert model_params.trim_steps({30: 1.9996, 31: 2.0, 32: 2.0010}, 31) == pytest.approx((0.0004, 0.0010))
    assert model_params.trim_steps({0: 2.0, 1: 2.0005}, 0) == pytest.approx((0.0005, 0.0005))
    assert model_params.trim_steps({62: 2.0, 63: 2.0005}, 63) == pytest.approx((0.0005, 0.0005))


@pytest.mark.parametrize("gains", [{30: 2.001, 31: 2.0, 32: 2.001}, {30: 1.999, 31: 2.0, 32: 1.9995}, {31: 2.0},
                                   {30: 1.999, 32: 2.001}])
def test_trim_steps_refuse_a_falling_or_single_gain(gains):
    with pytest.raises(MeasureError):
        model_params.trim_steps(gains, 31)


def test_dac_gains_recover_known_values():
    row = dac_row(2.001, 1.002, 1.999, 0.998)
    first, again = model_params.dac_gains(row, 2.001, 1.999)
    assert first == pytest.approx(1.002, abs=1e-9)
    assert again == pytest.approx(0.998, abs=1e-9)


def test_dac_gains_follow_the_gain_given():
    # A first-cycle gain off by 0.01 moves the DAC gain by 0.01 times the input span over 2 vref.
    row = dac_row(2.0, 1.0, 2.0, 1.0, vr=0.8)
    first, _ = model_params.dac_gains(row, 2.01, 2.0)
    assert first == pytest.approx(1.0 + 0.01 * 1.0 / 1.6)


@pytest.mark.parametrize("change", [{"vr": 0.0}, {"xp": -0.5, "xn": 0.5}])
def test_dac_gains_refuse_a_bad_row(change):
    row = dict(dac_row(2.0, 1.0, 2.0, 1.0), **change)
    with pytest.raises(MeasureError):
        model_params.dac_gains(row, 2.0, 2.0)


def test_thresholds_add_the_offsets():
    top, bottom = model_params.thresholds(-0.9, 7.4, 0.8)
    assert top == pytest.approx(0.2 - 0.0009)
    assert bottom == pytest.approx(-0.2 + 0.0074)


@pytest.mark.parametrize("fractions, worst", [
    ([1e-5, 3e-5], 3e-5),
    ([3e-5, 1e-5], 3e-5),
    ([1e-5, -4e-5], -4e-5),
    ([-4e-5, 1e-5], -4e-5),
])
def test_settling_fraction_picks_the_largest_in_either_order(fractions, worst):
    assert model_params.settling_fraction(settling_rows(fractions)) == pytest.approx(worst)


def test_settling_fraction_scales_by_the_step():
    # 3.94 uV left of a -394 mV step lags by 1e-5; the same left of a +394 mV step leads by it
    assert model_params.settling_fraction([{"left_uv": -3.94, "step_mv": -394.0}] * 2) == pytest.approx(1e-5)
    assert model_params.settling_fraction([{"left_uv": -3.94, "step_mv": 394.0}] * 2) == pytest.approx(-1e-5)


@pytest.mark.parametrize("rows", [settling_rows([1e-5]), settling_rows([1e-5, 1e-5], steps=(-394.0, 10.0))])
def test_settling_fraction_needs_both_cases_with_real_steps(rows):
    with pytest.raises(MeasureError):
        model_params.settling_fraction(rows)


def test_sampling_noise_of_an_rc_is_kt_over_c():
    frequency, density = rc_spectrum(500, 2e-12)
    expected = math.sqrt(2 * BOLTZMANN * KELVIN / 2e-12)
    assert model_params.sampling_noise(frequency, density) == pytest.approx(expected, rel=0.01)

    # Twice the resistance keeps kT/C, twice the capacitance takes 1/sqrt(2) of it
    assert model_params.sampling_noise(*rc_spectrum(1000, 2e-12)) == pytest.approx(expected, rel=0.01)
    assert model_params.sampling_noise(*rc_spectrum(500, 4e-12)) == pytest.approx(expected / math.sqrt(2),
                                                                                 rel=0.01)


def test_sampling_noise_ignores_a_shelf_above_the_pole():
    frequency, density = rc_spectrum(500, 2e-12)
    shelved = [math.hypot(value, 1e-9) if f > 1e9 else value for f, value in zip(frequency, density)]
    assert model_params.sampling_noise(frequency, shelved) == pytest.approx(
        model_params.sampling_noise(frequency, density), rel=1e-9)


@pytest.mark.parametrize("spoil", ["flat", "nan", "negative", "falling", "short"])
def test_sampling_noise_refuses_a_bad_spectrum(spoil):
    frequency, density = rc_spectrum(500, 2e-12)
    if spoil == "flat":
        density = [density[0]] * len(density)
    elif spoil == "nan":
        density[5] = float("nan")
    elif spoil == "negative":
        density[5] = -density[5]
    elif spoil == "falling":
        frequency = frequency[::-1]
    else:
        frequency, density = frequency[:1], density[:1]
    with pytest.raises(MeasureError):
        model_params.sampling_noise(frequency, density)


def test_noise_total_refers_the_residue_noise_by_the_gain():
    assert model_params.noise_total(60e-6, 160e-6, 2.0) == pytest.approx(100e-6)
    assert model_params.noise_total(60e-6, 160e-6, 4.0) == pytest.approx(math.hypot(60e-6, 40e-6))


@pytest.mark.parametrize("values", [(0.0, 1e-4, 2.0), (float("nan"), 1e-4, 2.0), (6e-5, float("inf"), 2.0),
                                    (6e-5, 1e-4, 0.0)])
def test_noise_total_refuses_a_bad_value(values):
    with pytest.raises(MeasureError):
        model_params.noise_total(*values)


def test_corner_vref_reads_the_header(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* run at tt\n.param vdd=1.8\n.param vref=0.8\n")
    assert model_params.corner_vref(header) == 0.8
    header.write_text("* run at tt\n.param vdd=1.8\n")
    with pytest.raises(MeasureError):
        model_params.corner_vref(header)
    header.write_text(".param vref=0.8\n.param vref=0.7\n")
    with pytest.raises(MeasureError):
        model_params.corner_vref(header)


@pytest.mark.parametrize("parts", [(), ("gain", "offset")])
def test_unknown_or_no_parts_fail(parts):
    with pytest.raises(MeasureError):
        model_params.check_parts(parts)


def finished(folder, code=31, garble=None):
    """Runs as the decks leave them, for gains of 2 + 0.0005 (code - 30.5) and known other figures."""
    done = {}
    for trial in (code - 1, code, code + 1):
        run = model_params.Run(f"gain_{trial:02d}", "", folder / f"gain_{trial:02d}")
        run.folder.mkdir(parents=True)
        value = 2 + 0.0005 * (trial - 30.5)
        (run.folder / "gain.dat").write_text(
            f"xp xn rp rn qp qn\n0.175 -0.175 {0.175 * value} {-0.175 * value} {0.175 * value * 1.999} "
            f"{-0.175 * value * 1.999}\n")
        done[run.name] = run
    row = dac_row(2.00025, 1.0003, 1.999, 0.9991)
    done["dac"] = model_params.Run("dac", "", folder / "dac")
    done["dac"].folder.mkdir()
    (done["dac"].folder / "dac.dat").write_text(" ".join(row) + "\n" + " ".join(repr(row[key]) for key in row) + "\n")
    done["comparator"] = model_params.Run("comparator", "", folder / "comparator")
    done["comparator"].log = "offset_top_mv = -0.9\noffset_bottom_mv = 7.4\ncm_shift_mv = 2\n"
    done["settling"] = model_params.Run("settling", "", folder / "settling")
    done["settling"].folder.mkdir()
    rows = settling_rows([2e-5, -1e-5])
    (done["settling"].folder / "model_settling.dat").write_text(
        "left_uv step_mv\n" + "".join(f"{row['left_uv']!r} {row['step_mv']!r}\n" for row in rows))
    done["noise"] = model_params.Run("noise", "", folder / "noise")
    done["noise"].folder.mkdir()
    frequency, density = rc_spectrum(500, 2e-12)
    (done["noise"].folder / "sampling.dat").write_text(
        "frequency onoise_spectrum\n" + "".join(f"{f!r} {d!r}\n" for f, d in zip(frequency, density)))
    done["noise"].log = "supply_v = 1.8\namplifier_noise_uv = 114\n"
    if garble:
        name, text = garble
        path = done[name].folder / {"gain_31": "gain.dat", "dac": "dac.dat", "settling": "model_settling.dat",
                                    "noise": "sampling.dat"}.get(name, "")
        if name == "comparator":
            done[name].log = text
        elif text is None:
            path.unlink()
        else:
            path.write_text(text)
    return done


def test_parameters_from_finished_runs(tmp_path):
    params, notes = model_params.parameters(finished(tmp_path), model_params.PARTS, 0.8, code=31)
    assert params["trim_code"] == 31
    assert params["gain_first"] == pytest.approx(2.00025)
    assert params["gain_recirculating"] == pytest.approx(1.999)
    assert params["trim_step_down"] == pytest.approx(0.0005) and params["trim_step_up"] == pytest.approx(0.0005)
    assert params["dac_gain_first"] == pytest.approx(1.0003)
    assert params["dac_gain_recirculating"] == pytest.approx(0.9991)
    assert params["vref"] == pytest.approx(0.7993)
    assert params["threshold_top"] == pytest.approx(0.1991)
    assert params["threshold_bottom"] == pytest.approx(-0.1926)
    assert params["settling_error"] == pytest.approx(2e-5, rel=1e-6)
    sampling = math.sqrt(2 * BOLTZMANN * KELVIN / 2e-12)
    assert params["noise_rms"] == pytest.approx(math.hypot(sampling, 57e-6), rel=0.01)
    assert any("estimate from .noise" in note for note in notes)


def test_parts_left_out_stay_ideal(tmp_path):
    params, _ = model_params.parameters(finished(tmp_path), ("thresholds",), 0.8, code=31)
    assert params["threshold_top"] == pytest.approx(0.1991)
    assert params["gain_first"] == 2.0 and params["dac_gain_first"] == 1.0 and params["vref"] == 0.8
    assert params["settling_error"] == 0.0 and params["noise_rms"] == 0.0


@pytest.mark.parametrize("garble", [
    ("gain_31", None),
    ("gain_31", "xp xn rp rn qp qn\n0.175 -0.175 0.35 -0.35 x 0.7\n"),
    ("dac", "xp xn rp rn qp qn\n0.5 -0.5 0.2 -0.2 -0.4 0.4\n"),
    ("comparator", "offset_top_mv = -0.9\n"),
    ("comparator", "offset_top_mv = -0.9\noffset_bottom_mv = nan\n"),
    ("settling", "left_uv step_mv\n3.9 -394\n"),
    ("settling", "left_uv step_mv\n3.9 -394\n1.2 -\n"),
    ("noise", None),
    ("noise", "frequency onoise_spectrum\n1e4 4e-9\n2e4\n"),
])
def test_a_missing_or_garbled_result_fails(tmp_path, garble):
    with pytest.raises(MeasureError):
        model_params.parameters(finished(tmp_path, garble=garble), model_params.PARTS, 0.8, code=31)
