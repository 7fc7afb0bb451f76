from pathlib import Path

import pytest

from benches import logic
from benches.logic import LogicError

CASES = Path(__file__).parent / "cases"


def test_failures_of_a_bench_log():
    text = (CASES / "logic_bench_three_failures.txt").read_text()
    assert logic.figure(text, "failures") == 3


def test_unknown_outputs_of_zero():
    assert logic.figure("cases = 80, output bits = 1280\nunknown_outputs = 0\n", "unknown_outputs") == 0


def test_other_figures_are_not_taken():
    with pytest.raises(LogicError):
        logic.figure((CASES / "logic_bench_three_failures.txt").read_text(), "unknown_outputs")


def test_bench_that_ended_early_fails():
    with pytest.raises(LogicError):
        logic.figure((CASES / "logic_bench_ended_early.txt").read_text(), "failures")


def test_empty_output_fails():
    with pytest.raises(LogicError):
        logic.figure("", "failures")


def test_garbled_count_fails():
    with pytest.raises(LogicError):
        logic.figure((CASES / "logic_bench_garbled.txt").read_text(), "failures")


@pytest.mark.parametrize("value", ["", "-1", "2.5", "three", "nan"])
def test_count_that_is_not_a_whole_number_fails(value):
    with pytest.raises(LogicError):
        logic.figure(f"failures = {value}\n", "failures")


def test_two_lines_fail():
    with pytest.raises(LogicError):
        logic.figure("failures = 0\nfailures = 4\n", "failures")


def test_missing_bench_source_fails(tmp_path):
    with pytest.raises(LogicError):
        logic.run_bench(tmp_path, "atitherm_ctrl_tb", ["tb/no_such_bench.sv"], "failures")
