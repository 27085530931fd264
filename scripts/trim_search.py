#!/usr/bin/env python3
"""Trim code search on the gain bench."""
import argparse
import datetime
import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

from residue import gain, read_rows  # noqa: E402
from tables import MeasureError  # noqa: E402

BITS = 6
DECK = ROOT / "benches" / "gain.sp"
CODE_FILE = ROOT / "spice" / "trim_code.spice"
CODE_LINE = re.compile(r"^\.param trim_code = \d+$", re.MULTILINE)
INCLUDE = re.compile(r"^\.include\s+(\S+)\s*$", re.IGNORECASE)
SUBCKT = re.compile(r"^\.subckt\s+(\S+)", re.IGNORECASE | re.MULTILINE)
SUPPLY = re.compile(r"^supply_v\s*=\s*(\S+)", re.MULTILINE)
FAILURE = re.compile(r"^\s*(Error|ERROR|Fatal)\b|simulation\(s\) aborted|Timestep too small|"
                     r"Unable to open input file|no such command", re.MULTILINE)


def expand(text, cells, code):
    """Inline the deck's includes, leave out files whose subcircuits the netlist supplies,
    and put CODE in place of the committed trim code."""
    lines = []
    for line in text.replace("$ROOT", str(ROOT)).splitlines():
        match = INCLUDE.match(line)
        if not match:
            lines.append(line)
            continue
        path = pathlib.Path(match.group(1).strip('"'))
        included = path.read_text()
        defined = set(name.lower() for name in SUBCKT.findall(included))
        if defined and defined <= cells:
            continue
        if path.resolve() == CODE_FILE.resolve():
            if len(CODE_LINE.findall(included)) != 1:
                raise MeasureError(f"{path} does not hold exactly one trim_code line")
            included = CODE_LINE.sub(f".param trim_code = {code}", included)
        lines.extend(expand(included, cells, code).splitlines())
    return "\n".join(lines) + "\n"


def gain_deck(header, netlist, code):
    """The gain deck on the sign-off's header and netlist, at trim code CODE."""
    cells = set(name.lower() for name in SUBCKT.findall(pathlib.Path(netlist).read_text()))
    body = expand(DECK.read_text(), cells, code).splitlines()
    return "\n".join([body[0], f'.include "{header}"', f'.include "{netlist}"'] + body[1:]) + "\n"


def run_deck(deck, folder):
    """Run a deck in its own folder; a failed run is an error."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, timeout=1800)
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    if result.returncode != 0 or FAILURE.search(log):
        raise MeasureError(f"the gain deck failed, see {folder / 'run.log'}")
    supply = SUPPLY.search(log)
    if not supply:
        raise MeasureError(f"the gain deck printed no supply_v, see {folder / 'run.log'}")
    return float(supply.group(1))


def simulate(code, header, netlist, folder):
    """Run the gain deck at CODE and return the first-cycle gain."""
    run = folder / f"code_{code:02d}"
    supply = run_deck(gain_deck(header, netlist, code), run)
    value, _ = gain(read_rows(str(run / "gain.dat"), ["xp", "xn", "rp", "rn"]))
    if code == 2 ** (BITS - 1):
        print(f"supply_v = {supply:.4f}", flush=True)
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
        header, netlist, folder = (os.environ.get(name) for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"))
        if not (header and netlist and folder):
            raise MeasureError("SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR must be set: run through signoff")
        code, value = search(lambda trial: simulate(trial, header, netlist, pathlib.Path(folder)))
    except (MeasureError, OSError, subprocess.TimeoutExpired) as error:
        print(f"trim_search: {error}", file=sys.stderr)
        return 1
    print(f"trim_code = {code}")
    print(f"trim_gain = {value:.6f}")
    print(f"trim_error_pct = {abs(value / 2 - 1) * 100:.5f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
