#!/usr/bin/env python3
"""Trimmed DNL of one mismatch sample, on the model."""
import math
import os
import pathlib
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "scripts"))

from tables import MeasureError  # noqa: E402
from decks import committed_code, compose, cpu_seconds, measures, run_deck, sign_off_environment, supply  # noqa: E402
import model  # noqa: E402
import model_params  # noqa: E402
import trim_procedure  # noqa: E402

ARRAY = ROOT / "benches" / "yield_array.sp"
COMPARATORS = ROOT / "benches" / "yield_comparators.sp"
CODES = 1024
TRIM_CODES = 64
SPREAD = 4
HITS_PER_CODE = 128
DNL_LIMIT = 0.75

# Nominal stage figures that a sample does not measure: the OTA's DC gain, taken below the
# stability bench's 95.4 dB at tt and 1.8 V to cover 1.62 V; the settling row's error at ss_cold
# (0.0019 LSB of a 1 V step); and the noise budget's input-referred total
OPEN_LOOP_DB = 90.0
SETTLING_ERROR = 3e-6
NOISE_RMS = 120e-6


def trim_codes(code):
    """The committed code and the codes SPREAD either side of it, kept within the trim range."""
    if not 0 <= code < TRIM_CODES:
        raise MeasureError(f"trim code {code} is outside 0 to {TRIM_CODES - 1}")
    return max(code - SPREAD, 0), code, min(code + SPREAD, TRIM_CODES - 1)


def read_array(log):
    """Cs/Cf at the three codes that the array deck printed, each finite and positive."""
    values = measures(log, ["ratio_low", "ratio_mid", "ratio_high"], "the array deck")
    ratios = [values[name] for name in ("ratio_low", "ratio_mid", "ratio_high")]
    if not all(math.isfinite(ratio) and ratio > 0 for ratio in ratios):
        raise MeasureError(f"the array deck printed Cs/Cf of {ratios}")
    return ratios


def read_comparators(log):
    """Upper and lower thresholds (differential V) and the supply that the comparator deck printed."""
    values = measures(log, ["threshold_top", "threshold_bottom"], "the comparator deck")
    top, bottom = values["threshold_top"], values["threshold_bottom"]
    if not (math.isfinite(top) and math.isfinite(bottom) and bottom < top):
        raise MeasureError(f"the comparator deck printed thresholds {top} and {bottom} V")
    return top, bottom, supply(log, "the comparator deck")


def model_parameters(ratios, codes, thresholds, vref):
    """Model parameters from the array's Cs/Cf at three codes (low, committed, high) and the two
    comparator thresholds (differential V). Every cycle uses the one array, so
    G = (1 + Cs/Cf) k and Gd = (Cs/Cf) k in the first and the later cycles alike, where
    k = 1 / (1 + (1 + Cs/Cf) / A0) is the loss of an OTA of DC gain A0 with feedback factor
    Cf / (Cs + Cf). The switches' charge and the reference path, which the gain and DAC decks
    see, are left out."""
    low, code, high = codes
    if not (low <= code <= high and low < high):
        raise MeasureError(f"trim codes {codes} are not in order")
    if not all(math.isfinite(ratio) and ratio > 0 for ratio in ratios):
        raise MeasureError(f"Cs/Cf of {ratios} is not finite and positive")
    # Take one step for both sides at the ends of the trim range
    down = (ratios[1] - ratios[0]) / (code - low) if code > low else (ratios[2] - ratios[1]) / (high - code)
    up = (ratios[2] - ratios[1]) / (high - code) if high > code else down
    if down <= 0 or up <= 0:
        raise MeasureError(f"Cs/Cf does not rise over codes {codes}: {ratios}")
    top, bottom = thresholds
    if not (math.isfinite(top) and math.isfinite(bottom) and bottom < top):
        raise MeasureError(f"the lower threshold {bottom} V is not below the upper {top} V")
    ratio = ratios[1]
    loss = 1 / (1 + (1 + ratio) / 10 ** (OPEN_LOOP_DB / 20))
    return {"vref": vref, "gain_first": (1 + ratio) * loss, "dac_gain_first": ratio * loss,
            "gain_recirculating": (1 + ratio) * loss, "dac_gain_recirculating": ratio * loss,
            "trim_code": code, "trim_step_down": down * loss, "trim_step_up": up * loss, "threshold_top": top, "threshold_bottom": bottom,
            "settling_error": SETTLING_ERROR, "noise_rms": NOISE_RMS}


