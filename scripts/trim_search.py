#!/usr/bin/env python3
"""Trim code search on the gain bench."""
import argparse
import datetime
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

from residue import gain, read_rows  # noqa: E402
from tables import MeasureError  # noqa: E402
from decks import CODE_FILE, CODE_LINE, compose, run_deck, sign_off_environment, supply  # noqa: E402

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


def record(log_path, code_file=CODE_FILE):
    """Write the code that a search printed into the committed trim code file."""
    found = re.findall(r"^trim_code = (\d+)$", pathlib.Path(log_path).read_text(), re.MULTILINE)
    if len(found) != 1:
        raise MeasureError(f"{log_path} does not print exactly one trim_code")
    code_file = pathlib.Path(code_file)
    text = code_file.read_text()
    if len(CODE_LINE.findall(text)) != 1:
        raise MeasureError(f"{code_file} does not hold exactly one trim_code line")
    stamp = datetime.date.today().isoformat()
    text = re.sub(r"^\* Set the production trim.*$", f"* Set the production trim, found by make trim-search on {stamp}",
                  text, count=1, flags=re.MULTILINE)
    code_file.write_text(CODE_LINE.sub(f".param trim_code = {found[0]}", text))
    print(f"trim_search: {code_file.name} now holds code {int(found[0]):06b}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--record", metavar="LOG", help="write the code printed in LOG into spice/trim_code.spice")
    args = parser.parse_args(argv)
    try:
        if args.record:
            record(args.record)
            return 0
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
