import re

import numpy as np
import pytest

from lna import load_bench, testbench
from lna.testbench import BenchError

RELEASE = 11e-6  # the fixture's ramp of 10 us and 1 us more


def time_of(word):
    """A PWL time, with the fixture's release time put in for {release} and {release+offset}."""
    match = re.fullmatch(r"\{release(?:\+([^}]+))?\}", word)
    if match:
        return RELEASE + (float(match.group(1)) if match.group(1) else 0.0)
    return float(word)


def line_points(text, name):
    """Time and level (in units of vdd) of one PWL source of the host lines."""
    source = re.search(rf"^V{name} \S+ 0 pwl\((.*)\)$", text, re.MULTILINE).group(1).split()
    levels = [0.0 if level == "0" else 1.0 if level == "{vdd}" else float(level[1:].split("*")[0])
              for level in source[1::2]]
    return np.array([time_of(time) for time in source[0::2]]), np.array(levels)


def level_at(text, name, time):
    times, levels = line_points(text, name)
    return float(np.interp(time, times, levels))


def rising_edges(text, name):
    times, levels = line_points(text, name)
    return [times[index] for index in range(1, len(times)) if levels[index - 1] == 0 and levels[index] > 0]


# BIT ORDER

def test_sdi_bits_are_msb_first():
    assert load_bench.sdi_bits(1) == [0, 0, 0, 0, 1]
    assert load_bench.sdi_bits(16) == [1, 0, 0, 0, 0]
    assert load_bench.sdi_bits(11) == [0, 1, 0, 1, 1]


@pytest.mark.parametrize("code", [-1, 32, 3.0, "3", True, None])
def test_codes_outside_the_register_fail(code):
    with pytest.raises(BenchError, match="not one of"):
        load_bench.sdi_bits(code)


@pytest.mark.parametrize("code, bits", [(1, [0, 0, 0, 0, 1]), (11, [0, 1, 0, 1, 1]), (16, [1, 0, 0, 0, 0]),
                                        (22, [1, 0, 1, 1, 0])])
def test_sdi_holds_each_bit_at_the_rising_sck_edge(code, bits):
    text = load_bench.host_lines([(code, 20e-6)])
    edges = rising_edges(text, "sck")
    assert len(edges) == 5
    half_edge = load_bench.EDGE / 2
    assert [round(level_at(text, "sdi", edge + half_edge)) for edge in edges] == bits

    # SDI is steady from a quarter period before the edge until well after it.
    for edge in edges:
        assert level_at(text, "sdi", edge - load_bench.SCK_PERIOD / 8) == level_at(text, "sdi", edge + load_bench.SCK_PERIOD / 2)


def test_le_rises_once_after_the_last_sck_edge_with_sck_low():
    text = load_bench.host_lines([(11, 20e-6)])
    latch = rising_edges(text, "le")
    assert len(latch) == 1
    sck_times, sck_levels = line_points(text, "sck")
    last_fall = sck_times[-1]
    assert sck_levels[-1] == 0
    assert latch[0] > last_fall
    assert level_at(text, "sck", latch[0] + load_bench.EDGE / 2) == 0


def test_edges_last_two_nanoseconds():
    text = load_bench.host_lines([(16, 20e-6)])
    times, levels = line_points(text, "sck")
    start = rising_edges(text, "sck")[0]
    index = list(times).index(start)
    assert times[index + load_bench.EDGE_POINTS - 1] - times[index - 1] == pytest.approx(2e-9, rel=1e-6)
    assert levels[index - 1] == 0 and levels[index + load_bench.EDGE_POINTS - 1] == 1
    assert np.all(np.diff(times) > 0)


def test_reset_is_held_low_over_the_ramp_and_released_after_it():
    text = load_bench.host_lines([(1, 20e-6)])
    assert level_at(text, "rst", 5e-6) == 0
    assert level_at(text, "rst", RELEASE - 1e-9) == 0
    assert level_at(text, "rst", RELEASE + load_bench.RESET_EDGE / 2) == pytest.approx(0.5)
    assert level_at(text, "rst", RELEASE + load_bench.RESET_EDGE) == 1
    times, _ = line_points(text, "rst")
    assert times[-1] - times[1] == pytest.approx(10e-9, rel=1e-6)
    assert np.all(np.diff(times) > 0)


