"""Tests of the real-number converter model."""
import math
import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "scripts"))

import model  # noqa: E402
from tables import MeasureError  # noqa: E402

VREF = 0.8
LSB = 2 * VREF / 1024


def ideal(x):
    return min(max(math.floor((x + VREF) / LSB - 0.25), 0), 1023)


def stage(**changes):
    params = model.ideal_params(VREF)
    params.update(changes)
    return params


def absolute_dnl(hits, start, stop, points):
    """DNL against the ideal LSB, from the ramp's own density."""
    per_lsb = points / ((stop - start) / LSB)
    return [count / per_lsb - 1 for count in hits]


def test_ideal_clocked_model_gives_the_ideal_transfer(tmp_path):
    print("model: clocked model, ideal stage")
    inputs = [-0.79, -0.5003, -0.21, -0.2007, 0.0004, 0.1993, 0.3, 0.6002, 0.79]
    codes = model.convert(stage(), 32, inputs, 1, tmp_path)
    assert codes == [ideal(x) for x in inputs]
    assert codes[2] == 377 and codes[6] == 703 and codes[8] == 1017


def test_ideal_ramp_has_equal_codes(tmp_path):
    print("model: ramp over full scale, ideal stage")
    points = 1024 * 64
    hits = model.histogram(stage(), 32, -VREF, VREF, points, 1, tmp_path)
    dnl = absolute_dnl(hits, -VREF, VREF, points)
    assert max(abs(value) for value in dnl[1:1023]) < 0.04
    assert dnl[0] == pytest.approx(0.25, abs=0.04)
    assert dnl[1023] == pytest.approx(-0.25, abs=0.04)


@pytest.mark.parametrize("ratio", [1.01, 0.99])
def test_gain_error_gives_spikes_at_the_first_cycle_transitions(tmp_path, ratio):
    # Cs/Cf = ratio makes G = 1 + ratio and Gd = ratio. Each first-cycle transition moves the
    # code by 256 (Gd - 1), and the codes of the first-cycle regions are 2/G wide, so a window
    # of W codes about it sums to W (2/G - 1) + 256 (Gd - 1) 2/G of DNL.
    print(f"model: ramp with Cs/Cf = {ratio}")
    gain, dac_gain = 1 + ratio, ratio
    points, start, stop = 1024 * 256, -VREF, VREF
    hits = model.histogram(stage(gain_first=gain, dac_gain_first=dac_gain), 32, start, stop, points, 1, tmp_path)
    dnl = absolute_dnl(hits, start, stop, points)
    expected = 13 * (2 / gain - 1) + 256 * (dac_gain - 1) * 2 / gain
    for centre in (383, 639):
        window = dnl[centre - 6:centre + 7]
        assert sum(window) == pytest.approx(expected, abs=0.05)
        assert (max(window) > 0.5) if ratio > 1 else (min(window) == -1)
    quiet = dnl[100:370] + dnl[400:620] + dnl[660:900]
    assert max(abs(value - (2 / gain - 1)) for value in quiet) < 0.02


def test_first_cycle_transfer_of_an_ideal_stage(tmp_path):
    print("model: first-cycle transfer")
    rows = model.transfer(stage(), 32, -0.6, 0.6, 7, tmp_path)
    assert [digit for _, digit, _ in rows] == [0, 0, 1, 1, 1, 2, 2]
    expected = [-0.4, 0.0, -0.4, 0.0, 0.4, 0.0, 0.4]
    assert [residue for _, _, residue in rows] == pytest.approx(expected, abs=1e-12)


def test_test_pin_drops_the_last_decision(tmp_path):
    print("model: clocked model with TEST high")
    inputs = [-0.3, 0.1001, 0.79]
    codes = model.convert(stage(), 32, inputs, 1, tmp_path, test=True)
    normal = [ideal(x) for x in inputs]
    assert all(code in (value, value - 1) for code, value in zip(codes, normal))
    assert codes[2] <= 1022


def test_clocked_model_and_ramp_agree(tmp_path):
    print("model: clocked model against the ramp, non-ideal stage")
    params = stage(gain_first=2.004, dac_gain_first=1.003, gain_recirculating=1.998,
                   dac_gain_recirculating=0.999, threshold_top=0.23, threshold_bottom=-0.17,
                   settling_error=0.001, trim_code=30, trim_step_down=0.0004,
                   trim_step_up=0.0003)
    inputs = [-0.7713, -0.4, -0.2201, -0.05, 0.0703, 0.2209, 0.4444, 0.77]
    codes = model.convert(params, 33, inputs, 1, tmp_path / "clocked")
    fast = []
    for number, x in enumerate(inputs):
        hits = model.histogram(params, 33, x, x, 2, 1, tmp_path / f"ramp{number}")
        fast.append(hits.index(2))
    assert codes == fast


