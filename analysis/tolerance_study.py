#!/usr/bin/env python3
"""Whole-circuit decks with trial simulator settings against ngspice's defaults."""
import argparse
import os
import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "scripts"))

import model_bench  # noqa: E402
import model_params  # noqa: E402
from code_error import conversions  # noqa: E402
from power import frame_power  # noqa: E402
from decks import compose, cpu_seconds, measures, sign_off_environment  # noqa: E402
from tables import MeasureError, column, logic_supply, read_columns  # noqa: E402

BENCHES = ROOT / "benches"
SETTINGS = re.compile(r"^(set xtrtol=\d+|option klu)\n", re.MULTILINE)
COUNTS = "rusage accept\nrusage rejected\n"
POINTS = re.compile(r"^(Accepted|Rejected) timepoints = (\d+)$", re.MULTILINE)
POWER_SOURCES = ("supply", "refp", "refn", "vcm")
TICK = 125e-9
EDGE_WINDOW = 5e-9


def default_settings(deck):
    """DECK without the settings that the study varies, so that ngspice's defaults apply."""
    return SETTINGS.sub("", deck)


def trial_settings(deck, trial):
    """DECK on ngspice's defaults with the lines TRIAL added at the start of its control block."""
    deck = default_settings(deck)
    if deck.count(".control\n") != 1:
        raise MeasureError("the deck has no single .control block")
    return deck.replace(".control\n", ".control\n" + "".join(line + "\n" for line in trial), 1)


def with_counts(deck):
    """DECK that also prints its accepted and rejected time points."""
    if deck.count(".endc") != 1:
        raise MeasureError("the deck has no single .endc")
    return deck.replace(".endc", COUNTS + ".endc")


def points_by_tick(times, first_tick, clock_start):
    """Accepted points per tick, and the share of them within EDGE_WINDOW after a clock edge."""
    counts, near_edges = {}, 0
    for when in times:
        if when < clock_start:
            continue
        tick, offset = divmod(when - clock_start, TICK)
        counts[int(tick)] = counts.get(int(tick), 0) + 1
        near_edges += offset < EDGE_WINDOW or TICK / 2 <= offset < TICK / 2 + EDGE_WINDOW
    if not counts:
        raise MeasureError("no time points after the clock starts")
    idle = [counts.get(tick, 0) for tick in range(first_tick - 30, first_tick)]
    converting = [counts.get(tick, 0) for tick in range(first_tick, first_tick + 38)]
    return sum(idle) / len(idle), sum(converting) / len(converting), near_edges / sum(counts.values())


def planned_decks(header, netlist, folder, vref, corner, trial, settings=("trial", "default")):
    """The runs of every case, in each of SETTINGS."""
    cases = [(f"frame_{index}", "power_up" if index == model_bench.POWER_UP_FRAME else "frame",
              compose(BENCHES / "model_convert.sp", header, netlist, params=model_bench.frame_params(index, vref)))
             for index in range(len(model_bench.FRAMES))]
    cases.append(("startup", "startup", compose(BENCHES / "startup.sp", header, netlist)))
    if corner == "tt":
        cases.append(("power", "power", compose(BENCHES / "power.sp", header, netlist)))
    planned = []
    for name, kind, deck in cases:
        for setting, text in (("trial", trial_settings(deck, trial)), ("default", default_settings(deck))):
            if setting not in settings:
                continue
            run = model_params.Run(f"{name}_{setting}", with_counts(text), folder / f"{name}_{setting}")
            run.kind = kind
            planned.append(run)
    return planned


def outcome(run, vdd):
    """The case's result (a code, or the power in mW) and its cost."""
    log = run.log
    cost = measures(log, ["cpu_s"], run.name)["cpu_s"]
    found = POINTS.findall(log)
    points = dict(found)
    if len(found) != 2 or set(points) != {"Accepted", "Rejected"}:
        raise MeasureError(f"{run.name} does not print its accepted and rejected time points once each")
    accepted, rejected = int(points["Accepted"]), int(points["Rejected"])
    if run.kind == "power":
        _, _, powers = frame_power(read_columns(str(run.folder / "power.dat"), least=3), POWER_SOURCES, vdd)
        total = sum(abs(delivered) for _, delivered in powers)
        return f"{total * 1e3:.4f} mW", cost, accepted, rejected, None
    table = "startup.dat" if run.kind == "startup" else "convert.dat"
    columns = read_columns(str(run.folder / table), least=2)
    found = conversions(columns, vdd)
    if not found:
        raise MeasureError(f"{run.name}: no conversion")
    _, _, code, ideal = found[0]
    spread = None
    if run.kind == "frame":
        # The first S1 follows 40 idle ticks after reset; the clock starts 10 ns into the run
        spread = points_by_tick(column(columns, "time"), first_tick=int((0.5e-6 + 5e-6) / TICK), clock_start=10e-9)
    return f"code {code} (ideal {ideal})", cost, accepted, rejected, spread


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--workers", type=int, default=3)
    parser.add_argument("--trial", required=True,
                        help="the settings to try, ngspice control lines separated by commas")
    parser.add_argument("--settings", choices=["both", "trial", "default"], default="both",
                        help="run both settings and compare them, or one alone")
    args = parser.parse_args()
    try:
        header, netlist, folder = sign_off_environment()
        folder = folder.resolve()
        vref = model_params.corner_vref(header)
        vdd = logic_supply(None)
        corner = os.environ.get("SIGNOFF_CORNER", "")
        trial = [line.strip() for line in args.trial.split(",") if line.strip()]
        if not trial or not all(SETTINGS.fullmatch(line + "\n") for line in trial):
            raise MeasureError(f"trial settings {args.trial!r}: each must be 'set xtrtol=N' or 'option klu'")
        settings = ("trial", "default") if args.settings == "both" else (args.settings,)
        planned = planned_decks(header, netlist, folder, vref, corner, trial, settings)
        print(f"tolerance study at {corner}: {len(planned)} decks, {args.workers} at a time, trial settings "
              f"{'; '.join(trial)}", flush=True)
        model_params.execute(planned, workers=args.workers)

        # Report each case in each setting, and compare where both ran
        outcomes = {run.name: outcome(run, vdd) for run in planned}
        differing = 0
        for run in planned:
            result, cost, accepted, rejected, spread = outcomes[run.name]
            case, setting = run.name.rsplit("_", 1)
            line = f"{case} {setting}: {result}, {cost:.0f} s CPU, {accepted} accepted and {rejected} rejected points"
            if spread:
                line += (f", {spread[0]:.0f} points an idle tick, {spread[1]:.0f} a converting tick, "
                         f"{spread[2] * 100:.0f} % within 5 ns after a clock edge")
            print(line, flush=True)
            if args.settings == "both" and run.name.endswith("_default") and run.kind != "power":
                differing += outcomes[run.name.replace("_default", "_trial")][0] != result
    except (MeasureError, OSError) as error:
        print(f"tolerance study: {error}", file=sys.stderr)
        return 1
    if args.settings == "both":
        print(f"differing_codes = {differing}")
    print(f"cpu_s = {cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
