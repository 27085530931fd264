#!/usr/bin/env python3
"""Sequencer place and route with the stock flow, its timing at the slow and fast corners and its power."""
import argparse
import os
import pathlib
import re
import subprocess
import sys
import xml.etree.ElementTree as ElementTree

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

from decks import cpu_seconds  # noqa: E402

CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "constraint.sdc"
TIMING = ROOT / "flow" / "timing.tcl"
POWER = ROOT / "flow" / "power.tcl"
ACTIVITY = ROOT / "tests" / "rtl" / "activity_bench.sv"
RULES = "sky130A/libs.tech/openlane/rules.openrcx.sky130A.{}.calibre"
CELLS = "sky130A/libs.ref/sky130_fd_sc_hd"
TYPICAL_LIB = f"{CELLS}/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
CELL_MODELS = [f"{CELLS}/verilog/primitives.v", f"{CELLS}/verilog/sky130_fd_sc_hd.v"]
ACTIVITY_SCOPE = "activity_bench/dut"

# Slow paths with the largest wire RC, fast paths with the smallest
CORNERS = {"slow": ("SLOW_LIB_FILES", "max"), "fast": ("FAST_LIB_FILES", "min")}

TIMING_FIGURES = ["setup_slack_ns", "hold_slack_ns", "setup_violations", "hold_violations", "slew_violations",
                  "cap_violations", "fanout_violations"]
POWER_FIGURES = ["logic_internal_mw", "logic_switching_mw", "logic_leakage_mw", "logic_total_mw", "logic_clock_mw"]
MIN_ANNOTATED = 0.9
FIGURE = re.compile(r"^figure (\w+) (\S+)$")
NUMBER = re.compile(r"-?\d+(\.\d+)?([eE][-+]?\d+)?")
RESULT = re.compile(r"^result (\w+) (\S+)$")
ANNOTATION = re.compile(r"^(vcd|saif|input|unannotated)\s+(\d+)$")
POWER_TOTAL = re.compile(r"^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+\S+%$")
UNCONSTRAINED = re.compile(r"^Warning: There (?:is|are) (\d+) (.*)$")
ANTENNA = re.compile(r"\[INFO ANT-000[12]\] Found (\d+) (net|pin) violations")


class FlowError(Exception):
    pass


def config_value(text, name, environment):
    """The value that config.mk exports under NAME, with $(VARIABLE) taken from ENVIRONMENT."""
    found = re.findall(rf"(?m)^export {name}\s*=\s*(.+?)\s*$", text)
    if len(found) != 1:
        raise FlowError(f"config.mk exports {name} {len(found)} times")

    def expand(match):
        if match[1] not in environment:
            raise FlowError(f"config.mk uses $({match[1]}), which is not set")
        return environment[match[1]]

    return re.sub(r"\$\((\w+)\)", expand, found[0])


def session_figures(text, names, session):
    """The 'figure NAME VALUE' lines of a session, which must include NAMES."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            if not NUMBER.fullmatch(match[2]):
                raise FlowError(f"figure {match[1]} is not a number: {match[2]!r}")
            found[match[1]] = float(match[2])
    missing = [name for name in names if name not in found]
    if missing:
        raise FlowError(f"the {session} session printed no {', '.join(missing)}")
    return found


def timing_figures(text):
    """Figures of one timing session: its 'figure NAME VALUE' lines and check_setup's warnings."""
    found = session_figures(text, TIMING_FIGURES, "timing")
    found["unconstrained"] = sum(int(match[1]) for match in map(UNCONSTRAINED.match, text.splitlines()) if match)
    return found


def activity_frames(text):
    """Frames in the activity bench's dump, provided that every code it checked was right."""
    found = {}
    for line in text.splitlines():
        match = RESULT.match(line.strip())
        if match:
            if not re.fullmatch(r"\d+", match[2]):
                raise FlowError(f"activity result {match[1]} is not a count: {match[2]!r}")
            found[match[1]] = int(match[2])
    if "frames" not in found or "failures" not in found:
        raise FlowError("the activity bench printed no frame or failure count")
    if found["failures"]:
        raise FlowError(f"the activity bench found {found['failures']} wrong codes")
    if found["frames"] < 1:
        raise FlowError("the activity bench dumped no whole frame")
    return found["frames"]


def power_figures(text):
    """Power of the routed sequencer in mW, and the pins that the dump annotated."""
    found = session_figures(text, POWER_FIGURES, "power")
    for name in POWER_FIGURES:
        if found[name] < 0:
            raise FlowError(f"figure {name} is negative: {found[name]}")
    if found["logic_total_mw"] <= 0:
        raise FlowError("the power session found no power")

    # Compare with the report's total row in W
    rows = [match for match in map(POWER_TOTAL.match, text.splitlines()) if match]
    if len(rows) != 1 or not all(NUMBER.fullmatch(value) for value in rows[0].groups()):
        raise FlowError("the power session printed no power report or more than one")
    for name, value in zip(POWER_FIGURES, rows[0].groups()):
        if abs(found[name] - 1e3 * float(value)) > 1e-3 * found["logic_total_mw"]:
            raise FlowError(f"figure {name} is {found[name]} mW, but the report gives {value} W")

    counts = {}
    for line in text.splitlines():
        match = ANNOTATION.match(line.strip())
        if match:
            counts.setdefault(match[1], int(match[2]))
    if "unannotated" not in counts:
        raise FlowError("the power session printed no activity annotation")
    annotated = counts.get("vcd", 0)
    pins = annotated + counts.get("saif", 0) + counts.get("input", 0) + counts["unannotated"]
    if annotated < MIN_ANNOTATED * pins:
        raise FlowError(f"the dump annotated only {annotated} of {pins} pins")
    found["logic_annotated_pins"] = annotated
    found["logic_unannotated_pins"] = counts["unannotated"]
    return found


