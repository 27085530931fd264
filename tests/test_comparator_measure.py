"""Tests of the comparator bench's threshold search."""
import os
import pathlib
import re
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
LADDER = ROOT / "build" / "xschem" / "ladder.spice"
LIBRARY = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/sky130.lib.spice"

# The ladder current crosses the 10 ohm reference sources, so the taps sit about 0.08 mV
# inside vref/4 and the offsets read that much toward zero, on top of the bisection's step.
OFFSET_TOLERANCE_MV = 0.25


def kit_models():
    """The tt section's parameters and continuous models, without its legacy devices."""
    section = LIBRARY.read_text().split(".lib tt\n")[1].split(".endl tt")[0]
    lines = [line for line in section.splitlines() if line.startswith((".param", ".include continuous/"))]
    return [line.replace(".include ", f".include {LIBRARY.parent}/") for line in lines]


def run_deck(tmp_path, top, bottom):
    """Run the bench deck with both comparators on fixtures; return status, figures and log."""
    assert LADDER.exists(), "run make netlists first, the deck needs the ladder cell"
    cells = {"xtop": top, "xbottom": bottom}
    lines = (ROOT / "benches" / "comparator.sp").read_text().replace("$ROOT", str(ROOT)).splitlines()

    # swap each comparator for the fixture
    found = []
    for index, line in enumerate(lines):
        words = line.split()
        if words and words[0] in cells and words[-1] == "comparator":
            settings = " ".join(f"{k}={v:g}" for k, v in cells[words[0]].items())
            lines[index] = " ".join(words[:-1] + ["comparator_fixture", settings])
            found.append(words[0])
    assert sorted(found) == sorted(cells), f"instances found in the comparator deck: {found}"

    # Load the tt section's continuous models alone, because the full library adds about 6 s a run.
    includes = kit_models() + [f".include {LADDER}", f".include {CASES}/comparator_fixture.sp"]
    (tmp_path / "run.sp").write_text("\n".join(lines[:1] + includes + lines[1:]) + "\n")
    (tmp_path / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    print(f"comparator: running the deck on top {top} bottom {bottom}")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=60)

    # read the printed figures
    figures = {}
    for name, value in re.findall(r"^(\w+) = (.*)$", result.stdout, re.MULTILINE):
        try:
            figures[name] = float(value)
        except ValueError:
            figures[name] = None
    return result.returncode, figures, result.stdout + result.stderr


SEVEN_UP = dict(offset=7e-3, cm_rise=0.01, cm_fall=0.02, delay=0.6e-9)
THREE_DOWN = dict(offset=-3e-3, cm_rise=0.03, cm_fall=0.015, delay=1.2e-9)


@pytest.mark.parametrize("swap, worst", [(False, "top cm_rise"), (True, "top cm_fall"),
                                         (False, "bottom cm_rise"), (True, "bottom cm_fall")])
def test_known_offsets_shift_and_delay(tmp_path, swap, worst):
    cells = {"top": dict(SEVEN_UP), "bottom": dict(THREE_DOWN)}
    if swap:
        cells = {"top": cells["bottom"], "bottom": cells["top"]}
    cell, rate = worst.split()
    cells[cell][rate] = 0.05
    status, figures, log = run_deck(tmp_path, cells["top"], cells["bottom"])
    assert status == 0, log
    assert figures["offset_top_mv"] == pytest.approx(1e3 * cells["top"]["offset"], abs=OFFSET_TOLERANCE_MV)
    assert figures["offset_bottom_mv"] == pytest.approx(1e3 * cells["bottom"]["offset"], abs=OFFSET_TOLERANCE_MV)

    # A common-mode shift of 0.1 V moves a threshold by 0.1 of its rate, and the worst of four is kept
    assert figures["cm_shift_mv"] == pytest.approx(5.0, abs=0.2)
    assert figures["decide_ns"] == pytest.approx(1.2, abs=0.05)


@pytest.mark.parametrize("top, bottom", [
    (dict(offset=0.5), dict(offset=-3e-3)),
    (dict(offset=7e-3), dict(offset=-0.5)),
    (dict(offset=-0.5), dict(offset=0.5)),
])
def test_comparator_that_never_changes_state_fails(tmp_path, top, bottom):
    status, figures, log = run_deck(tmp_path, top, bottom)
    assert status != 0 and "output constant over the span" in log
    assert "offset_top_mv" not in figures and "offset_bottom_mv" not in figures


def test_decision_lost_in_reset_fails(tmp_path):
    status, figures, log = run_deck(tmp_path, SEVEN_UP, dict(THREE_DOWN, keep=0))
    assert status != 0 and "lost it in reset" in log
    assert "decide_ns" not in figures and "offset_top_mv" not in figures
