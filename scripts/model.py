#!/usr/bin/env python3
"""Driver of the real-number converter model."""
import math
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

from tables import MeasureError  # noqa: E402

CODES = 1024
RAMP = ROOT / "build" / "verilator" / "model_ramp"
RAMP_ICARUS = ROOT / "build" / "model_ramp.vvp"
CONVERT = ROOT / "build" / "model_convert.vvp"
KEYS = ("vref", "gain_first", "dac_gain_first", "gain_recirculating", "dac_gain_recirculating", "trim_code",
        "trim_step_down", "trim_step_up", "threshold_top", "threshold_bottom", "settling_error", "noise_rms")
NUMBER = re.compile(r"^[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?$")


def ideal_params(vref=0.8):
    """Parameters of an ideal stage at the untrimmed centre code."""
    return {"vref": vref, "gain_first": 2.0, "dac_gain_first": 1.0, "gain_recirculating": 2.0,
            "dac_gain_recirculating": 1.0, "trim_code": 32, "trim_step_down": 0.0005,
            "trim_step_up": 0.0005,
            "threshold_top": vref / 4, "threshold_bottom": -vref / 4, "settling_error": 0.0, "noise_rms": 0.0}


def check_params(params):
    """Every key once, each a finite number, the trim code an integer of six bits."""
    missing = [key for key in KEYS if key not in params]
    unknown = [key for key in params if key not in KEYS]
    if missing or unknown:
        raise MeasureError(f"model parameters: missing {missing}, unknown {unknown}")
    for key in KEYS:
        if not isinstance(params[key], (int, float)) or not math.isfinite(params[key]):
            raise MeasureError(f"model parameter {key} = {params[key]!r} is not a finite number")
    if params["trim_code"] != int(params["trim_code"]) or not 0 <= params["trim_code"] <= 63:
        raise MeasureError(f"model parameter trim_code = {params['trim_code']} is not a code of 0 to 63")
    if params["vref"] <= 0 or params["noise_rms"] < 0:
        raise MeasureError("model parameters: vref must be positive and noise_rms not negative")
    return params


def read_params(path):
    """Parameters from a file of 'name = value' lines; '#' starts a comment."""
    params = {}
    try:
        lines = pathlib.Path(path).read_text().splitlines()
    except OSError as error:
        raise MeasureError(f"cannot read model parameters: {error}")
    for number, line in enumerate(lines, start=1):
        text = line.split("#", 1)[0].strip()
        if not text:
            continue
        words = text.split()
        if len(words) != 3 or words[1] != "=" or not NUMBER.match(words[2]):
            raise MeasureError(f"{path}:{number}: not a 'name = number' line: {line}")
        if words[0] in params:
            raise MeasureError(f"{path}:{number}: {words[0]} given twice")
        params[words[0]] = float(words[2])
    params = check_params(params)
    params["trim_code"] = int(params["trim_code"])
    return params


def write_params(path, params, notes=()):
    """Write the parameters, with comment lines NOTES at the top."""
    check_params(params)
    lines = [f"# {note}" for note in notes]
    for key in KEYS:
        value = int(params[key]) if key == "trim_code" else repr(float(params[key]))
        lines.append(f"{key} = {value}")
    pathlib.Path(path).write_text("\n".join(lines) + "\n")
    return pathlib.Path(path)


def params_file(params, folder):
    """A parameter file for PARAMS, a dict or a path."""
    if isinstance(params, dict):
        return write_params(pathlib.Path(folder).resolve() / "model.params", params)
    read_params(params)
    return pathlib.Path(params).resolve()


def run(command, folder, image):
    """Run one model image; any failure is an error."""
    if not pathlib.Path(image).exists():
        raise MeasureError(f"{image} is missing: run make model")
    result = subprocess.run([str(part) for part in command], cwd=folder, capture_output=True, text=True,
                            timeout=600)
    if result.returncode != 0 or re.search(r"FATAL|%Fatal|%Error|ERROR", result.stdout + result.stderr):
        raise MeasureError(f"{pathlib.Path(image).name} failed: {(result.stdout + result.stderr).strip()[-400:]}")
    return result.stdout


