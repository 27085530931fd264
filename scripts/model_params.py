"""Model parameters from the block benches."""
import concurrent.futures
import math
import pathlib
import re
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "scripts"))

import model  # noqa: E402
from residue import gain, read_rows, recirculating_gain  # noqa: E402
from tables import MeasureError, column, read_columns  # noqa: E402
from decks import committed_code, compose, measures, run_deck  # noqa: E402

PARTS = ("gain", "thresholds", "settling", "noise")
HIGHEST_CODE = 63
BENCHES = ROOT / "benches"
NOISE_NOTE = ("noise_rms is an estimate from .noise, since ngspice has no periodic noise analysis: the charge "
              "that the S1 freeze leaves on Cs and Cf, and the residue noise of A1 (OTA, DAC switches and "
              "references) referred to the input by the first-cycle gain; the noise of later cycles is not included")


class Run:
    """One deck of a command bench, composed and waiting to run in its own folder."""

    def __init__(self, name, deck, folder):
        self.name, self.deck, self.folder = name, deck, pathlib.Path(folder)
        self.log = None


def corner_vref(header):
    """The reference that the sign-off header sets."""
    found = re.findall(r"^\.param\s+vref\s*=\s*(\S+)\s*$", pathlib.Path(header).read_text(), re.MULTILINE)
    if len(found) != 1:
        raise MeasureError(f"{header} sets vref {len(found)} times, once expected")
    try:
        return float(found[0])
    except ValueError:
        raise MeasureError(f"{header} sets vref = {found[0]}, not a number")


def neighbours(code):
    """The trim codes either side of CODE, one side only at the ends of the range."""
    if not 0 <= code <= HIGHEST_CODE:
        raise MeasureError(f"trim code {code} is outside 0 to {HIGHEST_CODE}")
    return max(code - 1, 0), min(code + 1, HIGHEST_CODE)


def check_parts(parts):
    unknown = [part for part in parts if part not in PARTS]
    if unknown or not parts:
        raise MeasureError(f"parts {list(parts)}: each must be one of {', '.join(PARTS)}")
    return tuple(part for part in PARTS if part in parts)


def runs(parts, header, netlist, folder, code=None):
    """The decks that PARTS need, on the sign-off's header and netlist, at trim code CODE
    (default: the committed code), each in a folder of its own under FOLDER. PARTS is any of:
      gain        benches/gain.sp at the trim code and its two neighbours, and benches/model_dac.sp:
                  gain_first, gain_recirculating, both trim steps, both DAC gains and vref as the
                  pins carry it
      thresholds  benches/comparator.sp at nominal devices: threshold_top, threshold_bottom
      settling    benches/model_settling.sp, the first-cycle steps of benches/settling.sp with
                  digit 2 and 0: settling_error
      noise       benches/model_noise.sp: noise_rms, an estimate from .noise
    Run them with execute, and turn the finished runs into parameters with parameters."""
    parts = check_parts(parts)
    code = committed_code() if code is None else code
    folder = pathlib.Path(folder)
    planned = []

    # List the longest first, so that a pool finishes them together
    if "settling" in parts:
        planned.append(Run("settling", compose(BENCHES / "model_settling.sp", header, netlist, code),
                           folder / "settling"))
    if "gain" in parts:
        for trial in sorted({code, *neighbours(code)}):
            planned.append(Run(f"gain_{trial:02d}", compose(BENCHES / "gain.sp", header, netlist, trial),
                               folder / f"gain_{trial:02d}"))
        planned.append(Run("dac", compose(BENCHES / "model_dac.sp", header, netlist, code), folder / "dac"))
    if "noise" in parts:
        planned.append(Run("noise", compose(BENCHES / "model_noise.sp", header, netlist, code), folder / "noise"))
    if "thresholds" in parts:
        planned.append(Run("comparator", compose(BENCHES / "comparator.sp", header, netlist), folder / "comparator"))
    return planned