def router_violations(text):
    """Violations in the detailed router's DRC report."""
    return len(re.findall(r"(?m)^\s*violation type:", text))


def layout_violations(text):
    """Items in a KLayout report database."""
    try:
        database = ElementTree.fromstring(text)
    except ElementTree.ParseError as error:
        raise FlowError(f"the DRC report can't be read: {error}") from None
    if database.tag != "report-database" or database.find("items") is None:
        raise FlowError("the DRC report has no items section")
    return len(database.findall("items/item"))


def antenna_violations(text):
    """Net and pin violations of the last antenna check in the routing log."""
    found = {}
    for count, kind in ANTENNA.findall(text):
        found[kind] = int(count)
    if set(found) != {"net", "pin"}:
        raise FlowError("the routing log has no antenna check")
    return found["net"] + found["pin"]


def total_violations(found):
    """Layout violations, and every timing and electrical violation at both corners."""
    names = ["router_drc", "layout_drc", "antenna"] + [
        f"{corner}_{name}" for corner in CORNERS
        for name in ("setup_violations", "hold_violations", "slew_violations", "cap_violations",
                     "fanout_violations", "unconstrained")]
    return int(sum(found[name] for name in names))


def corner_slack(found, corner):
    """The worse of the setup and the hold slack at a corner."""
    return min(found[f"{corner}_setup_slack_ns"], found[f"{corner}_hold_slack_ns"])


def run(command, log, **options):
    print(f"running {' '.join(map(str, command[:3]))} ..., log {log}", flush=True)
    with open(log, "w") as output:
        done = subprocess.run(command, stdout=output, stderr=subprocess.STDOUT, **options)
    if done.returncode != 0:
        tail = pathlib.Path(log).read_text(errors="replace").splitlines()[-20:]
        raise FlowError(f"{command[0]} ended with exit code {done.returncode}:\n" + "\n".join(tail))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=os.environ.get("SIGNOFF_DIR", str(ROOT / "build" / "runs" / "flow")))
    args = parser.parse_args()
    work = pathlib.Path(args.out).resolve()
    work.mkdir(parents=True, exist_ok=True)
    flow_home = os.environ.get("FLOW_HOME", "/opt/orfs/flow")
    environment = dict(os.environ, FLOW_HOME=flow_home)

    try:
        # Place and route, then the layout DRC
        # The flow's make lvs fails as installed, so it is not run.
        make = ["make", "-C", flow_home, f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}", "NUM_CORES=1"]
        run(make + ["finish"], work / "flow.log", env=environment)
        run(make + ["drc"], work / "drc.log", env=environment)

        base = "sky130hd/sequencer/base"
        results, reports, logs = (work / folder / base for folder in ("results", "reports", "logs"))
        config = CONFIG.read_text()
        found = {
            "router_drc": router_violations((reports / "5_route_drc.rpt").read_text()),
            "layout_drc": layout_violations((reports / "6_drc.lyrdb").read_text()),
            "antenna": antenna_violations((logs / "5_2_route.log").read_text()),
        }

        # Time each corner in a session of its own
        for corner, (libraries, rules) in CORNERS.items():
            log = work / f"timing_{corner}.log"
            session = dict(environment,
                           SEQUENCER_ODB=str(results / "6_final.odb"),
                           SEQUENCER_LIB=config_value(config, libraries, environment),
                           SEQUENCER_SDC=str(SDC),
                           SEQUENCER_RCX=str(pathlib.Path(environment["PDK_ROOT"]) / RULES.format(rules)),
                           SEQUENCER_SPEF=str(work / f"{corner}.spef"))
            run(["openroad", "-no_init", "-threads", "1", "-exit", str(TIMING)], log, env=session, cwd=work)
            for name, value in timing_figures(log.read_text()).items():
                found[f"{corner}_{name}"] = value

        # Simulate normal frames on the routed netlist
        # read_vcd matches the dump to instance pins by name, so an RTL dump would annotate the
        # ports alone and leave the power to default activities.
        kit = pathlib.Path(environment["PDK_ROOT"])
        program = work / "activity_bench.vvp"
        run(["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=#1", "-s", "activity_bench", "-o", str(program),
             *(str(kit / name) for name in CELL_MODELS), str(results / "6_final.v"), str(ACTIVITY)],
            work / "activity_compile.log")
        vcd = work / "activity.vcd"
        log = work / "activity_bench.log"
        run(["vvp", "-n", str(program), f"+vcd={vcd}"], log, cwd=work)
        found["logic_activity_frames"] = activity_frames(log.read_text())

        # Weigh the activity at the typical corner
        log = work / "power_typical.log"
        session = dict(environment,
                       SEQUENCER_ODB=str(results / "6_final.odb"),
                       SEQUENCER_LIB=str(kit / TYPICAL_LIB),
                       SEQUENCER_SDC=str(SDC),
                       SEQUENCER_RCX=str(kit / RULES.format("nom")),
                       SEQUENCER_SPEF=str(work / "typical.spef"),
                       SEQUENCER_SCOPE=ACTIVITY_SCOPE,
                       SEQUENCER_VCD=str(vcd))
        run(["openroad", "-no_init", "-threads", "1", "-exit", str(POWER)], log, env=session, cwd=work)
        found.update(power_figures(log.read_text()))
    except (FlowError, OSError, KeyError) as error:
        print(f"flow cannot run: {error}", file=sys.stderr)
        return 1

    for name, value in found.items():
        print(f"{name} = {int(value) if float(value).is_integer() else value}")
    print(f"violations = {total_violations(found)}")
    for corner in CORNERS:
        print(f"slack_{corner}_ns = {corner_slack(found, corner)}")
    print(f"cpu_s = {cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
