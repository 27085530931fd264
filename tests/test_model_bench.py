"""Tests of the model bench's figures."""
import math
import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "scripts"))

import model_bench  # noqa: E402
from code_error import ideal_code  # noqa: E402
from tables import MeasureError  # noqa: E402

VDD, VREF = 1.8, 0.8
LSB = 2 * VREF / 1024


def quantise(inputs):
    """Codes of an ideal converter."""
    return [ideal_code(x, VREF) for x in inputs]


def convert_table(path, frames, tick=125e-9):
    """A wrdata table with one EOC pulse per frame of (input, code read)."""
    names = ["time", "v(vinp)", "v(vinn)", "v(vrefp)", "v(vrefn)", "v(eoc)"] + [f"v(dout{i})" for i in range(10)]
    rows, time = [" ".join(names)], 0.0
    for x, code in frames:
        for eoc in (0, 0, VDD, VDD, VDD, 0):
            bits = [VDD * ((code >> i) & 1) for i in range(10)]
            rows.append(" ".join(f"{value:.9g}" for value in
                                 [time, 0.8 + x / 2, 0.8 - x / 2, 0.8 + VREF / 2, 0.8 - VREF / 2, eoc] + bits))
            time += tick / 4
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(rows) + "\n")


def test_ideal_ten_bit_sine_gives_about_62_db():
    value = model_bench.sndr_db(quantise(model_bench.sine(VREF)), model_bench.SINE_CYCLES)
    assert value == pytest.approx(6.02 * 10 + 1.76 - 0.5, abs=0.5)


def test_half_the_amplitude_loses_6_db():
    full = model_bench.sndr_db(quantise(model_bench.sine(VREF)), model_bench.SINE_CYCLES)
    half = model_bench.sndr_db(quantise(model_bench.sine(VREF, dbfs=-0.5 - 6.02)), model_bench.SINE_CYCLES)
    assert full - half == pytest.approx(6.0, abs=0.7)


def test_a_third_harmonic_counts_as_distortion():
    cycles, points = model_bench.SINE_CYCLES, model_bench.SINE_POINTS
    amplitude = VREF * 10 ** (-0.5 / 20)
    harmonic = [x + amplitude * 10 ** (-50 / 20) * math.sin(2 * math.pi * 3 * cycles * index / points)
                for index, x in enumerate(model_bench.sine(VREF))]
    assert model_bench.sndr_db(quantise(harmonic), cycles) == pytest.approx(50, abs=0.6)


def test_a_dc_offset_does_not_count():
    shifted = [x + 37 * LSB for x in model_bench.sine(VREF, dbfs=-1)]
    plain = model_bench.sndr_db(quantise(model_bench.sine(VREF, dbfs=-1)), model_bench.SINE_CYCLES)
    assert model_bench.sndr_db(quantise(shifted), model_bench.SINE_CYCLES) == pytest.approx(plain, abs=0.5)


@pytest.mark.parametrize("points, cycles", [(4096, 64), (4096, 71), (1000, 67), (4096, 2100)])
def test_a_record_that_is_not_coherent_or_not_the_signal_fails(points, cycles):
    codes = quantise(model_bench.sine(VREF, points=points, cycles=67 if cycles == 71 else cycles % 2048))
    with pytest.raises(MeasureError):
        model_bench.sndr_db(codes, cycles)


@pytest.mark.parametrize("spoil", [-1, 1024, float("nan")])
def test_a_value_that_is_not_a_code_fails(spoil):
    codes = quantise(model_bench.sine(VREF))
    codes[100] = spoil
    with pytest.raises(MeasureError):
        model_bench.sndr_db(codes, model_bench.SINE_CYCLES)


@pytest.mark.parametrize("model_codes, transistor_codes, expected", [
    ([37, 334, 666, 987], [37, 333, 666, 987], 1),
    ([37, 333, 666, 987], [37, 334, 666, 987], 1),
    ([37, 336, 666, 986], [37, 333, 666, 987], 3),
    ([38, 333, 666, 984], [37, 333, 666, 987], 3),
    ([37, 333], [37, 333], 0),
])
def test_agreement_is_the_largest_difference_in_either_order(model_codes, transistor_codes, expected):
    assert model_bench.agreement(model_codes, transistor_codes) == expected
    assert model_bench.agreement(transistor_codes, model_codes) == expected


@pytest.mark.parametrize("model_codes, transistor_codes", [([], []), ([37, 333], [37])])
def test_agreement_needs_a_code_for_every_frame(model_codes, transistor_codes):
    with pytest.raises(MeasureError):
        model_bench.agreement(model_codes, transistor_codes)


def test_frames_sit_at_code_centres():
    for code, common in model_bench.FRAMES:
        x = model_bench.code_centre(code, VREF)
        assert ideal_code(x, VREF) == code
        assert ideal_code(x - 0.45 * LSB, VREF) == code and ideal_code(x + 0.45 * LSB, VREF) == code
        assert 0.7 <= common <= 0.9
    assert {common for _, common in model_bench.FRAMES} >= {0.7, 0.8, 0.9}


def flat_hits(changes=()):
    hits = [1000] * 1024
    hits[0] = hits[-1] = 3000
    for code, value in changes:
        hits[code] = value
    return hits


@pytest.mark.parametrize("changes, expected", [
    ([(100, 1300), (900, 400)], 0.6),
    ([(100, 400), (900, 1300)], 0.6),
    ([(500, 0), (501, 1800)], 1.0),
    ([(500, 1800), (501, 0)], 1.0),
])
def test_worst_dnl_in_either_order(changes, expected):
    assert model_bench.worst_dnl(flat_hits(changes)) == pytest.approx(expected, abs=0.002)