def execute(planned, workers=1, timeout=3600):
    """Run every deck, WORKERS at a time in the order given; any failed run is an error,
    reported once all have ended."""
    failures = []

    def one(run):
        start = time.time()
        try:
            run.log = run_deck(run.deck, run.folder, "run", timeout=timeout)
        except MeasureError as error:
            failures.append(f"{run.name}: {error}")
            print(f"model_params: {run.name} failed after {time.time() - start:.0f} s", flush=True)
            return
        print(f"model_params: {run.name} done in {time.time() - start:.0f} s", flush=True)

    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        for outcome in [pool.submit(one, run) for run in planned]:
            outcome.result()
    if failures:
        raise MeasureError("; ".join(failures))
    return {run.name: run for run in planned}


def trim_steps(gains, code):
    """Change of gain per code below and above CODE, from a {code: gain} map of CODE and its
    neighbours. At the end of the range the one step found serves both sides."""
    if code not in gains or len(gains) < 2:
        raise MeasureError(f"the trim steps need the gain at code {code} and at a neighbour")
    below, above = [c for c in gains if c < code], [c for c in gains if c > code]
    steps = [(gains[code] - gains[max(below)]) / (code - max(below)) if below else None,
             (gains[min(above)] - gains[code]) / (min(above) - code) if above else None]
    down, up = steps[0] if steps[0] is not None else steps[1], steps[1] if steps[1] is not None else steps[0]
    if down <= 0 or up <= 0:
        raise MeasureError(f"the gain falls as the trim code rises (steps {down:.3g} and {up:.3g})")
    return down, up


def dac_gains(row, gain_first, gain_again):
    """First-cycle and recirculating DAC gains from the DAC deck's row: digit 2 on input xp,
    digit 0 on xn, each residue r amplified again to q, against the pins' reference vr."""
    if row["vr"] <= 0:
        raise MeasureError(f"reference {row['vr']} V")
    if row["xp"] <= row["xn"]:
        raise MeasureError(f"the DAC deck's inputs {row['xp']} and {row['xn']} V are not in order")
    first = (gain_first * (row["xp"] - row["xn"]) - (row["rp"] - row["rn"])) / (2 * row["vr"])
    again = (gain_again * (row["rp"] - row["rn"]) - (row["qp"] - row["qn"])) / (2 * row["vr"])
    return first, again


def thresholds(offset_top_mv, offset_bottom_mv, vref):
    """Comparator thresholds (differential V) from their offsets about +vref/4 and -vref/4."""
    return vref / 4 + offset_top_mv / 1000, -vref / 4 + offset_bottom_mv / 1000


def settling_fraction(rows, cases=2):
    """Largest part of an amplification step left 250 ns into the phase, signed (positive when the
    residue lags), from the settling deck's rows of what is left (uV) and the whole step (mV)."""
    if len(rows) != cases:
        raise MeasureError(f"{len(rows)} settling cases, {cases} expected")
    fractions = []
    for row in rows:
        if abs(row["step_mv"]) < 50:
            raise MeasureError(f"a settling step of {row['step_mv']} mV is too small to scale")
        fractions.append(row["left_uv"] * 1e-6 / (row["step_mv"] * 1e-3))

    # Add zero to turn a settled -0.0 into 0.0
    return max(fractions, key=abs) + 0.0


def sampling_noise(frequency, density):
    """Integrated noise (V rms) of the sampled charge from its spectrum (V/sqrt(Hz)), taken as one pole:
    the low-frequency density times sqrt(pi/2 f3), with f3 the first -3 dB frequency.

    The probe leaves out the summing node's parasitic capacitance, so above the sampling pole it
    reads switch and OTA noise coupled through those parasitics, which the frozen charge does not
    hold. Integrating the probe to the end would count that as well."""
    if len(frequency) != len(density) or len(frequency) < 2:
        raise MeasureError(f"a spectrum of {len(frequency)} frequencies and {len(density)} densities")
    if any(not math.isfinite(value) or value <= 0 for value in frequency + density):
        raise MeasureError("the noise spectrum holds a value that is not finite and positive")
    if any(high <= low for low, high in zip(frequency, frequency[1:])):
        raise MeasureError("the noise spectrum's frequencies do not rise")
    level = density[0] / math.sqrt(2)
    for index in range(1, len(density)):
        if density[index] <= level:
            low, high = density[index - 1], density[index]
            share = math.log(low / level) / math.log(low / high)
            corner = frequency[index - 1] * (frequency[index] / frequency[index - 1]) ** share
            return density[0] * math.sqrt(math.pi / 2 * corner)
    raise MeasureError(f"the sampled noise does not fall by 3 dB up to {frequency[-1]:.3g} Hz")


