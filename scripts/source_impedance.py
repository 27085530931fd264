#!/usr/bin/env python3
"""Gain error and conversion against the input source resistance."""
import argparse
import concurrent.futures
import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

from code_error import conversions  # noqa: E402
from decks import committed_code, compose, run_deck, sign_off_environment, supply  # noqa: E402
from residue import gain, read_rows  # noqa: E402
from tables import MeasureError, logic_supply, read_columns  # noqa: E402

LIMIT_PCT = 0.05
CONVERT_FRAMES = 3
SOURCE = re.compile(r"^(rvin[pn] vin[pn]_drive vin[pn]) 100$", re.MULTILINE)


def with_source(deck, ohms):
    """The deck with both input source resistors set to OHMS."""
    text, count = SOURCE.subn(rf"\g<1> {ohms:g}", deck)
    if count != 2:
        raise MeasureError(f"{count} input source resistors of 100 ohm in the deck, two expected")
    return text


def gain_error(header, netlist, folder, ohms):
    """First-cycle gain error (%) with the input driven through OHMS."""
    run = folder / f"gain_{ohms:g}"
    deck = with_source(compose(ROOT / "benches" / "gain.sp", header, netlist, committed_code()), ohms)
    log = run_deck(deck, run)
    value, error = gain(read_rows(str(run / "gain.dat"), ["xp", "xn", "rp", "rn"]))
    return error, supply(log, "the gain deck")


def source_side(deck):
    """The convert deck writing the source's own voltages, because the pins sag behind a large
    resistance while the input network draws its charge."""
    old = "wrdata convert.dat v(vinp) v(vinn)"
    if deck.count(old) != 1 or deck.count("\n.control\n") != 1:
        raise MeasureError("the convert deck does not write the inputs once in one control block")
    deck = deck.replace(old, "wrdata convert.dat v(vinp_drive) v(vinn_drive)")
    return deck.replace("\n.control\n", "\n.save v(vinp_drive) v(vinn_drive)\n.control\n")


def largest_met(errors):
    """The largest resistance below which every error meets the limit."""
    met = None
    for ohms in sorted(errors):
        if errors[ohms] > LIMIT_PCT:
            break
        met = ohms
    return met


def convert(header, netlist, folder, ohms):
    """Largest code error of the convert deck's inputs driven through OHMS."""
    run = folder / f"convert_{ohms:g}"
    deck = with_source(compose(ROOT / "benches" / "convert.sp", header, netlist), ohms)
    deck = source_side(deck)
    log = run_deck(deck, run, timeout=3600)
    columns = read_columns(str(run / "convert.dat"), least=2)
    for side in ("vinp", "vinn"):
        columns[side] = columns.pop(f"v({side}_drive)")
    results = conversions(columns, logic_supply(None))
    if len(results) != CONVERT_FRAMES:
        raise MeasureError(f"{len(results)} conversions, {CONVERT_FRAMES} expected")
    for when, x, code, ideal in results:
        print(f"source {ohms:g} ohm: x {x * 1e3:+.3f} mV, code {code}, ideal {ideal}", flush=True)
    return max(abs(code - ideal) for _, _, code, ideal in results), supply(log, "the convert deck")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--ohms", type=float, nargs="+", required=True, help="source resistances")
    parser.add_argument("--convert", action="store_true", help="run the convert deck instead of the gain deck")
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args(argv)
    try:
        header, netlist, folder = sign_off_environment()
        if args.convert:
            for ohms in args.ohms:
                error, volts = convert(header, netlist, folder, ohms)
                print(f"supply_v = {volts:.4f}")
                print(f"convert_error_lsb_{ohms:g} = {error}")
            return 0

        # Sweep the source resistance
        errors = {}
        with concurrent.futures.ThreadPoolExecutor(max_workers=args.jobs) as pool:
            runs = {ohms: pool.submit(gain_error, header, netlist, folder, ohms) for ohms in args.ohms}
            for ohms, future in runs.items():
                errors[ohms], volts = future.result()
                print(f"source {ohms:g} ohm: gain error {errors[ohms]:.5f} %", flush=True)
    except (MeasureError, OSError) as error:
        print(f"source_impedance: {error}", file=sys.stderr)
        return 1
    print(f"supply_v = {volts:.4f}")
    for ohms in sorted(errors):
        print(f"error_pct_{ohms:g} = {errors[ohms]:.5f}")
    met = largest_met(errors)
    print(f"largest_met_ohms = {met if met is not None else 0:g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
