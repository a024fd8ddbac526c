from pathlib import Path

import pytest

from lna.testbench import fatal_lines

CASES = Path(__file__).parent / "cases"
NAN = "The temperature limiting function received NaN."


@pytest.mark.parametrize("case", ["nan_settled_op.log", "nan_zero_supply.log"])
def test_recovered_nan_passes(case):
    assert fatal_lines((CASES / case).read_text()) == []


@pytest.mark.parametrize("case", ["nan_sweep_op.log", "nan_zero_supply_not_zero.log"])
def test_nan_elsewhere_fails(case):
    assert fatal_lines((CASES / case).read_text()) == [NAN]


def test_nan_without_recovery_fails():
    log = (CASES / "nan_settled_op.log").read_text().replace("Note: Dynamic gmin stepping completed\n", "")
    assert fatal_lines(log) == [NAN]


def test_usual_failures_still_fail():
    log = (CASES / "nan_settled_op.log").read_text() + "doAnalyses: TRAN:  Timestep too small; time = 1e-06\n"
    assert len(fatal_lines(log)) == 1