def noise_total(sampling_v, amplifier_v, gain_first):
    """Input-referred noise (V rms) of the sampled charge and the OTA's residue noise."""
    if not all(math.isfinite(value) and value > 0 for value in (sampling_v, amplifier_v)):
        raise MeasureError(f"noise of {sampling_v} and {amplifier_v} V is not finite and positive")
    if gain_first <= 0:
        raise MeasureError(f"gain {gain_first}")
    return math.hypot(sampling_v, amplifier_v / gain_first)


def parameters(done, parts, vref, code=None):
    """The model's parameters from the finished runs DONE ({name: Run}); the parts not in PARTS
    stay ideal. Returns the parameters and the notes for the parameter file."""
    parts = check_parts(parts)
    code = committed_code() if code is None else code
    params = model.ideal_params(vref)
    notes = [f"measured: {', '.join(parts)}; ideal: {', '.join(p for p in PARTS if p not in parts) or 'none'}"]

    if "gain" in parts:
        gains = {}
        for trial in sorted({code, *neighbours(code)}):
            rows = read_rows(str(done[f"gain_{trial:02d}"].folder / "gain.dat"), ["xp", "xn", "rp", "rn", "qp", "qn"])
            gains[trial] = gain(rows)[0]
            if trial == code:
                params["gain_first"] = gains[trial]
                params["gain_recirculating"] = recirculating_gain(rows)[0]
        params["trim_code"] = code
        params["trim_step_down"], params["trim_step_up"] = trim_steps(gains, code)
        row = read_rows(str(done["dac"].folder / "dac.dat"), ["xp", "xn", "rp", "rn", "qp", "qn", "vr"])
        if len(row) != 1:
            raise MeasureError(f"{done['dac'].folder / 'dac.dat'} holds {len(row)} rows, one expected")
        params["vref"] = row[0]["vr"]
        params["dac_gain_first"], params["dac_gain_recirculating"] = dac_gains(
            row[0], params["gain_first"], params["gain_recirculating"])
        notes.append("gains at the committed trim code, the trim steps to each neighbour; vref is the reference "
                     "that the pins carry, against which the DAC gains were measured")

    if "thresholds" in parts:
        offsets = measures(done["comparator"].log, ["offset_top_mv", "offset_bottom_mv"], "the comparator deck")
        params["threshold_top"], params["threshold_bottom"] = thresholds(
            offsets["offset_top_mv"], offsets["offset_bottom_mv"], vref)
        notes.append("thresholds at input common mode VCM, nominal devices")

    if "settling" in parts:
        rows = read_rows(str(done["settling"].folder / "model_settling.dat"), ["left_uv", "step_mv"])
        params["settling_error"] = settling_fraction(rows)

    if "noise" in parts:
        spectrum = read_columns(str(done["noise"].folder / "sampling.dat"), least=2)
        sampling = sampling_noise(column(spectrum, "frequency"), column(spectrum, "onoise_spectrum"))
        amplifier = measures(done["noise"].log, ["amplifier_noise_uv"], "the noise deck")["amplifier_noise_uv"]
        params["noise_rms"] = noise_total(sampling, amplifier * 1e-6, params["gain_first"])
        print(f"model_params: sampling noise {sampling * 1e6:.1f} uV, OTA noise at the residue {amplifier:.1f} uV",
              flush=True)
        notes.append(NOISE_NOTE)
    return model.check_params(params), notes
