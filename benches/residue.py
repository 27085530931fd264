#!/usr/bin/env python3
"""Interstage gain and settling figures from residue tables."""
import argparse
import math
import os
import sys

BITS = 10


class MeasureError(Exception):
    pass


def read_rows(path, wanted):
    """Return the rows of a wrdata table as dicts of the wanted columns."""
    path = os.path.join(os.environ.get("SIGNOFF_DIR", ""), path)
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}")
    if len(lines) < 2:
        raise MeasureError(f"{path} holds no rows")
    names = [name.lower() for name in lines[0]]
    missing = [name for name in wanted if name not in names]
    if missing:
        raise MeasureError(f"{path}: no column {', '.join(missing)}")
    rows = []
    for number, words in enumerate(lines[1:], start=2):
        if len(words) != len(names):
            raise MeasureError(f"{path}:{number}: {len(words)} fields, header has {len(names)}")
        try:
            values = dict(zip(names, map(float, words)))
        except ValueError:
            values = {}
        if len(values) != len(names) or not all(map(math.isfinite, values.values())):
            raise MeasureError(f"{path}:{number}: not a number in {' '.join(words)}")
        rows.append({name: values[name] for name in wanted})
    return rows


def gain(rows):
    """First-cycle gain from two inputs with the digit held at 1."""
    if len(rows) != 1:
        raise MeasureError(f"{len(rows)} rows, one expected")
    row = rows[0]
    if row["xp"] == row["xn"]:
        raise MeasureError("both inputs are equal")
    value = (row["rp"] - row["rn"]) / (row["xp"] - row["xn"])
    return value, abs(value / 2 - 1) * 100


def settling(rows):
    """Worst residue error at the end of the phase, in LSB at the residue."""
    errors = []
    for row in rows:
        if row["vref"] <= 0:
            raise MeasureError(f"reference {row['vref']} V")
        errors.append(abs(row["short"] - row["long"]) / (2 * row["vref"] / 2**BITS))
    return errors


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("figure", choices=["gain", "settling"])
    parser.add_argument("table")
    parser.add_argument("--cases", type=int, default=None, help="settling cases expected")
    args = parser.parse_args(argv)
    try:
        if args.figure == "gain":
            value, error = gain(read_rows(args.table, ["xp", "xn", "rp", "rn"]))
            print(f"gain = {value:.6f}")
            print(f"error_pct = {error:.5f}")
        else:
            errors = settling(read_rows(args.table, ["short", "long", "vref"]))
            if args.cases is not None and len(errors) != args.cases:
                raise MeasureError(f"{len(errors)} cases, {args.cases} expected")
            for number, error in enumerate(errors):
                print(f"case {number}: {error:.4f} LSB")
            print(f"error_lsb = {max(errors):.4f}")
    except MeasureError as error:
        print(f"residue: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
