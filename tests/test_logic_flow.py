"""Tests of the sequencer flow's report reading."""
import pathlib
import re
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "flow"))

import run_flow  # noqa: E402

CASES = ROOT / "tests" / "cases"


def test_timing_figures_of_a_session():
    found = run_flow.timing_figures((CASES / "flow_timing.txt").read_text())
    assert found["setup_slack_ns"] == pytest.approx(47.7158)
    assert found["hold_slack_ns"] == pytest.approx(-0.0312)
    assert found["hold_violations"] == 4 and found["setup_violations"] == 0
    assert found["unconstrained"] == 3


def test_a_session_without_a_figure_fails():
    text = (CASES / "flow_timing.txt").read_text().replace("figure slew_violations 0\n", "")
    with pytest.raises(run_flow.FlowError, match="slew_violations"):
        run_flow.timing_figures(text)


def test_a_garbled_figure_fails():
    text = (CASES / "flow_timing.txt").read_text()
    text = text.replace("figure setup_slack_ns 47.7158", "figure setup_slack_ns INF")
    with pytest.raises(run_flow.FlowError, match="not a number"):
        run_flow.timing_figures(text)


def test_router_violations():
    assert run_flow.router_violations((CASES / "flow_route_drc.rpt").read_text()) == 2
    assert run_flow.router_violations("") == 0


def test_layout_violations():
    assert run_flow.layout_violations((CASES / "flow_drc.lyrdb").read_text()) == 3
    empty = "<report-database>\n <categories>\n </categories>\n <items>\n </items>\n</report-database>\n"
    assert run_flow.layout_violations(empty) == 0


@pytest.mark.parametrize("text", ["<report-database><items><item></report-database>",
                                  "<report-database><categories/></report-database>", ""])
def test_a_garbled_layout_report_fails(text):
    with pytest.raises(run_flow.FlowError):
        run_flow.layout_violations(text)


def test_antenna_violations_of_the_last_check():
    text = ("[INFO ANT-0002] Found 3 net violations.\n[INFO ANT-0001] Found 5 pin violations.\n"
            "[INFO ANT-0002] Found 1 net violations.\n[INFO ANT-0001] Found 2 pin violations.\n")
    assert run_flow.antenna_violations(text) == 3


def test_a_routing_log_without_an_antenna_check_fails():
    with pytest.raises(run_flow.FlowError):
        run_flow.antenna_violations("[INFO DRT-0199]   Number of violations = 0.\n")


@pytest.mark.parametrize("setup, hold, worst",
                         [(47.7, 0.1, 0.1), (0.2, 3.0, 0.2), (-0.5, 0.3, -0.5), (0.3, -0.5, -0.5)])
def test_corner_slack_is_the_worse_check(setup, hold, worst):
    assert run_flow.corner_slack({"slow_setup_slack_ns": setup, "slow_hold_slack_ns": hold}, "slow") == worst


def test_violations_add_up_over_both_corners():
    found = {"router_drc": 1, "layout_drc": 2, "antenna": 4}
    for corner in run_flow.CORNERS:
        for name in ("setup_violations", "hold_violations", "slew_violations", "cap_violations",
                     "fanout_violations", "unconstrained"):
            found[f"{corner}_{name}"] = 0
    found["fast_hold_violations"] = 8
    found["slow_unconstrained"] = 16
    assert run_flow.total_violations(found) == 31


def test_library_from_the_configuration():
    text = (ROOT / "flow" / "config.mk").read_text()
    path = run_flow.config_value(text, "SLOW_LIB_FILES", {"PDK_ROOT": "/kit"})
    assert path == "/kit/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib"
    assert run_flow.config_value(text, "FAST_LIB_FILES", {"PDK_ROOT": "/kit"}).endswith("ff_n40C_1v95.lib")


def test_a_missing_or_unset_configuration_value_fails():
    with pytest.raises(run_flow.FlowError):
        run_flow.config_value("export CORNERS = slow fast\n", "SLOW_LIB_FILES", {})
    with pytest.raises(run_flow.FlowError):
        run_flow.config_value("export SLOW_LIB_FILES = $(PDK_ROOT)/a.lib\n", "SLOW_LIB_FILES", {})


