#!/usr/bin/env python3
"""Coupling capacitance between net pairs of an extracted netlist"""

import argparse
import re
import sys

DEFAULT_PAIRS = [
    ("vgp", "csbp"), ("vgn", "csbn"), ("vgp", "csbn"), ("vgn", "csbp"),
    ("vgp", "outp"), ("vgn", "outn"), ("vgp", "outn"), ("vgn", "outp"),
]

SCALE = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "meg": 1e6, "k": 1e3, "g": 1e9}

NODE_COUNT = {"c": 2, "r": 2, "l": 2, "d": 2, "v": 2, "i": 2, "q": 3, "m": 4, "e": 4, "g": 4}

NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[afpnumkg])?[a-z]*$")


class NetlistError(Exception):
    pass


def parse_value(text):
    match = NUMBER.match(text.lower())
    if not match:
        raise NetlistError(f"not a capacitance: {text}")
    value = float(match.group(1))
    if match.group(2):
        value *= SCALE[match.group(2)]
    return value


def logical_lines(path):
    lines = []
    with open(path) as handle:
        for number, raw in enumerate(handle, 1):
            line = raw.strip()
            if not line or line.startswith("*"):
                continue
            if line.startswith("+"):
                if not lines:
                    raise NetlistError(f"{path}:{number}: continuation without a line")
                lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:])
            else:
                lines.append((number, line))
    return lines


def read_netlist(path):
    """Return the set of nets and the capacitance of each unordered net pair in farads"""
    nets = set()
    pairs = {}
    for number, line in logical_lines(path):
        tokens = line.split()
        head = tokens[0].lower()

        # collect ports of the subcircuit
        if head == ".subckt":
            nets.update(token.lower() for token in tokens[2:] if "=" not in token)
            continue
        if head.startswith("."):
            continue

        # collect the nodes of devices
        if head[0] == "x":
            positional = [token for token in tokens[1:] if "=" not in token]
            nets.update(token.lower() for token in positional[:-1])
            continue
        if head[0] not in NODE_COUNT:
            raise NetlistError(f"{path}:{number}: unknown element: {line}")
        if head[0] != "c":
            nets.update(token.lower() for token in tokens[1:1 + NODE_COUNT[head[0]]])
            continue

        # add up each capacitor
        if len(tokens) < 4:
            raise NetlistError(f"{path}:{number}: capacitor without two nodes and a value: {line}")
        value_text = tokens[3]
        if "=" in value_text:
            key, _, value_text = value_text.partition("=")
            if key.lower() not in ("c", "value"):
                raise NetlistError(f"{path}:{number}: capacitor without a value: {line}")
        try:
            value = parse_value(value_text)
        except NetlistError as error:
            raise NetlistError(f"{path}:{number}: {error}") from None
        first, second = tokens[1].lower(), tokens[2].lower()
        nets.update((first, second))
        key = frozenset((first, second))
        pairs[key] = pairs.get(key, 0.0) + value
    return nets, pairs


def coupling(nets, pairs, first, second):
    for net in (first, second):
        if net.lower() not in nets:
            raise NetlistError(f"net {net} is not in the netlist")
    return pairs.get(frozenset((first.lower(), second.lower())), 0.0)


def parse_pair(text):
    first, separator, second = text.partition(":")
    if not separator or not first or not second:
        raise argparse.ArgumentTypeError(f"pair must be NET1:NET2, not {text}")
    return first, second


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist")
    parser.add_argument("pairs", nargs="*", type=parse_pair, metavar="NET1:NET2")
    args = parser.parse_args(argv)
    pairs_wanted = args.pairs or DEFAULT_PAIRS

    print(f"reading {args.netlist}", file=sys.stderr)
    try:
        nets, pairs = read_netlist(args.netlist)
        print(f"{len(nets)} nets, {len(pairs)} coupled pairs", file=sys.stderr)
        results = [(first, second, coupling(nets, pairs, first, second)) for first, second in pairs_wanted]
    except (OSError, NetlistError) as error:
        print(f"couplings: {error}", file=sys.stderr)
        return 1

    for first, second, value in results:
        print(f"coupling_{first}_{second}_ff = {value * 1e15:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
