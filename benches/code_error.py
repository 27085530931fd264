#!/usr/bin/env python3
"""Code error of whole-circuit conversions."""
import argparse
import math
import sys

from tables import MeasureError, column, logic_supply, read_columns

BITS = 10


def ideal_code(x, vref):
    lsb = 2 * vref / 2**BITS
    code = math.floor((x + vref) / lsb - 0.25)
    return min(max(code, 0), 2**BITS - 1)


def conversions(columns, vdd):
    time = column(columns, "time")
    eoc = column(columns, "eoc")
    bits = [column(columns, f"dout{i}") for i in range(BITS)]
    vinp, vinn = column(columns, "vinp"), column(columns, "vinn")
    vrefp, vrefn = column(columns, "vrefp"), column(columns, "vrefn")
    half = vdd / 2

    # Find the middle of each EOC pulse in time; points crowd at the edges
    pulses, start = [], None
    for index in range(1, len(time)):
        if eoc[index - 1] < half <= eoc[index]:
            start = index
        elif start is not None and eoc[index - 1] >= half > eoc[index]:
            middle = (time[start] + time[index]) / 2
            pulses.append(min(range(start, index + 1), key=lambda i: abs(time[i] - middle)))
            start = None

    # Read the code and the applied input at the middle of each pulse
    results = []
    for index in pulses:
        code = 0
        for weight, bit in enumerate(bits):
            level = bit[index] / vdd
            if 0.2 < level < 0.8:
                raise MeasureError(f"dout{weight} at {level:.2f} vdd at t = {time[index]:.4g} s")
            code += (level >= 0.5) << weight
        x = vinp[index] - vinn[index]
        vref = vrefp[index] - vrefn[index]
        if vref <= 0:
            raise MeasureError(f"reference {vref:.4g} V at t = {time[index]:.4g} s")
        results.append((time[index], x, code, ideal_code(x, vref)))
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("table", help="wrdata table with a header row")
    parser.add_argument("--frames", type=int, required=True, help="conversions expected")
    parser.add_argument("--first", type=int, default=0, help="conversions judged, from the first (0: all)")
    parser.add_argument("--vdd", type=float, default=None, help="logic supply (default SIGNOFF_VDD)")
    args = parser.parse_args(argv)
    try:
        vdd = logic_supply(args.vdd)
        results = conversions(read_columns(args.table, least=2), vdd)
        if len(results) != args.frames:
            raise MeasureError(f"{len(results)} conversions found, {args.frames} expected")
    except MeasureError as error:
        print(f"code_error: {error}", file=sys.stderr)
        return 1

    # Report every frame, judge the chosen ones
    judged = results[: args.first] if args.first else results
    for number, (when, x, code, ideal) in enumerate(results):
        mark = "" if number < len(judged) else " (not judged)"
        print(f"frame {number}: t {when * 1e6:.2f} us, x {x * 1e3:+.3f} mV, code {code}, ideal {ideal}{mark}")
    print(f"error_lsb = {max(abs(code - ideal) for _, _, code, ideal in judged)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