def histogram(params, trim, start, stop, points, seed, folder, test=False, icarus=False):
    """Hits of every code over a linear ramp of POINTS conversions from START to STOP (V)."""
    folder = pathlib.Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    path = params_file(params, folder)
    out = folder / "hits.txt"
    out.unlink(missing_ok=True)
    image = RAMP_ICARUS if icarus else RAMP
    command = (["vvp", "-n", image] if icarus else [image]) + [
        f"+params={path}", f"+out={out}", f"+trim={int(trim)}", f"+points={int(points)}",
        f"+start={start!r}", f"+stop={stop!r}", f"+seed={int(seed)}", f"+test={int(bool(test))}"]
    run(command, folder, image)
    hits = [None] * CODES
    for line in out.read_text().splitlines():
        words = line.split()
        if len(words) != 2 or not all(word.isdigit() for word in words) or int(words[0]) >= CODES:
            raise MeasureError(f"{out}: not a 'code hits' line: {line}")
        hits[int(words[0])] = int(words[1])
    if None in hits or sum(hits) != points:
        raise MeasureError(f"{out}: {sum(h or 0 for h in hits)} hits over {CODES - hits.count(None)} codes, "
                           f"{points} expected over {CODES}")
    return hits


def transfer(params, trim, start, stop, points, folder):
    """First-cycle digit and residue (V) of a ramp, as (x, digit, residue) rows, without noise."""
    folder = pathlib.Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    quiet = dict(read_params(params) if not isinstance(params, dict) else params, noise_rms=0.0)
    path, out = params_file(quiet, folder), folder / "transfer.txt"
    out.unlink(missing_ok=True)
    run([RAMP, f"+params={path}", f"+out={folder / 'hits.txt'}", f"+trim={int(trim)}", f"+points={int(points)}",
         f"+start={start!r}", f"+stop={stop!r}", "+seed=1", "+test=0", f"+transfer={out}"], folder, RAMP)
    rows = []
    for line in out.read_text().splitlines():
        words = line.split()
        try:
            rows.append((float(words[0]), int(words[1]), float(words[2])))
        except (IndexError, ValueError):
            raise MeasureError(f"{out}: not an 'x digit residue' line: {line}")
    if len(rows) != points:
        raise MeasureError(f"{out}: {len(rows)} rows for {points} points")
    return rows


def convert(params, trim, inputs, seed, folder, test=False):
    """Codes of the clocked model (the sequencer included), one DC input (V) a frame."""
    folder = pathlib.Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    path = params_file(params, folder)
    source, out = folder / "inputs.txt", folder / "codes.txt"
    source.write_text("".join(f"{float(x)!r}\n" for x in inputs))
    out.unlink(missing_ok=True)
    run(["vvp", "-n", CONVERT, f"+params={path}", f"+inputs={source}", f"+out={out}", f"+trim={int(trim)}",
         f"+test={int(bool(test))}", f"+seed={int(seed)}"], folder, CONVERT)
    words = out.read_text().split()
    if len(words) != len(inputs) or not all(word.isdigit() for word in words):
        raise MeasureError(f"{out}: {len(words)} codes for {len(inputs)} inputs")
    return [int(word) for word in words]


def dnl_inl(hits, first, last):
    """DNL and INL (LSB) of codes FIRST to LAST from a ramp of uniform density over them.
    INL is taken at each code's lower transition, from the first code's."""
    if not 0 <= first < last < len(hits):
        raise MeasureError(f"codes {first} to {last} are not a range of the histogram")
    window = hits[first:last + 1]
    mean = sum(window) / len(window)
    if mean <= 0:
        raise MeasureError(f"no hits on codes {first} to {last}")
    dnl = [count / mean - 1 for count in window]
    inl, total = [], 0.0
    for value in dnl:
        inl.append(total)
        total += value
    return dnl, inl
