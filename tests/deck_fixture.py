"""Run a committed bench deck with its devices under test swapped for fixtures."""
import os
import pathlib
import re
import subprocess

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
LIBRARY = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/sky130.lib.spice"


def kit_models():
    """The tt section's parameters and continuous models, without its legacy devices."""
    section = LIBRARY.read_text().split(".lib tt\n")[1].split(".endl tt")[0]
    lines = [line for line in section.splitlines() if line.startswith((".param", ".include continuous/"))]
    return [line.replace(".include ", f".include {LIBRARY.parent}/") for line in lines]


def run_deck(tmp_path, bench, swaps, includes):
    """Run benches/BENCH.sp with each instance in swaps, {name: (cell, fixture text)}, replaced;
    return the exit status, the printed figures and the log."""
    text = (ROOT / "benches" / f"{bench}.sp").read_text().replace("$ROOT", str(ROOT))
    lines = text.replace("\n+", " ").splitlines()

    # swap each device under test for its fixture
    found = []
    for index, line in enumerate(lines):
        words = line.split()
        if words and words[0] in swaps and words[-1] == swaps[words[0]][0]:
            lines[index] = " ".join(words[:-1] + [swaps[words[0]][1]])
            found.append(words[0])
    assert sorted(found) == sorted(swaps), f"instances found in the {bench} deck: {found}"

    # Load the tt section's continuous models alone, because the full library adds about 6 s a run.
    (tmp_path / "run.sp").write_text("\n".join(lines[:1] + kit_models() + [".param vdd=1.8 vref=0.8"] + includes + lines[1:]) + "\n")
    (tmp_path / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=60)

    # read the printed figures
    figures = {}
    for name, value in re.findall(r"^(\w+) = (.*)$", result.stdout, re.MULTILINE):
        try:
            figures[name] = float(value)
        except ValueError:
            figures[name] = None
    return result.returncode, figures, result.stdout + result.stderr