def test_worst_dnl_leaves_out_the_end_codes():
    assert model_bench.worst_dnl(flat_hits()) == pytest.approx(0.0)
    with pytest.raises(MeasureError):
        model_bench.worst_dnl(flat_hits()[:1000])


def finished_frames(folder, pairs):
    done = {}
    for index, pair in enumerate(pairs):
        run = model_bench.model_params.Run(f"frame_{index}", "", folder / f"frame_{index}")
        convert_table(run.folder / "convert.dat", [pair])
        done[run.name] = run
    return done


def test_transistor_codes_in_frame_order(tmp_path):
    shifts = (0, 1, -1, 0, 2, -2)
    pairs = [(model_bench.code_centre(code, VREF), code + shift)
             for (code, _), shift in zip(model_bench.FRAMES, shifts)]
    found = model_bench.transistor_codes(finished_frames(tmp_path, pairs), VDD)
    assert [code for _, code, _ in found] == [5, 256, 383, 511, 702, 1016]
    assert [ideal for _, _, ideal in found] == [5, 255, 384, 511, 700, 1018]
    assert [x for x, _, _ in found] == pytest.approx([x for x, _ in pairs], abs=1e-8)


@pytest.mark.parametrize("shifts, expected", [((0, 0, 3, 0, -1, 0), 3), ((0, -3, 0, 0, 1, 0), 3),
                                              ((0, 0, 0, 0, 0, 0), 0), ((2, 0, 0, 0, 0, -1), 2)])
def test_conversion_error_is_the_largest_distance_in_either_direction(tmp_path, shifts, expected):
    pairs = [(model_bench.code_centre(code, VREF), code + shift)
             for (code, _), shift in zip(model_bench.FRAMES, shifts)]
    found = model_bench.transistor_codes(finished_frames(tmp_path, pairs), VDD)
    assert model_bench.conversion_error(found) == expected


@pytest.mark.parametrize("shifts, expected", [((0, 0, 0, 0, 2, -3), 2), ((3, 0, 0, 0, -1, 0), 1),
                                              ((0, 1, -1, 1, 0, 1), 0)])
def test_startup_error_reads_the_power_up_frame_alone(tmp_path, shifts, expected):
    pairs = [(model_bench.code_centre(code, VREF), code + shift)
             for (code, _), shift in zip(model_bench.FRAMES, shifts)]
    found = model_bench.transistor_codes(finished_frames(tmp_path, pairs), VDD)
    assert model_bench.startup_error(found) == expected


def test_startup_error_needs_every_frame(tmp_path):
    pairs = [(model_bench.code_centre(code, VREF), code) for code, _ in model_bench.FRAMES]
    found = model_bench.transistor_codes(finished_frames(tmp_path, pairs), VDD)
    with pytest.raises(MeasureError):
        model_bench.startup_error(found[:model_bench.POWER_UP_FRAME])
    with pytest.raises(MeasureError):
        model_bench.startup_error([])


def test_conversion_error_needs_frames():
    with pytest.raises(MeasureError):
        model_bench.conversion_error([])


def test_a_missing_frame_fails(tmp_path):
    pairs = [(model_bench.code_centre(code, VREF), code) for code, _ in model_bench.FRAMES]
    done = finished_frames(tmp_path, pairs)
    convert_table(done["frame_0"].folder / "convert.dat", pairs[0:2])
    with pytest.raises(MeasureError):
        model_bench.transistor_codes(done, VDD)


@pytest.mark.parametrize("text", [None, "time v(eoc)\n0 0\n1e-9 x\n", ""])
def test_a_missing_or_garbled_table_fails(tmp_path, text):
    pairs = [(model_bench.code_centre(code, VREF), code) for code, _ in model_bench.FRAMES]
    done = finished_frames(tmp_path, pairs)
    path = done["frame_0"].folder / "convert.dat"
    if text is None:
        path.unlink()
    else:
        path.write_text(text)
    with pytest.raises(MeasureError):
        model_bench.transistor_codes(done, VDD)


def test_frame_decks_take_the_inputs_and_the_supplied_core(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt mdac_core a b\n.ends mdac_core\n")
    planned = model_bench.frame_runs(tmp_path / "header.spice", netlist, tmp_path, VREF)
    assert [run.name for run in planned] == [f"frame_{index}" for index in range(6)]
    deck = planned[2].deck
    assert f".param x={model_bench.code_centre(384, VREF):.9g}" in deck and ".param cm=0.7" in deck
    assert f".param x={model_bench.code_centre(5, VREF):.9g}" in planned[0].deck and ".param cm=0.8" in planned[0].deck
    assert ".subckt adc_top" in deck and ".subckt adc_analog" in deck and ".subckt sequencer" in deck
    assert ".subckt mdac_core" not in deck


def test_one_frame_starts_from_zero_and_the_rest_from_reset(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt mdac_core a b\n.ends mdac_core\n")
    planned = model_bench.frame_runs(tmp_path / "header.spice", netlist, tmp_path, VREF)
    from_zero = [run.name for run in planned if ".param from_zero=1" in run.deck]
    assert from_zero == [f"frame_{model_bench.POWER_UP_FRAME}"]
    power_up = planned[model_bench.POWER_UP_FRAME].deck
    assert ".param supply_start=0" in power_up and ".param reset_release=3u" in power_up
    for run in planned:
        if run.name not in from_zero:
            assert ".param from_zero=0" in run.deck and ".param supply_start={vdd}" in run.deck
