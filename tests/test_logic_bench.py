import shutil
from pathlib import Path

import pytest

from lna.logic_bench import LOADS_TOP, RESET_TOP, TOP_COUNTS, counts, simulate
from lna.testbench import BenchError

CASES = Path(__file__).parent / "cases"


def case(name):
    return (CASES / name).read_text()


@pytest.fixture
def icarus():
    for name in ("iverilog", "vvp"):
        if shutil.which(name) is None:
            pytest.fail(f"{name} is not on PATH")


# KNOWN ANSWERS

def test_counts_of_a_failing_load_run():
    assert counts(case("logic_loads.log"), TOP_COUNTS[LOADS_TOP]) == {"checks": 1652, "failures": 3}


def test_counts_of_a_reset_run_with_unknowns():
    found = counts(case("logic_reset.log"), TOP_COUNTS[RESET_TOP])
    assert found == {"checks": 128, "failures": 1, "unknown_outputs": 4}


def test_fail_lines_are_not_counts():
    assert counts("FAIL x = 3\nchecks = 5\nfailures = 0\n", ("checks", "failures")) == {"checks": 5, "failures": 0}


def test_compiled_run_gives_its_counts(icarus, tmp_path):
    log = simulate(tmp_path, "logic_counts_tb", ("tests/cases/logic_counts_tb.sv",))
    assert counts(log, ("checks", "failures", "unknown_outputs")) == {"checks": 7, "failures": 2, "unknown_outputs": 1}


# MISSING OR GARBLED

def test_run_cut_short_fails():
    with pytest.raises(BenchError, match="no line for unknown_outputs"):
        counts(case("logic_reset_cut_short.log"), TOP_COUNTS[RESET_TOP])


def test_garbled_count_fails():
    with pytest.raises(BenchError, match="garbled"):
        counts(case("logic_reset_garbled.log"), TOP_COUNTS[RESET_TOP])


@pytest.mark.parametrize("value", ["-1", "2.5", "3 of 5", ""])
def test_count_that_is_not_a_whole_number_fails(value):
    with pytest.raises(BenchError, match="garbled"):
        counts(f"checks = 4\nfailures = {value}\n", ("checks", "failures"))


def test_count_printed_twice_fails():
    with pytest.raises(BenchError, match="twice"):
        counts(case("logic_loads_twice.log"), TOP_COUNTS[LOADS_TOP])


def test_run_without_checks_fails():
    with pytest.raises(BenchError, match="no check"):
        counts("checks = 0\nfailures = 0\n", ("checks", "failures"))


def test_compile_error_fails(icarus, tmp_path):
    with pytest.raises(BenchError, match="iverilog failed"):
        simulate(tmp_path, "logic_broken_tb", ("tests/cases/logic_broken_tb.sv",))


def test_crashed_run_fails(icarus, tmp_path):
    with pytest.raises(BenchError, match="vvp exited"):
        simulate(tmp_path, "logic_fatal_tb", ("tests/cases/logic_fatal_tb.sv",))
