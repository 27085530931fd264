"""Tests of the logic bench's result handling and of the reset bench."""
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import logic_bench  # noqa: E402

CASES = ROOT / "tests" / "cases"


def test_results_of_a_bench_output():
    text = (CASES / "logic_bench.txt").read_text()
    found = logic_bench.parse_results(text, logic_bench.LOGIC_FIGURES)
    assert found["failures"] == 0
    assert found["unique_codes_normal"] == 2 and found["unique_codes_test"] == 19
    assert found["coverage_normal_pct"] == pytest.approx(83.64)
    assert found["coverage_test_pct"] == pytest.approx(90.91)
    assert found["coverage_decoders_normal_pct"] == pytest.approx(87.67)
    assert found["coverage_decoders_test_pct"] == pytest.approx(93.15)
    assert found["frames"] == 62153


def test_a_missing_result_fails():
    text = (CASES / "logic_bench.txt").read_text().replace("result failures 0\n", "")
    with pytest.raises(logic_bench.BenchError, match="failures"):
        logic_bench.parse_results(text, logic_bench.LOGIC_FIGURES)


def test_a_garbled_result_fails():
    text = (CASES / "logic_bench.txt").read_text().replace("result failures 0", "result failures x0")
    with pytest.raises(logic_bench.BenchError, match="not a number"):
        logic_bench.parse_results(text, logic_bench.LOGIC_FIGURES)


def test_a_result_printed_twice_fails():
    text = "result failures 0\nresult failures 3\n"
    with pytest.raises(logic_bench.BenchError, match="twice"):
        logic_bench.parse_results(text, ["failures"])


def test_an_empty_output_fails():
    with pytest.raises(logic_bench.BenchError):
        logic_bench.parse_results("", logic_bench.RESET_FIGURES)


@pytest.mark.parametrize("logic_failures, reset_failures", [(3, 0), (0, 5), (2, 7), (7, 2)])
def test_failures_of_both_benches_count(logic_failures, reset_failures):
    logic = {name: 1.0 for name in logic_bench.LOGIC_FIGURES} | {"failures": float(logic_failures)}
    reset = {"failures": float(reset_failures), "unknown_outputs": 4.0, "reset_samples": 10.0}
    found = logic_bench.figures(logic, reset)
    assert found["failures"] == logic_failures + reset_failures
    assert found["unknown_outputs"] == 4


def test_a_bench_that_does_not_compile_fails(tmp_path):
    broken = tmp_path / "sequencer.sv"
    broken.write_text("module sequencer (input logic clk);\n  assign = ;\nendmodule\n")
    with pytest.raises(logic_bench.BenchError, match="iverilog"):
        logic_bench.run_bench("reset_bench", tmp_path, rtl=[broken])


def test_reset_bench_finds_no_unknown_output(tmp_path):
    found = logic_bench.parse_results(logic_bench.run_bench("reset_bench", tmp_path), logic_bench.RESET_FIGURES)
    assert found["unknown_outputs"] == 0 and found["failures"] == 0
    assert found["reset_samples"] > 1000


def test_reset_bench_finds_an_output_register_without_reset(tmp_path):
    rtl = [ROOT / name for name in logic_bench.RTL]
    text = rtl[-1].read_text()
    held = ("    always_ff @(posedge clk or negedge rst_n)\n        if (!rst_n)\n"
            "            dout <= '0;\n        else if")
    assert held in text
    changed = tmp_path / "sequencer.sv"
    changed.write_text(text.replace(held, "    always_ff @(posedge clk)\n        if"))
    found = logic_bench.parse_results(logic_bench.run_bench("reset_bench", tmp_path, rtl=rtl[:-1] + [changed]),
                                      logic_bench.RESET_FIGURES)
    assert found["unknown_outputs"] >= 10
