"""Tests of the sequencer flow's report reading."""
import pathlib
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
