#!/usr/bin/env python3
"""Model bench: parameters, agreement with the transistors, SNDR and DNL."""
import math
import pathlib
import sys
import time

import numpy

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "scripts"))

import model  # noqa: E402
import model_params  # noqa: E402
from code_error import conversions  # noqa: E402
from decks import committed_code, compose, cpu_seconds, sign_off_environment, supply  # noqa: E402
from tables import MeasureError, logic_supply, read_columns  # noqa: E402

BITS = 10
CODES = 2**BITS
UNTRIMMED = 0b100000
SEED = 1

# The whole-circuit inputs: code centres over full scale, at input common modes VCM and VCM +- 0.1 V
FRAMES = [(5, 0.8), (255, 0.9), (384, 0.7), (511, 0.8), (700, 0.9), (1018, 0.7)]

# Start one frame from 0 V on every node as the supply ramps up, the others from reset
POWER_UP_FRAME = 4
FROM_RESET = {"supply_start": "{vdd}", "supply_ramp": "1n", "reset_release": "0.5u", "from_zero": 0}
FROM_ZERO = {"supply_start": 0, "supply_ramp": "2u", "reset_release": "3u", "from_zero": 1}

SINE_POINTS = 4096
SINE_CYCLES = 67
SINE_DBFS = -0.5
RAMP_POINTS = 2**22
RAMP_MARGIN = 4
WORKERS = 3


def code_centre(code, vref):
    """Differential input at the middle of CODE."""
    return (code + 0.75) * 2 * vref / CODES - vref


def frame_params(index, vref):
    """The input and the start of frame INDEX, as .param values of benches/model_convert.sp."""
    code, common = FRAMES[index]
    start = FROM_ZERO if index == POWER_UP_FRAME else FROM_RESET
    return dict({"x": f"{code_centre(code, vref):.9g}", "cm": common}, **start)


def frame_runs(header, netlist, folder, vref):
    """One transistor deck a frame."""
    planned = []
    for index in range(len(FRAMES)):
        deck = compose(ROOT / "benches" / "model_convert.sp", header, netlist, params=frame_params(index, vref))
        planned.append(model_params.Run(f"frame_{index}", deck, folder / f"frame_{index}"))
    return planned


def transistor_codes(done, vdd):
    """(x, code, ideal code) of every frame, in the order of FRAMES."""
    found = []
    for index in range(len(FRAMES)):
        run = done[f"frame_{index}"]
        conversions_found = conversions(read_columns(str(run.folder / "convert.dat"), least=2), vdd)
        if len(conversions_found) != 1:
            raise MeasureError(f"{run.name}: {len(conversions_found)} conversions, 1 expected")
        _, x, code, ideal = conversions_found[0]
        found.append((x, code, ideal))
    return found


def conversion_error(found):
    """Largest distance of a transistor code from its ideal code."""
    if not found:
        raise MeasureError("no transistor frames")
    return max(abs(code - ideal) for _, code, ideal in found)


def startup_error(found):
    """Distance of the power-up frame's code from its ideal code."""
    if len(found) != len(FRAMES):
        raise MeasureError(f"{len(found)} transistor frames, {len(FRAMES)} expected")
    _, code, ideal = found[POWER_UP_FRAME]
    return abs(code - ideal)


def agreement(model_codes, transistor_codes):
    """Largest code difference between the model and the transistors."""
    if len(model_codes) != len(transistor_codes) or not model_codes:
        raise MeasureError(f"{len(model_codes)} model codes for {len(transistor_codes)} transistor codes")
    return max(abs(first - second) for first, second in zip(model_codes, transistor_codes))


def sine(vref, points=SINE_POINTS, cycles=SINE_CYCLES, dbfs=SINE_DBFS):
    """A coherent sine about 0 V, DBFS below the peak of full scale, vref."""
    amplitude = vref * 10 ** (dbfs / 20)
    return [amplitude * math.sin(2 * math.pi * cycles * index / points) for index in range(points)]


