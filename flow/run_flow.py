#!/usr/bin/env python3
"""Sequencer place and route with the stock flow, then its timing at the slow and fast corners."""
import argparse
import os
import pathlib
import re
import subprocess
import sys
import xml.etree.ElementTree as ElementTree

ROOT = pathlib.Path(__file__).resolve().parents[1]
CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "constraint.sdc"
TIMING = ROOT / "flow" / "timing.tcl"
RULES = "sky130A/libs.tech/openlane/rules.openrcx.sky130A.{}.calibre"

# Slow paths with the largest wire RC, fast paths with the smallest
CORNERS = {"slow": ("SLOW_LIB_FILES", "max"), "fast": ("FAST_LIB_FILES", "min")}

TIMING_FIGURES = ["setup_slack_ns", "hold_slack_ns", "setup_violations", "hold_violations", "slew_violations",
                  "cap_violations", "fanout_violations"]
FIGURE = re.compile(r"^figure (\w+) (\S+)$")
NUMBER = re.compile(r"-?\d+(\.\d+)?")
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


def timing_figures(text):
    """Figures of one timing session: its 'figure NAME VALUE' lines and check_setup's warnings."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            if not NUMBER.fullmatch(match[2]):
                raise FlowError(f"figure {match[1]} is not a number: {match[2]!r}")
            found[match[1]] = float(match[2])
    missing = [name for name in TIMING_FIGURES if name not in found]
    if missing:
        raise FlowError(f"the timing session printed no {', '.join(missing)}")
    found["unconstrained"] = sum(int(match[1]) for match in map(UNCONSTRAINED.match, text.splitlines()) if match)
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
    except (FlowError, OSError, KeyError) as error:
        print(f"flow cannot run: {error}", file=sys.stderr)
        return 1

    for name, value in found.items():
        print(f"{name} = {int(value) if float(value).is_integer() else value}")
    print(f"violations = {total_violations(found)}")
    for corner in CORNERS:
        print(f"slack_{corner}_ns = {corner_slack(found, corner)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
