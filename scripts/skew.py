#!/usr/bin/env python3
"""Gain sensitivity to the timing of each switch edge."""
import argparse
import concurrent.futures
import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

from residue import gain, read_rows, recirculating_gain  # noqa: E402
from tables import MeasureError, read_columns  # noqa: E402
from decks import committed_code, run_deck, sign_off_environment  # noqa: E402
from decks import supply as printed_supply  # noqa: E402
from trim_search import gain_deck  # noqa: E402

TICK = 125e-9
SHIFT = 1e-9
EDGE = 0.2e-9
WINDOW = (60e-9, 20e-9)
PHASE_INSTANCE = re.compile(r"^xphase\b.*?\bphasegen\s*$", re.MULTILINE | re.DOTALL | re.IGNORECASE)


def phase_outputs(netlist=ROOT / "build" / "xschem" / "phasegen.spice"):
    """Output ports of the phase generator, in port order, from its netlisted schematic."""
    text = pathlib.Path(netlist).read_text().replace("\n*+", " ").replace("\n+", " ")
    ports = re.search(r"^\.subckt phasegen (.*)$", text, re.MULTILINE | re.IGNORECASE)
    info = re.search(r"^\*\.PININFO (.*)$", text[ports.end():], re.MULTILINE) if ports else None
    if not ports or not info:
        raise MeasureError("no phasegen subcircuit with pin directions in the netlist")
    directions = dict(word.rsplit(":", 1) for word in info.group(1).split())
    return [port for port in ports.group(1).split() if directions.get(port) == "O"]


def crossings(times, values, level):
    """Times at which a waveform crosses LEVEL, with +1 for a rise and -1 for a fall."""
    found = []
    for k in range(1, len(values)):
        was_below, is_below = values[k - 1] < level, values[k] < level
        if was_below != is_below:
            fraction = (level - values[k - 1]) / (values[k] - values[k - 1])
            found.append((times[k - 1] + fraction * (times[k] - times[k - 1]), 1 if was_below else -1))
    return found


def boundaries(a1, a2):
    """The freeze instants of the gain deck: S1 to A1, A1 to S2 and S2 to A2 of each input."""
    return [start + offset * TICK for start in (a1, a2) for offset in (0, 2, 4)]


def edges(waveforms, instants):
    """Group the gate crossings near each phase boundary into edges. A net and its complement
    (the same name with a trailing b) move together, so an edge is (net, boundary, sense of
    the true net) and maps to {net: [crossing indices]} over both inputs' boundaries."""
    found = {}
    for net, waves in waveforms.items():
        true_net, flip = (net[:-1], -1) if net.endswith("b") and net[:-1] in waveforms else (net, 1)
        for k, (time, sense) in enumerate(waves):
            for index, instant in enumerate(instants):
                if instant - WINDOW[0] <= time <= instant + WINDOW[1]:
                    key = (true_net, index % 3, sense * flip)
                    found.setdefault(key, {}).setdefault(net, []).append(k)
    return found


# Ordered switch groups at each boundary: S1 to A1, A to S, S to A. An edge may move up to
# the nearest edge of the group before or after its own. Other edges may not cross the freeze.
ORDER = {
    0: [["s1e"], ["s1l"], ["brst"], ["rst"], ["dacp", "dacn", "dacz", "cfo", "c1", "c2"]],
    1: [["pa"], ["dacp", "dacn", "dacz", "c1", "c2", "trkc"], ["pse"], ["sr"]],
    2: [["pse"], ["sr"], ["pa", "dacp", "dacn", "dacz", "c1", "c2"]],
}
FREEZE = {0: "s1e", 2: "pse"}


def limits(waveforms, net, boundary, instants, time, direction):
    """The nearest edge that an edge of NET may not pass when it moves in DIRECTION, and how
    far away it lies, among the first input's crossings near the boundary."""
    groups = ORDER[boundary]
    index = next((k for k, group in enumerate(groups) if net in group), None)
    if index is None:
        fence = [FREEZE[boundary]] if boundary in FREEZE else []
    else:
        neighbour = index + direction
        fence = groups[neighbour] if 0 <= neighbour < len(groups) else []
    best = ("none", float("inf"))
    for other in fence:
        for name in (other, other + "b"):
            for when, _ in waveforms.get(name, []):
                if direction * (when - time) <= 0 or abs(when - instants[boundary]) > sum(WINDOW):
                    continue
                if abs(when - time) < best[1]:
                    best = (name, abs(when - time))
    return best


def within_order(shift, gap):
    """The move of an edge, at most SHIFT, that stops short of the next edge in its direction."""
    return (1 if shift > 0 else -1) * min(abs(shift), max(gap - EDGE, 0.0))


def pwl(waves, supply, moves, high):
    """A PWL drive from crossing times, starting high or low, each edge EDGE long, with edge k
    moved by moves.get(k, 0)."""
    level = supply if high else 0.0
    points = [(0.0, level)]
    for k, (time, sense) in enumerate(waves):
        time += moves.get(k, 0.0)
        points.append((time - EDGE / 2, level))
        level = supply if sense > 0 else 0.0
        points.append((time + EDGE / 2, level))
    for (t0, _), (t1, _) in zip(points, points[1:]):
        if t1 <= t0:
            raise MeasureError("moved edges overlap")
    return " ".join(f"{t:.12g} {v:.6g}" for t, v in points)