def sndr_db(codes, cycles):
    """SNDR of a coherent record: the signal bin against every other bin up to Nyquist, DC left out."""
    points = len(codes)
    if points < 1024 or points % 2:
        raise MeasureError(f"a record of {points} codes; an even 1024 or more needed")
    if not 0 < cycles < points // 2 or math.gcd(cycles, points) != 1:
        raise MeasureError(f"{cycles} cycles in {points} points is not coherent")
    values = numpy.asarray(codes, dtype=float)
    if not numpy.all(numpy.isfinite(values)) or values.min() < 0 or values.max() > CODES - 1:
        raise MeasureError("the record holds a value that is not a code")
    power = numpy.abs(numpy.fft.rfft(values - values.mean())[:points // 2]) ** 2
    if numpy.argmax(power[1:]) + 1 != cycles:
        raise MeasureError(f"the largest bin is {numpy.argmax(power[1:]) + 1}, not the signal's {cycles}")
    rest = power[1:].sum() - power[cycles]
    if rest <= 0:
        raise MeasureError("the record holds no noise or distortion at all")
    return 10 * math.log10(power[cycles] / rest)


def worst_dnl(hits):
    """Largest |DNL| (LSB) over the inner codes of a ramp; a missing code counts as -1."""
    if len(hits) != CODES:
        raise MeasureError(f"{len(hits)} codes in the histogram, {CODES} expected")
    dnl, _ = model.dnl_inl(hits, 1, CODES - 2)
    return max(abs(value) for value in dnl)


def main():
    start = time.time()
    try:
        header, netlist, folder = sign_off_environment()
        folder = folder.resolve()
        vref = model_params.corner_vref(header)
        vdd = logic_supply(None)
        code = committed_code()

        # Run the transistor frames, then the block benches
        # The frames are independent decks, so three run at once
        planned = frame_runs(header, netlist, folder, vref) + model_params.runs(model_params.PARTS, header, netlist,
                                                                                 folder, code)
        print(f"model: {len(planned)} decks, {WORKERS} at a time, trim code {code:06b}", flush=True)
        done = model_params.execute(planned, workers=WORKERS)
        params, notes = model_params.parameters(done, model_params.PARTS, vref, code)
        model.write_params(folder / "model.params", params, notes)
        supply_v = supply(done["frame_0"].log, "the transistor frames")

        # Convert the frames' inputs on the model, quiet because transient devices are silent
        found = transistor_codes(done, vdd)
        worst = conversion_error(found)
        startup = startup_error(found)
        quiet = dict(params, noise_rms=0.0)
        codes = model.convert(quiet, code, [x for x, _, _ in found], SEED, folder / "agreement")
        agree = agreement(codes, [value for _, value, _ in found])

        # Convert a sine at the committed code and a ramp at the untrimmed code, with noise
        record = model.convert(params, code, sine(vref), SEED, folder / "sine")
        sndr = sndr_db(record, SINE_CYCLES)
        lsb = 2 * vref / CODES
        hits = model.histogram(params, UNTRIMMED, -vref - RAMP_MARGIN * lsb, vref + RAMP_MARGIN * lsb, RAMP_POINTS,
                               SEED, folder / "ramp")
        dnl = worst_dnl(hits)
    except (MeasureError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    # Report the pairs, the parameters and the figures
    for index, ((x, transistor, ideal), (_, common), value) in enumerate(zip(found, FRAMES, codes)):
        origin = "from 0 V" if index == POWER_UP_FRAME else "from reset"
        print(f"model: frame {index} {origin}, x {x * 1e3:+.3f} mV at common mode {common} V: "
              f"transistors {transistor}, ideal {ideal}, model {value}", flush=True)
        print(f"frame{index}_transistor_code = {transistor}")
        print(f"frame{index}_model_code = {value}")
    for note in notes:
        print(f"model: {note}")
    print(f"supply_v = {supply_v:.4f}")
    print(f"vref_v = {params['vref']:.6f}")
    print(f"gain_first = {params['gain_first']:.6f}")
    print(f"dac_gain_first = {params['dac_gain_first']:.6f}")
    print(f"gain_recirculating = {params['gain_recirculating']:.6f}")
    print(f"dac_gain_recirculating = {params['dac_gain_recirculating']:.6f}")
    print(f"trim_step_down = {params['trim_step_down']:.3e}")
    print(f"trim_step_up = {params['trim_step_up']:.3e}")
    print(f"threshold_top_mv = {params['threshold_top'] * 1e3:.3f}")
    print(f"threshold_bottom_mv = {params['threshold_bottom'] * 1e3:.3f}")
    print(f"settling_error = {params['settling_error']:.3e}")
    print(f"noise_uv = {params['noise_rms'] * 1e6:.1f}")
    print(f"conversion_error_lsb = {worst}")
    print(f"startup_error_lsb = {startup}")
    print(f"agree_lsb = {agree}")
    print(f"sndr_db = {sndr:.2f}")
    print(f"dnl_untrimmed_lsb = {dnl:.3f}")
    print(f"model: {time.time() - start:.0f} s of wall time", flush=True)
    print(f"cpu_s = {cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
