import numpy as np
import pytest

from lna import wide_bench
from lna.testbench import BenchError

SETTLED = 9.0e-3
NOMINAL_CAP = 16.1e-15


def printed(**changes):
    """What a wide deck prints when every alterparam took and no case moved the operating point."""
    found = {}
    for ground, scale in wide_bench.cases():
        name = wide_bench.tag(ground, scale)
        found[f"core_op_{name}"] = SETTLED * 1.001
        found[f"l2_cap_{name}"] = NOMINAL_CAP * scale
        found[f"ground_h_{name}"] = ground
    found.update(changes)
    return found


def test_nine_cases_each_with_its_own_tag():
    cases = wide_bench.cases()
    assert len(cases) == 9
    assert set(cases) == {(ground, scale) for ground in (0.0, 0.1e-9, 0.2e-9) for scale in (0.5, 1.0, 2.0)}
    assert len({wide_bench.tag(*case) for case in cases}) == 9
    assert wide_bench.tag(0.1e-9, 0.5) == "g100_c50"
    assert wide_bench.tag(0.0, 2.0) == "g0_c200"


def test_cases_that_took_pass():
    wide_bench.check_cases(printed(), SETTLED, NOMINAL_CAP, "code 16")


def test_capacitance_that_did_not_move_fails():
    with pytest.raises(BenchError, match="capacitance at g200_c50 is 1 of nominal, not 0.5"):
        wide_bench.check_cases(printed(l2_cap_g200_c50=NOMINAL_CAP), SETTLED, NOMINAL_CAP, "code 16")


def test_ground_that_did_not_move_fails():
    with pytest.raises(BenchError, match="ground return at g0_c100 is 1e-10 H, not 0 H"):
        wide_bench.check_cases(printed(ground_h_g0_c100=0.1e-9), SETTLED, NOMINAL_CAP, "code 16")
    with pytest.raises(BenchError, match="ground return at g200_c200"):
        wide_bench.check_cases(printed(ground_h_g200_c200=0.1e-9), SETTLED, NOMINAL_CAP, "code 16")


def test_moved_operating_point_fails():
    with pytest.raises(BenchError, match="differs from the settled"):
        wide_bench.check_cases(printed(core_op_g100_c100=SETTLED * 1.02), SETTLED, NOMINAL_CAP, "code 16")


def test_missing_or_zero_capacitance_fails():
    found = printed()
    del found["ground_h_g100_c200"]
    with pytest.raises(BenchError, match="no ground_h_g100_c200"):
        wide_bench.check_cases(found, SETTLED, NOMINAL_CAP, "code 16")
    with pytest.raises(BenchError, match="no terminal capacitance"):
        wide_bench.check_cases(printed(), SETTLED, 0.0, "code 16")


def results(order):
    cases = {(31, 0.1e-9, 2.0): (np.array([1.2, 0.77, 1.5]), np.array([0.9, 0.95, 0.8])),
             (0, 0.2e-9, 0.5): (np.array([1.3, 1.1]), np.array([1.06, 0.7])),
             (16, 0.0, 1.0): (np.array([1.4, 1.2]), np.array([0.5, 0.6]))}
    return dict(cases.items() if order else reversed(list(cases.items())))


@pytest.mark.parametrize("order", [True, False])
def test_worst_cases_in_either_order(order):
    worst = wide_bench.worst_cases(results(order))
    assert worst["k_min_wide"] == (pytest.approx(0.77), (31, 0.1e-9, 2.0))
    assert worst["delta_max_wide"] == (pytest.approx(1.06), (0, 0.2e-9, 0.5))


def test_no_cases_or_garbled_values_fail():
    with pytest.raises(BenchError, match="no wide-band cases"):
        wide_bench.worst_cases({})
    with pytest.raises(ValueError, match="not finite"):
        wide_bench.worst_cases({(0, 0.0, 1.0): (np.array([1.2, np.nan]), np.array([0.5, 0.6]))})