def drive_deck(deck, waveforms, starts, supply, moves):
    """The gain deck with the phase generator replaced by sources at the given edge times."""
    lines = ["* Gate drives at the phase generator's edge times"]
    for net, waves in waveforms.items():
        lines.append(f"vdrive_{net} drive_{net} vss pwl({pwl(waves, supply, moves.get(net, {}), starts[net])})")
        lines.append(f"rdrive_{net} drive_{net} {net} 100")
    text, count = PHASE_INSTANCE.subn("\n".join(lines), deck.replace("\n+", " \n+"))
    if count != 1:
        raise MeasureError(f"{count} phase generator instances in the gain deck, one expected")
    return text


def run(deck, folder):
    """Run one deck in its own folder and return the first-cycle and recirculating gains."""
    log = run_deck(deck, folder)
    if folder.name == "reference":
        print(f"supply_v = {printed_supply(log, 'the gain deck'):.4f}", flush=True)
    rows = read_rows(str(folder / "gain.dat"), ["xp", "xn", "rp", "rn", "qp", "qn"])
    return gain(rows)[0], recirculating_gain(rows)[0]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--jobs", type=int, default=int(os.environ.get("SKEW_JOBS", "1")))
    args = parser.parse_args(argv)
    try:
        header, netlist, folder = sign_off_environment()
        supply = float(os.environ["SIGNOFF_VDD"])
        deck = gain_deck(header, netlist, committed_code())
        nets = phase_outputs()

        # Record the phase generator's gate waveforms
        print(f"skew: reference run with the phase generator, {len(nets)} gate nets", flush=True)
        probes = " ".join(f"v(xana.{net})" for net in nets)
        recorded = deck.replace("\nrun\n", f"\nrun\nset wr_singlescale\nset wr_vecnames\nwrdata gates.dat {probes}\n", 1)
        recorded = recorded.replace("\n.save ", f"\n.save {probes} ", 1)
        reference = run(recorded, folder / "reference")
        columns = read_columns(str(folder / "reference" / "gates.dat"), least=100)
        times = columns["time"]
        waveforms = {net: crossings(times, columns[f"v(xana.{net})"], supply / 2) for net in nets}
        starts = {net: columns[f"v(xana.{net})"][0] > supply / 2 for net in nets}
        a1, a2 = (float(re.search(rf"\.param .*\b{name}={{11n\+(\d+)\*tick}}", deck).group(1)) * TICK + 11e-9
                  for name in ("a1", "a2"))
        instants = boundaries(a1, a2)

        # Drive the same edges from sources, then move each edge that is not a freeze
        nominal = run(drive_deck(deck, waveforms, starts, supply, {}), folder / "nominal")
        print(f"skew: phase generator {reference[0]:.6f} {reference[1]:.6f}, "
              f"driven {nominal[0]:.6f} {nominal[1]:.6f}", flush=True)
        freezes = {("s1e", 0, -1), ("pse", 2, -1)}
        cases = []
        for (net, boundary, sense), members in sorted(edges(waveforms, instants).items()):
            if (net, boundary, sense) in freezes:
                continue
            first = net if net in members else next(iter(members))
            time = waveforms[first][members[first][0]][0]
            for direction in (1, -1):
                neighbour, gap = limits(waveforms, net, boundary, instants, time, direction)
                shift = within_order(direction * SHIFT, gap)
                moves = {member: {k: shift for k in indices} for member, indices in members.items()}
                cases.append((f"{net} {'rise' if sense > 0 else 'fall'} at boundary {boundary} {shift * 1e9:+.2f} ns "
                              f"(next edge {gap * 1e9:.2f} ns away, {neighbour})", moves))
        print(f"skew: {len(cases)} moved edges", flush=True)
        with concurrent.futures.ThreadPoolExecutor(max(1, args.jobs)) as pool:
            futures = [pool.submit(run, drive_deck(deck, waveforms, starts, supply, moves), folder / f"case_{k:03d}")
                       for k, (_, moves) in enumerate(cases)]
            results = [future.result() for future in futures]
    except (MeasureError, OSError, KeyError, ValueError, AttributeError, subprocess.TimeoutExpired) as error:
        print(f"skew: {error}", file=sys.stderr)
        return 1

    worst = [0.0, 0.0]
    for (name, _), values in zip(cases, results):
        changes = [100 * (value - base) / base for value, base in zip(values, nominal)]
        worst = [max(w, abs(c)) for w, c in zip(worst, changes)]
        print(f"skew: {name}: first {changes[0]:+.5f} %, recirculating {changes[1]:+.5f} %")
    print(f"skew_cases = {len(cases)}")
    print(f"driven_vs_generator_pct = {100 * (nominal[0] - reference[0]) / reference[0]:.5f}")
    print(f"skew_first_max_pct = {worst[0]:.5f}")
    print(f"skew_recirculating_max_pct = {worst[1]:.5f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
