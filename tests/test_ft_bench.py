import math

import pytest

from lna import ft_bench
from lna.testbench import BenchError


def sweep_log(currents, gains, slope_gains, frequencies=(10e9, 5e9)):
    lines = ["No. of Data Rows : 1"]
    lines += [f"ic_{index} = {current:.10e}" for index, current in enumerate(currents)]
    lines.append(f"h21_frequency = {frequencies[0]:.10e}")
    lines += [f"h21_{index} = {gain:.10e}" for index, gain in enumerate(gains)]
    lines.append(f"h21_slope_frequency = {frequencies[1]:.10e}")
    lines += [f"h21_slope_{index} = {gain:.10e}" for index, gain in enumerate(slope_gains)]
    return "\n".join(lines) + "\n"


THREE = sweep_log([1e-4, 1e-3, 4e-3], [10.0, 30.0, 20.0], [20.0, 60.0, 40.0])


# INTERPOLATION

def test_interpolation_is_linear_in_log_current():
    assert ft_bench.interpolate([1e-3, 4e-3], [100.0, 200.0], 2e-3) == pytest.approx(150.0)
    assert ft_bench.interpolate([1e-3, 4e-3, 16e-3], [100.0, 200.0, 100.0], 8e-3) == pytest.approx(150.0)


def test_interpolation_at_a_point_and_the_ends():
    currents, values = [1e-3, 2e-3, 4e-3], [100.0, 300.0, 200.0]
    for current, value in zip(currents, values):
        assert ft_bench.interpolate(currents, values, current) == pytest.approx(value)


@pytest.mark.parametrize("currents, values, current", [
    ([1e-3, 4e-3], [100.0, 200.0], 0.5e-3),
    ([1e-3, 4e-3], [100.0, 200.0], 5e-3),
    ([4e-3, 1e-3], [100.0, 200.0], 2e-3),
    ([1e-3, 1e-3], [100.0, 200.0], 1e-3),
    ([1e-3, 4e-3], [100.0], 2e-3),
])
def test_interpolation_outside_or_unsorted_fails(currents, values, current):
    with pytest.raises(BenchError):
        ft_bench.interpolate(currents, values, current)


def test_crossing_known_answer():
    assert ft_bench.rising_crossing([1e-3, 4e-3, 8e-3], [100.0, 200.0, 150.0], 150.0) == pytest.approx(2e-3)
    with pytest.raises(BenchError):
        ft_bench.rising_crossing([1e-3, 4e-3], [160.0, 200.0], 150.0)
    with pytest.raises(BenchError):
        ft_bench.rising_crossing([1e-3, 4e-3], [100.0, 140.0], 150.0)


# PEAK

@pytest.mark.parametrize("values, best", [
    ([1.0, 3.0, 2.9, 1.0], 1),
    ([1.0, 2.9, 3.0, 1.0], 2),
    ([1.0, 2.0, 3.0, 2.5, 2.0], 2),
    ([2.0, 2.5, 3.0, 2.0, 1.0], 2),
])
def test_peak_takes_the_greater_in_either_order(values, best):
    assert ft_bench.peak([float(index + 1) for index in range(len(values))], values) == best


@pytest.mark.parametrize("values", [[3.0, 2.0, 1.0], [1.0, 2.0, 3.0], [1.0, 2.0]])
def test_peak_at_an_end_fails(values):
    with pytest.raises(BenchError):
        ft_bench.peak([float(index + 1) for index in range(len(values))], values)


# SWEEP OUTPUT

def test_sweep_table_known_answer():
    rows = ft_bench.sweep_table(THREE, [0.80, 0.85, 0.90])
    assert [row["ic"] for row in rows] == [1e-4, 1e-3, 4e-3]
    assert [row["ft"] for row in rows] == pytest.approx([100e9, 300e9, 200e9])
    assert [row["ft_slope"] for row in rows] == pytest.approx([100e9, 300e9, 200e9])


@pytest.mark.parametrize("change", [
    ("h21_1 = 3.0000000000e+01\n", ""),
    ("ic_2 = 4.0000000000e-03\n", ""),
    ("h21_slope_frequency = 5.0000000000e+09\n", ""),
    ("h21_1 = 3.0000000000e+01", "h21_1 = 3.00000000x0e+01"),
    ("h21_1 = 3.0000000000e+01", "h21_1 = 3.0000000000e+01 3.0"),
    ("h21_1 = 3.0000000000e+01", "h21_1 = nan"),
    ("ic_0 = 1.0000000000e-04", "ic_0 = 1.0000000000e-04\nic_0 = 1.0000000000e-04"),
    ("ic_0 = 1.0000000000e-04", "ic_0 = -1.0000000000e-04"),
    ("h21_frequency = 1.0000000000e+10", "h21_frequency = 1.0000000000e+09"),
])
def test_garbled_or_missing_line_fails(change):
    assert change[0] in THREE
    with pytest.raises(BenchError):
        ft_bench.sweep_table(THREE.replace(change[0], change[1]), [0.80, 0.85, 0.90])


def test_slope_checked_up_to_the_peak():
    rows = ft_bench.sweep_table(sweep_log([1e-4, 1e-3, 4e-3], [10.0, 30.0, 20.0], [20.0, 60.0, 30.0]), [0.8, 0.85, 0.9])
    ft_bench.check_slope(rows, 1)
    rows = ft_bench.sweep_table(sweep_log([1e-4, 1e-3, 4e-3], [10.0, 30.0, 20.0], [20.0, 54.0, 40.0]), [0.8, 0.85, 0.9])
    with pytest.raises(BenchError, match="slope"):
        ft_bench.check_slope(rows, 1)


# DECK

def test_deck_prints_every_name():
    voltages = ft_bench.points()
    assert voltages[0] == ft_bench.VBE_START and voltages[-1] == ft_bench.VBE_STOP
    assert all(math.isclose(later - earlier, ft_bench.VBE_STEP) for earlier, later in zip(voltages, voltages[1:]))
    deck = ft_bench.deck("header.spice", 1.1, voltages[:3])
    printed = {word for line in deck.splitlines() if line.startswith("print ") for word in line.split()[1:]}
    assert printed == set(ft_bench.names(3)) | {"h21_frequency", "h21_slope_frequency"}
    assert deck.count(" npn13G2 Nx=1") == 3
    assert "Vc2 c2 0 dc 1.1" in deck