def test_power_figures_of_a_session():
    found = run_flow.power_figures((CASES / "flow_power.txt").read_text())
    assert found["logic_total_mw"] == pytest.approx(0.0270012)
    assert found["logic_switching_mw"] == pytest.approx(0.006)
    assert found["logic_internal_mw"] == pytest.approx(0.021)
    assert found["logic_leakage_mw"] == pytest.approx(1.2e-6)
    assert found["logic_clock_mw"] == pytest.approx(0.0130002)
    assert found["logic_annotated_pins"] == 412 and found["logic_unannotated_pins"] == 8


def test_a_power_session_without_a_figure_fails():
    text = (CASES / "flow_power.txt").read_text().replace("figure logic_switching_mw 6.00000e-03\n", "")
    with pytest.raises(run_flow.FlowError, match="logic_switching_mw"):
        run_flow.power_figures(text)


@pytest.mark.parametrize("value, message", [("nan", "not a number"), ("-nan", "not a number"),
                                            ("2.7e-02mW", "not a number"), ("-2.70012e-02", "negative")])
def test_a_garbled_power_figure_fails(value, message):
    text = (CASES / "flow_power.txt").read_text()
    text = text.replace("figure logic_total_mw 2.70012e-02", f"figure logic_total_mw {value}")
    with pytest.raises(run_flow.FlowError, match=message):
        run_flow.power_figures(text)


@pytest.mark.parametrize("old, new", [("2.1000e-05 6.0000e-06", "2.1000e-02 6.0000e-06"),
                                      ("2.1000e-05 6.0000e-06", "6.0000e-06 2.1000e-05"),
                                      ("Total                2.1000e-05", "Total                -nan")])
def test_figures_that_disagree_with_the_power_report_fail(old, new):
    text = (CASES / "flow_power.txt").read_text().replace(old, new)
    with pytest.raises(run_flow.FlowError, match="report"):
        run_flow.power_figures(text)


def test_a_power_session_without_a_report_fails():
    text = (CASES / "flow_power.txt").read_text()
    text = "\n".join(line for line in text.splitlines() if not line.startswith("Total"))
    with pytest.raises(run_flow.FlowError, match="report"):
        run_flow.power_figures(text)


@pytest.mark.parametrize("annotation", ["Annotated 0 pin activities.\nunannotated   420\n",
                                        "Annotated 100 pin activities.\nvcd           100\nunannotated   320\n",
                                        ""])
def test_power_from_unannotated_activity_fails(annotation):
    text = (CASES / "flow_power.txt").read_text()
    text = text.replace("Annotated 412 pin activities.\nvcd           412\nunannotated     8\n", annotation)
    with pytest.raises(run_flow.FlowError, match="annotat"):
        run_flow.power_figures(text)


def test_activity_frames_of_a_bench_output():
    assert run_flow.activity_frames((CASES / "flow_activity.txt").read_text()) == 24


@pytest.mark.parametrize("old, new", [("result failures 0", "result failures 2"),
                                      ("result frames 24\n", ""),
                                      ("result frames 24", "result frames 24.5"),
                                      ("result frames 24", "result frames 0")])
def test_a_failed_or_garbled_activity_bench_fails(old, new):
    text = (CASES / "flow_activity.txt").read_text().replace(old, new)
    with pytest.raises(run_flow.FlowError):
        run_flow.activity_frames(text)


def test_the_activity_bench_dumps_whole_frames_of_the_rtl(tmp_path):
    program = tmp_path / "activity_bench.vvp"
    rtl = [str(ROOT / "rtl" / name) for name in
           ("thermometer_decoder.sv", "correction_cell.sv", "correction.sv", "sequencer.sv")]
    subprocess.run(["iverilog", "-g2012", "-Wall", "-s", "activity_bench", "-o", str(program), *rtl,
                    str(run_flow.ACTIVITY)], check=True)
    vcd = tmp_path / "activity.vcd"
    done = subprocess.run(["vvp", "-n", str(program), f"+vcd={vcd}"], capture_output=True, text=True,
                          cwd=tmp_path, check=True)
    assert run_flow.activity_frames(done.stdout) == 32

    # Check the window and the clock edges in it, 32 frames of 80 ticks of 125 ns
    text = vcd.read_text()
    times = [int(time) for time in re.findall(r"(?m)^#(\d+)$", text)]
    assert times[-1] - times[0] == 32 * 80 * 125_000
    clock = re.search(r"(?m)^\$var wire 1 (\S+) clk \$end$", text)[1]
    values = re.findall(rf"(?m)^([01]){re.escape(clock)}$", text.split("$dumpvars", 1)[1])
    assert sum(first != second for first, second in zip(values, values[1:])) == 2 * 32 * 80
