#!/usr/bin/env python3
"""Interstage gain and settling figures from residue tables."""
import argparse
import sys

from tables import MeasureError, column, read_columns

BITS = 10


def read_rows(path, wanted):
    """Return the rows of a table as dicts of the wanted columns."""
    columns = read_columns(path)
    picked = {name: column(columns, name) for name in wanted}
    return [dict(zip(wanted, values)) for values in zip(*picked.values())]


def ratio(rows, output, source):
    """Gain from the differences of two columns of a one-row table."""
    if len(rows) != 1:
        raise MeasureError(f"{len(rows)} rows, one expected")
    row = rows[0]
    if row[source + "p"] == row[source + "n"]:
        raise MeasureError(f"both {source} values are equal")
    value = (row[output + "p"] - row[output + "n"]) / (row[source + "p"] - row[source + "n"])
    return value, abs(value / 2 - 1) * 100


def gain(rows):
    """First-cycle gain from two inputs with the digit held at 1."""
    return ratio(rows, "r", "x")


def recirculating_gain(rows):
    """Gain from the held first residue to the second, digit held at 1."""
    return ratio(rows, "q", "r")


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
            rows = read_rows(args.table, ["xp", "xn", "rp", "rn", "qp", "qn"])
            recirculating, recirculating_error = recirculating_gain(rows)
            value, error = gain(rows)
            print(f"recirculating_gain = {recirculating:.6f}")
            print(f"recirculating_error_pct = {recirculating_error:.5f}")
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