@pytest.mark.parametrize("ratio, code", [(0.99, 40), (1.01, 12)])
def test_trim_code_moves_the_gain(tmp_path, ratio, code):
    # Eight steps of 0.00125 up null a Cs/Cf of 0.99 at code 40, and twenty steps of 0.0005 down
    # null 1.01 at code 12, in every cycle because the same Cs serves them all
    print(f"model: trim code {code} against Cs/Cf = {ratio}")
    params = stage(gain_first=1 + ratio, dac_gain_first=ratio, gain_recirculating=1 + ratio,
                   dac_gain_recirculating=ratio, trim_step_down=0.0005, trim_step_up=0.00125)
    points = 1024 * 128
    hits = model.histogram(params, code, -VREF, VREF, points, 1, tmp_path)
    dnl = absolute_dnl(hits, -VREF, VREF, points)
    assert max(abs(value) for value in dnl[1:1023]) < 0.04


def test_icarus_and_compiled_ramp_agree_with_noise(tmp_path):
    print("model: Icarus and compiled ramp, with noise")
    params = stage(noise_rms=0.0003)
    compiled = model.histogram(params, 32, -0.3, 0.3, 20000, 7, tmp_path / "compiled")
    icarus = model.histogram(params, 32, -0.3, 0.3, 20000, 7, tmp_path / "icarus", icarus=True)
    assert compiled == icarus
    other = model.histogram(params, 32, -0.3, 0.3, 20000, 8, tmp_path / "other")
    assert other != compiled


def test_parameter_files_round_trip(tmp_path):
    path = model.write_params(tmp_path / "a.params", stage(noise_rms=1e-4), notes=["from a test"])
    assert model.read_params(path) == stage(noise_rms=1e-4)


@pytest.mark.parametrize("change", [
    ("vref = 0.8", ""),
    ("vref = 0.8", "vref = 0.8\nvref = 0.8"),
    ("vref = 0.8", "vref = 0.8x"),
    ("vref = 0.8", "vref 0.8"),
    ("vref = 0.8", "vref = 0.8\ngain = 2"),
    ("trim_code = 32", "trim_code = 32.5"),
])
def test_missing_or_garbled_parameters_fail(tmp_path, change):
    path = model.write_params(tmp_path / "good.params", stage())
    text = path.read_text().replace(change[0] + "\n", change[1] + "\n" if change[1] else "")
    bad = tmp_path / "bad.params"
    bad.write_text(text)
    with pytest.raises(MeasureError):
        model.read_params(bad)


@pytest.mark.parametrize("line", ["vref = 0.8x", "vref 0.8", "vref = 0.8 0.9", "volts = 0.8"])
def test_the_model_itself_refuses_a_garbled_file(tmp_path, line):
    # The simulators read the file themselves, so the check must hold there too
    text = model.write_params(tmp_path / "good.params", stage()).read_text()
    bad = tmp_path / "bad.params"
    bad.write_text(text.replace("vref = 0.8\n", line + "\n"))
    arguments = [f"+params={bad}", f"+out={tmp_path / 'h.txt'}", "+trim=32", "+points=10", "+start=-0.8",
                 "+stop=0.8", "+seed=1", "+test=0"]
    with pytest.raises(MeasureError):
        model.run([model.RAMP] + arguments, tmp_path, model.RAMP)
    with pytest.raises(MeasureError):
        model.run(["vvp", "-n", model.RAMP_ICARUS] + arguments, tmp_path, model.RAMP_ICARUS)
    missing = tmp_path / "missing.params"
    missing.write_text(text.replace("noise_rms = 0.0\n", ""))
    with pytest.raises(MeasureError):
        model.run([model.RAMP, f"+params={missing}", f"+out={tmp_path / 'h.txt'}", "+trim=32", "+points=10",
                   "+start=-0.8", "+stop=0.8", "+seed=1", "+test=0"], tmp_path, model.RAMP)


def test_short_histogram_fails(tmp_path, monkeypatch):
    params = model.params_file(stage(), tmp_path)
    original = model.run

    def truncate(command, folder, image):
        output = original(command, folder, image)
        out = pathlib.Path(folder) / "hits.txt"
        out.write_text("\n".join(out.read_text().splitlines()[:-1]) + "\n")
        return output

    monkeypatch.setattr(model, "run", truncate)
    with pytest.raises(MeasureError):
        model.histogram(params, 32, -0.8, 0.8, 1000, 1, tmp_path)


def test_dnl_inl_of_a_known_histogram():
    hits = [0] * 10 + [100, 150, 50, 100, 100] + [0] * 1009
    dnl, inl = model.dnl_inl(hits, 10, 14)
    assert dnl == pytest.approx([0, 0.5, -0.5, 0, 0])
    assert inl == pytest.approx([0, 0, 0.5, 0, 0])
    with pytest.raises(MeasureError):
        model.dnl_inl(hits, 14, 10)
    with pytest.raises(MeasureError):
        model.dnl_inl([0] * 1024, 10, 14)
