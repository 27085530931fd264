#!/usr/bin/env python3
"""Sequencer logic bench and reset bench in Icarus."""
import argparse
import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

from decks import cpu_seconds  # noqa: E402

RTL = ["rtl/thermometer_decoder.sv", "rtl/correction_cell.sv", "rtl/correction.sv", "rtl/sequencer.sv"]

LOGIC_FIGURES = ["failures", "unique_codes_normal", "unique_codes_test", "coverage_normal_pct",
                 "coverage_test_pct", "coverage_decoders_normal_pct", "coverage_decoders_test_pct", "frames"]
RESET_FIGURES = ["failures", "unknown_outputs", "reset_samples"]

RESULT = re.compile(r"^result (\w+) (.*)$")
NUMBER = re.compile(r"-?\d+(\.\d+)?")


class BenchError(Exception):
    pass


def parse_results(text, names):
    """The figures that a bench printed as 'result NAME VALUE', each exactly once."""
    found = {}
    for line in text.splitlines():
        match = RESULT.match(line.strip())
        if not match:
            continue
        name, value = match.groups()
        if name in found:
            raise BenchError(f"result {name} printed twice")
        if not NUMBER.fullmatch(value.strip()):
            raise BenchError(f"result {name} is not a number: {value!r}")
        found[name] = float(value)
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"no result for {', '.join(missing)}")
    return found


def run_bench(top, folder, rtl=None):
    """Compile TOP with the RTL, run it and return what it printed."""
    program = folder / f"{top}.vvp"
    sources = [str(path) for path in rtl or [ROOT / name for name in RTL]]
    sources.append(str(ROOT / "tests" / "rtl" / f"{top}.sv"))
    compiled = subprocess.run(["iverilog", "-g2012", "-Wall", "-s", top, "-o", str(program), *sources],
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        raise BenchError(f"iverilog failed on {top}:\n{compiled.stdout}{compiled.stderr}")

    print(f"{top}: running", flush=True)
    lines = []
    command = ["stdbuf", "-oL", "vvp", "-n", str(program)]
    with subprocess.Popen(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                          cwd=folder) as process:
        for line in process.stdout:
            print(f"  {line.rstrip()}", flush=True)
            lines.append(line)
    text = "".join(lines)
    (folder / f"{top}.log").write_text(text)
    if process.returncode != 0:
        raise BenchError(f"vvp ended {top} with exit code {process.returncode}")
    if "$finish called" not in text:
        raise BenchError(f"{top} ended without $finish")
    return text


def figures(logic, reset):
    """The bench's figures from both benches' results; failures of both count."""
    found = {"failures": logic["failures"] + reset["failures"], "unknown_outputs": reset["unknown_outputs"]}
    for name in LOGIC_FIGURES[1:]:
        found[name] = logic[name]
    found["reset_samples"] = reset["reset_samples"]
    return found


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=os.environ.get("SIGNOFF_DIR", str(ROOT / "build" / "runs" / "logic")))
    args = parser.parse_args()
    folder = pathlib.Path(args.out).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    try:
        logic = parse_results(run_bench("logic_bench", folder), LOGIC_FIGURES)
        reset = parse_results(run_bench("reset_bench", folder), RESET_FIGURES)
    except (BenchError, OSError) as error:
        print(f"logic bench cannot run: {error}", file=sys.stderr)
        return 1

    for name, value in figures(logic, reset).items():
        print(f"{name} = {int(value) if value.is_integer() else value}")
    print(f"cpu_s = {cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
