#!/usr/bin/env python3
"""Trim code search on the gain bench."""
import argparse
import pathlib
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

from residue import gain, read_rows  # noqa: E402
from tables import MeasureError  # noqa: E402
from decks import compose, run_deck, sign_off_environment, supply  # noqa: E402

BITS = 6
DECK = ROOT / "benches" / "gain.sp"


def gain_deck(header, netlist, code):
    """The gain deck on the sign-off's header and netlist, at trim code CODE."""
    return compose(DECK, header, netlist, code)


def simulate(code, header, netlist, folder):
    """Run the gain deck at CODE and return the first-cycle gain."""
    run = folder / f"code_{code:02d}"
    log = run_deck(gain_deck(header, netlist, code), run)
    value, _ = gain(read_rows(str(run / "gain.dat"), ["xp", "xn", "rp", "rn"]))
    if code == 2 ** (BITS - 1):
        print(f"supply_v = {supply(log, 'the gain deck'):.4f}", flush=True)
    return value


def search(measure):
    """Successive approximation for the largest code whose gain is at most 2, then the
    nearer of it and the next code. MEASURE maps a code to its gain."""
    gains = {}

    def at(code):
        if code not in gains:
            gains[code] = measure(code)
            print(f"trim_search: code {code:2d} gain {gains[code]:.6f}", flush=True)
        return gains[code]

    code = 0
    for bit in reversed(range(BITS)):
        trial = code | (1 << bit)
        if at(trial) <= 2:
            code = trial
    if code == 0 and at(0) > 2:
        raise MeasureError("the gain exceeds 2 at the lowest code")
    if code == 2**BITS - 1:
        raise MeasureError("the gain stays below 2 at the highest code")
    if abs(at(code + 1) / 2 - 1) < abs(at(code) / 2 - 1):
        code += 1
    return code, gains[code]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.parse_args(argv)
    try:
        header, netlist, folder = sign_off_environment()
        code, value = search(lambda trial: simulate(trial, header, netlist, folder))
    except (MeasureError, OSError, subprocess.TimeoutExpired) as error:
        print(f"trim_search: {error}", file=sys.stderr)
        return 1
    print(f"trim_code = {code}")
    print(f"trim_gain = {value:.6f}")
    print(f"trim_error_pct = {abs(value / 2 - 1) * 100:.5f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
