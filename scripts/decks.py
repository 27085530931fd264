#!/usr/bin/env python3
"""Decks of the command benches, on the sign-off's header and netlist."""
import datetime
import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

from tables import MeasureError  # noqa: E402

CODE_FILE = ROOT / "spice" / "trim_code.spice"
CODE_LINE = re.compile(r"^\.param trim_code = \d+$", re.MULTILINE)
INCLUDE = re.compile(r"^\.include\s+(\S+)\s*$", re.IGNORECASE)
SUBCKT = re.compile(r"^\.subckt\s+(\S+)", re.IGNORECASE | re.MULTILINE)
SUPPLY = re.compile(r"^supply_v\s*=\s*(\S+)", re.MULTILINE)
FAILURE = re.compile(r"^\s*(Error|ERROR|Fatal)\b|simulation\(s\) aborted|Timestep too small|"
                     r"Unable to open input file|no such command", re.MULTILINE)


def committed_code(code_file=None):
    """The trim code that spice/trim_code.spice holds."""
    text = pathlib.Path(code_file or CODE_FILE).read_text()
    found = re.findall(r"^\.param trim_code = (\d+)$", text, re.MULTILINE)
    if len(found) != 1:
        raise MeasureError(f"{code_file or CODE_FILE} does not hold exactly one trim_code line")
    return int(found[0])


def expand(text, cells, code=None, folder=None):
    """Inline a deck's includes, leave out files whose subcircuits the netlist supplies,
    and put CODE, when given, in place of the committed trim code. A relative include is
    taken from FOLDER, the including file's folder."""
    lines = []
    for line in text.replace("$ROOT", str(ROOT)).splitlines():
        match = INCLUDE.match(line)
        if not match:
            lines.append(line)
            continue
        path = pathlib.Path(match.group(1).strip('"'))
        if not path.is_absolute() and folder is not None:
            path = pathlib.Path(folder) / path
        included = path.read_text()
        defined = set(name.lower() for name in SUBCKT.findall(included))
        if defined and defined <= cells:
            continue
        if code is not None and path.resolve() == CODE_FILE.resolve():
            if len(CODE_LINE.findall(included)) != 1:
                raise MeasureError(f"{path} does not hold exactly one trim_code line")
            included = CODE_LINE.sub(f".param trim_code = {code}", included)
        lines.extend(expand(included, cells, code, path.parent).splitlines())
    return "\n".join(lines) + "\n"


def compose(deck, header, netlist, code=None, params=None):
    """DECK (a path or its text) on the sign-off's header and netlist, with .param lines
    PARAMS put after the title and the trim code set to CODE when given."""
    text = deck.read_text() if isinstance(deck, pathlib.Path) else deck
    cells = set(name.lower() for name in SUBCKT.findall(pathlib.Path(netlist).read_text()))
    body = expand(text, cells, code, deck.parent if isinstance(deck, pathlib.Path) else None).splitlines()
    extra = [f".param {name}={value}" for name, value in (params or {}).items()]
    return "\n".join([body[0], f'.include "{header}"', f'.include "{netlist}"'] + extra + body[1:]) + "\n"


def run_deck(deck, folder, name="run", timeout=1800):
    """Run a deck in FOLDER; a failed run is an error. Returns the log."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.sp").write_text(deck)
    try:
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True,
                                timeout=timeout)
    except subprocess.TimeoutExpired:
        raise MeasureError(f"{folder / (name + '.sp')} ran past {timeout} s")
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0 or FAILURE.search(log):
        raise MeasureError(f"the deck failed, see {folder / (name + '.log')}")
    return log


def supply(log, where="the deck"):
    """The supply_v that a deck printed."""
    found = SUPPLY.search(log)
    if not found:
        raise MeasureError(f"{where} printed no supply_v")
    return float(found.group(1))


def measures(log, names, where="the deck"):
    """Values that a deck printed as 'name = value' (meas or echo), each exactly once."""
    values = {}
    for name in names:
        found = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)", log, re.MULTILINE)
        if len(found) != 1:
            raise MeasureError(f"{where} printed {name} {len(found)} times, once expected")
        try:
            values[name] = float(found[0])
        except ValueError:
            raise MeasureError(f"{where} printed {name} = {found[0]}, not a number")
    return values


def cpu_seconds():
    """User and system CPU seconds of this process and of every child it has waited for."""
    used = os.times()
    return used.user + used.system + used.children_user + used.children_system


def sign_off_environment():
    """SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR of a command bench."""
    values = [os.environ.get(name) for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")]
    if not all(values):
        raise MeasureError("SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR must be set: run through signoff")
    return values[0], values[1], pathlib.Path(values[2])


def record_code(log_path, figure, source, code_file=None):
    """Write the code that a bench printed as FIGURE into the committed trim code file, with
    SOURCE, the command that found it, in its comment."""
    found = re.findall(rf"^{re.escape(figure)} = (\d+)$", pathlib.Path(log_path).read_text(), re.MULTILINE)
    if len(found) != 1:
        raise MeasureError(f"{log_path} does not print exactly one {figure}")
    code_file = pathlib.Path(code_file or CODE_FILE)
    text = code_file.read_text()
    if len(CODE_LINE.findall(text)) != 1:
        raise MeasureError(f"{code_file} does not hold exactly one trim_code line")
    stamp = datetime.date.today().isoformat()
    text = re.sub(r"^\* Set the production trim.*$", f"* Set the production trim, found by {source} on {stamp}",
                  text, count=1, flags=re.MULTILINE)
    code_file.write_text(CODE_LINE.sub(f".param trim_code = {found[0]}", text))
    print(f"record: {code_file.name} now holds code {int(found[0]):06b}")