def full_scale(vref):
    """Start, stop (differential V) and points of a ramp two codes beyond either end of the range."""
    lsb = 2 * vref / CODES
    return -vref - 2 * lsb, vref + 2 * lsb, (CODES + 4) * HITS_PER_CODE + 1


def code_density(hits, first=1, last=CODES - 2):
    """DNL (LSB) of codes FIRST to LAST of a uniform ramp and the codes among them with no hit.
    The end codes are open to one side, so they are left out by default."""
    if not isinstance(hits, (list, tuple)) or len(hits) != CODES or any(
            not isinstance(count, int) or count < 0 for count in hits):
        raise MeasureError(f"a histogram of {CODES} counts of at least 0 was expected")
    dnl, _ = model.dnl_inl(hits, first, last)
    missing = [code for code in range(first, last + 1) if hits[code] == 0]
    return dnl, missing


def judge(dnl, missing):
    """1 when every |DNL| is at most DNL_LIMIT and no code is missing, else 0; and the largest |DNL|."""
    if not dnl:
        raise MeasureError("no DNL to judge")
    largest = max(abs(value) for value in dnl)
    return int(largest <= DNL_LIMIT and not missing), largest


def sample_seed():
    """The noise seed of this mismatch sample."""
    try:
        return int(os.environ["SIGNOFF_SEED"])
    except (KeyError, ValueError):
        raise MeasureError("SIGNOFF_SEED is not set to a number: run through signoff")


def main():
    try:
        header, netlist, folder = sign_off_environment()
        seed = sample_seed()
        vref = model_params.corner_vref(header)
        codes = trim_codes(committed_code())

        # read the array and both thresholds under this sample's mismatch
        names = dict(zip(("code_low", "code_mid", "code_high"), codes))
        array = run_deck(compose(ARRAY, header, netlist, params=names), folder / "array", "array")
        ratios = read_array(array)
        print(f"yield: Cs/Cf {ratios[1]:.6f} at code {codes[1]}", flush=True)
        comparators = run_deck(compose(COMPARATORS, header, netlist), folder / "comparators", "comparators")
        top, bottom, supply_v = read_comparators(comparators)
        print(f"yield: thresholds {top * 1000:.2f} and {bottom * 1000:.2f} mV", flush=True)

        # trim the model by the tester's procedure
        params = model_parameters(ratios, codes, (top, bottom), vref)
        model.write_params(folder / "yield.params", params, [
            f"Cs/Cf of this mismatch sample at codes {codes}, OTA DC gain {OPEN_LOOP_DB:.0f} dB",
            "settling_error and noise_rms are nominal, not measured per sample"])
        found = trim_procedure.find(trim_procedure.model_device(params, seed, folder / "trim"), vref,
                                    log=lambda line: print(line, flush=True))

        # convert a full-scale ramp at the code found
        start, stop, points = full_scale(vref)
        hits = model.histogram(params, found.code, start, stop, points, seed, (folder / "full_scale").resolve())
        dnl, missing = code_density(hits)
        passed, largest = judge(dnl, missing)
    except (MeasureError, OSError, subprocess.TimeoutExpired) as error:
        print(f"yield: {error}", file=sys.stderr)
        return 1

    worst = max(range(len(dnl)), key=lambda index: abs(dnl[index])) + 1
    print(f"yield: largest |DNL| at code {worst}, {len(missing)} missing codes", flush=True)
    print(f"dnl_pass = {passed}")
    print(f"dnl_lsb = {largest:.4f}")
    print(f"missing_codes = {len(missing)}")
    print(f"code_found = {found.code}")
    print(f"cs_cf_ratio = {ratios[1]:.6f}")
    print(f"threshold_top_mv = {top * 1000:.3f}")
    print(f"threshold_bottom_mv = {bottom * 1000:.3f}")
    print(f"supply_v = {supply_v:.4f}")
    print(f"cpu_s = {cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