def test_reset_release_follows_the_supply_ramp():
    release = testbench.fixture_parameters(testbench.fixture_text())["release"]
    match = re.fullmatch(r"\{ramp\+([^}]+)\}", release)
    assert match, release
    assert testbench.spice_number(match.group(1)) == pytest.approx(1e-6)
    assert testbench.RAMP == pytest.approx(10e-6)
    assert RELEASE == pytest.approx(testbench.RAMP + 1e-6)
    assert RELEASE < load_bench.FIRST_LOAD


def test_idle_lines_hold_low():
    text = load_bench.host_lines([])
    for name in ("sck", "sdi", "le"):
        assert re.search(rf"^V{name} {name}_drive 0 0$", text, re.MULTILINE)
        assert re.search(rf"^R{name} {name}_drive {name} 100$", text, re.MULTILINE)


def test_committed_host_lines_are_current(tmp_path):
    path = tmp_path / "host.inc"
    load_bench.write_host_lines(path)
    assert load_bench.HOST_LINES.read_text() == path.read_text()


def test_overlapping_loads_fail():
    with pytest.raises(BenchError, match="before its last edge"):
        load_bench.host_lines([(1, 20e-6), (2, 20e-6 + 1e-9)])


# FIGURES

def test_settled_takes_the_later_window():
    assert load_bench.settled(1.0e-3, 1.0005e-3, "code 1") == 1.0005e-3


@pytest.mark.parametrize("early, late", [(1.0e-3, 1.002e-3), (1.002e-3, 1.0e-3)])
def test_moving_current_fails_both_ways(early, late):
    with pytest.raises(BenchError, match="still moving"):
        load_bench.settled(early, late, "code 1")


@pytest.mark.parametrize("value", [0.0, -1e-3, float("nan"), None])
def test_garbled_window_fails(value):
    with pytest.raises(BenchError, match="not a positive current"):
        load_bench.settled(value, 1e-3, "code 1")


def test_load_error_known_answer():
    direct = {1: 1.0e-3, 2: 2.0e-3}
    assert load_bench.load_error_pct({1: 1.01e-3, 2: 1.96e-3}, direct) == (2, pytest.approx(2.0))
    assert load_bench.load_error_pct({1: 0.98e-3, 2: 2.01e-3}, direct) == (1, pytest.approx(2.0))


def test_load_error_ignores_the_order_of_the_codes():
    direct = {1: 1.0e-3, 2: 2.0e-3, 4: 4.0e-3}
    logic = {4: 4.0e-3, 2: 2.002e-3, 1: 1.05e-3}
    reordered = dict(reversed(list(direct.items())))
    assert load_bench.load_error_pct(logic, direct) == load_bench.load_error_pct(logic, reordered) == (1, pytest.approx(5.0))


def test_one_unit_is_well_past_the_bound():
    # one DAC unit in about 43 at code 1
    direct = {1: 43.0, 2: 44.0}
    _, error = load_bench.load_error_pct({1: 44.0, 2: 43.0}, direct)
    assert error > 4 * 0.5


def test_load_error_needs_the_same_codes():
    with pytest.raises(BenchError, match="codes differ"):
        load_bench.load_error_pct({1: 1e-3}, {1: 1e-3, 2: 2e-3})
    with pytest.raises(BenchError, match="direct replica current"):
        load_bench.load_error_pct({1: 1e-3}, {1: 0.0})


def test_probes_gain_one_level():
    assert load_bench.top_level("@q.xdut.xcore.xbias_xqr.qnpn13g2[ic]") == "@q.xdut.xrf.xcore.xbias_xqr.qnpn13g2[ic]"
    with pytest.raises(BenchError):
        load_bench.top_level("v(vdd)")
