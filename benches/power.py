#!/usr/bin/env python3
"""Average power over the last whole conversion frame."""
import argparse
import sys

from tables import MeasureError, column, logic_supply, read_columns


def frame_window(time, eoc, half):
    """Times of the last two rising edges of EOC."""
    rises = [time[i] for i in range(1, len(time)) if eoc[i - 1] < half <= eoc[i]]
    if len(rises) < 2:
        raise MeasureError(f"{len(rises)} EOC edges, two needed for a whole frame")
    return rises[-2], rises[-1]


def average(time, values, start, stop):
    """Trapezoidal mean of values over start..stop."""
    area = 0.0
    for i in range(1, len(time)):
        left, right = max(time[i - 1], start), min(time[i], stop)
        if right <= left:
            continue
        span = time[i] - time[i - 1]
        at = lambda t: values[i - 1] + (values[i] - values[i - 1]) * (t - time[i - 1]) / span
        area += (at(left) + at(right)) / 2 * (right - left)
    return area / (stop - start)


def frame_power(columns, sources, vdd):
    """(start, stop, [(source, power delivered)]) over the last whole frame of a power table."""
    time = column(columns, "time")
    start, stop = frame_window(time, column(columns, "eoc"), vdd / 2)
    powers = []
    for source in sources:
        volts, amps = columns.get(f"v_{source}"), columns.get(f"i_{source}")
        if volts is None or amps is None:
            raise MeasureError(f"no columns v_{source} and i_{source}")
        powers.append((source, average(time, [-v * i for v, i in zip(volts, amps)], start, stop)))
    return start, stop, powers


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("table", help="wrdata table: time, eoc, and v(NAME) with i(NAME) for each source")
    parser.add_argument("--sources", required=True, help="comma-separated source names")
    parser.add_argument("--vdd", type=float, default=None, help="logic supply (default SIGNOFF_VDD)")
    args = parser.parse_args(argv)
    try:
        vdd = logic_supply(args.vdd)
        start, stop, powers = frame_power(read_columns(args.table, least=3), args.sources.split(","), vdd)
    except MeasureError as error:
        print(f"power: {error}", file=sys.stderr)
        return 1

    # Count power delivered by a source, and a sinking source at its magnitude
    for source, delivered in powers:
        print(f"{source}: {delivered * 1e3:.4f} mW")
    print(f"frame: {start * 1e6:.3f} to {stop * 1e6:.3f} us")
    print(f"total_mw = {sum(abs(delivered) for _, delivered in powers) * 1e3:.4f}")
    return 0

if __name__ == "__main__":
    sys.exit(main())
