#!/usr/bin/env python3
"""Production trim by code density at the first-cycle transitions."""
import dataclasses
import math
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

from tables import MeasureError  # noqa: E402

CODES = 1024
TRIM_CODES = 64
CENTRE = 32
TRANSITIONS = (383, 639)
WINDOW = 32
MARGIN = 4
HITS_PER_CODE = 1100
REGION = 3
NOMINAL_SPIKE = 0.055
LEVER = 4
MOST_CODES = 10


@dataclasses.dataclass
class Trim:
    code: int
    spikes: tuple
    zero: float
    in_range: bool
    codes: list
    conversions: int


def ramp(transition, vref):
    """Start, stop (differential V) and points of the ramp over one transition's window and margin."""
    lsb = 2 * vref / CODES
    first = transition - WINDOW - MARGIN
    last = transition + WINDOW + MARGIN
    start = (first + 0.25) * lsb - vref
    stop = (last + 1.25) * lsb - vref
    return start, stop, (last - first + 1) * HITS_PER_CODE + 1


def checked(hits, points):
    """HITS as a list of counts, refused unless it is a histogram of POINTS conversions."""
    try:
        counts = [int(value) for value in hits]
        exact = all(count == value for count, value in zip(counts, hits))
    except (TypeError, ValueError):
        raise MeasureError("the device returned no histogram of code counts")
    if len(counts) != CODES:
        raise MeasureError(f"the device returned {len(counts)} code counts, {CODES} expected")
    if not exact or min(counts) < 0:
        raise MeasureError("the device returned counts that are not whole numbers of at least 0")
    if sum(counts) != points:
        raise MeasureError(f"the device counted {sum(counts)} conversions of a {points}-point ramp")
    return counts


def locate(hits, transition):
    """The code of largest |DNL| within the window about TRANSITION, and that DNL."""
    window = range(transition - WINDOW, transition + WINDOW + 1)
    mean = sum(hits[code] for code in window) / len(window)
    if mean <= 0:
        raise MeasureError(f"no conversion landed within {WINDOW} codes of code {transition}")
    code = max(window, key=lambda k: (abs(hits[k] / mean - 1), -k))
    return code, hits[code] / mean - 1


def spike(hits, transition, location):
    """Signed DNL summed over the codes within REGION of LOCATION, each against the mean of
    the rest of the window. The sum catches the whole excess or deficit of the transition, which
    splits between two codes when it falls near a code edge and spreads under noise."""
    region = range(location - REGION, location + REGION + 1)
    rest = [hits[code] for code in range(transition - WINDOW, transition + WINDOW + 1) if code not in region]
    mean = sum(rest) / len(rest)
    if mean <= 0:
        raise MeasureError(f"no conversion landed beside the spike at code {location}")
    return sum(hits[code] / mean - 1 for code in region)


def find(device, vref=0.8, start_code=CENTRE, nominal=NOMINAL_SPIKE, log=print):
    """Trim code that nulls the DNL spikes of both first-cycle transitions.

    DEVICE(code, start, stop, points) sets the trim pins to CODE, converts a linear ramp of
    POINTS inputs from START to STOP (differential V, ends included) and returns the 1024 code
    counts. Each trim code measured takes one ramp per transition over 73 codes at 1100
    conversions a code (80 301 conversions). The spike of a transition is located as the
    largest |DNL| within 32 codes of code 383 or 639, where the ideal transitions fall; comparator
    offsets move it, so it is never read at a fixed code.

    A trim step changes Cs/Cf in every cycle. The first-cycle DAC gain alone would move each spike
    by 256 times the step (0.128 LSB a code), but the later cycles' DAC gain takes nearly all of
    that back and their gain leaves about 0.055 LSB a code (NOMINAL), positive as the code rises.
    From START_CODE the procedure moves by that nominal slope, at least LEVER codes, then follows
    the zero of the sum of both spikes, interpolated between the last two codes measured, until it
    falls within a code of them; the two codes about the zero are then compared. A usual trim
    measures three or four codes, 0.48 to 0.64 million conversions. A null beyond code 0 or 63
    returns that end with in_range false."""
    counts = {}
    locations = {}
    strongest = {}
    conversions = 0

    # Measure both windows at one code
    def measure(code):
        nonlocal conversions
        if code in counts:
            return
        if len(counts) >= MOST_CODES:
            raise MeasureError(f"no null found within {MOST_CODES} trim codes")
        windows = []
        for transition in TRANSITIONS:
            start, stop, points = ramp(transition, vref)
            windows.append(checked(device(code, start, stop, points), points))
            conversions += points
            where, size = locate(windows[-1], transition)
            if abs(size) > strongest.get(transition, -1):
                strongest[transition] = abs(size)
                locations[transition] = where
        counts[code] = windows
        log(f"trim_procedure: code {code:2d} ramped, {conversions} conversions so far")

    # Read both spikes at the strongest locations seen so far
    def spikes(code):
        return tuple(spike(hits, transition, locations[transition])
                     for hits, transition in zip(counts[code], TRANSITIONS))

    def total(code):
        return sum(spikes(code))

    def result(code, zero, in_range):
        found = spikes(code)
        log(f"trim_procedure: code {code} ({code:06b}) spikes {found[0]:+.3f} and {found[1]:+.3f} LSB")
        return Trim(code, found, zero, in_range, sorted(counts), conversions)

    # Measure the start code and one at least LEVER codes towards its null
    code = start_code
    measure(code)
    previous = None
    zero = code - total(code) / (2 * nominal)

    # Follow the zero of the spike sum until it falls between or beside the codes measured
    for _ in range(MOST_CODES):
        following = min(max(round(zero), 0), TRIM_CODES - 1)
        if previous is None and abs(following - code) < LEVER:
            following = min(max(code + (LEVER if zero > code else -LEVER), 0), TRIM_CODES - 1)
        if following == code:
            log(f"trim_procedure: the null lies beyond code {code}")
            return result(code, zero, False)
        previous, code = code, following
        measure(code)
        low, high = sorted((previous, code))
        slope = (total(high) - total(low)) / (high - low)

        # Step by the nominal slope when the sum is flat or falls, from saturated spikes or a reversed trim
        if slope > 0:
            zero = low - total(low) / slope
        else:
            zero = code - total(code) / (2 * nominal)

        log(f"trim_procedure: codes {low} and {high} put the null at code {zero:.2f}")
        if low - 1 <= zero <= high + 1:
            break
    else:
        raise MeasureError(f"no null found after {MOST_CODES} steps")

    # Compare the two codes about the zero
    below = min(max(math.floor(zero), 0), TRIM_CODES - 1)
    above = min(below + 1, TRIM_CODES - 1)
    for candidate in (below, above):
        measure(candidate)
    best = min((below, above), key=lambda candidate: (abs(total(candidate)), candidate))
    return result(best, zero, 0 <= zero <= TRIM_CODES - 1)


def model_device(params, seed, folder):
    """The real-number model as the device, a new noise seed for every ramp."""
    import model

    ramps = []

    def device(code, start, stop, points):
        ramps.append(code)
        run = pathlib.Path(folder).resolve() / f"ramp_{len(ramps):02d}"
        return model.histogram(params, code, start, stop, points, seed + len(ramps), run)

    return device
