import math

import numpy as np
import pytest

from lna import le_load

F = 4.5e9
LOAD = 1.0e-6
LATCH = 1.5e-6


def test_minus_30_dbm_is_20_mv_open_circuit():
    assert le_load.source_amplitude(-30, 50) == pytest.approx(0.02, rel=1e-9)


# TONE AMPLITUDE

def tone(amplitude, stop=40e-9, offset=0.3, seed=3):
    """A tone with a DC level at uneven steps of 5 to 9 ps, as the transient takes them."""
    steps = np.random.default_rng(seed).uniform(5e-12, 9e-12, int(stop / 5e-12))
    t = np.concatenate(([0.0], np.cumsum(steps)))
    t = t[t <= stop]
    return t, offset + amplitude(t) * np.sin(2 * np.pi * F * t + 0.7)


def test_amplitude_known_answer():
    t, v = tone(lambda t: np.full_like(t, 0.05))
    _, amplitude = le_load.tone_amplitude(t, v, F, 1e-9, 39e-9)
    assert amplitude == pytest.approx(0.05, rel=1e-2)  # linear interpolation between steps reads low


def test_halved_tone_reads_6_db_down():
    t, v = tone(lambda t: np.where(t < 20e-9, 0.05, 0.025))
    centres, amplitude = le_load.tone_amplitude(t, v, F, 1e-9, 39e-9)
    early = amplitude[centres < 18e-9]
    late = amplitude[centres > 22e-9]
    assert 20 * np.log10(np.mean(late) / np.mean(early)) == pytest.approx(-6.02, abs=0.05)


def test_wrong_frequency_does_not_read_the_tone():
    t, v = tone(lambda t: np.full_like(t, 0.05))
    _, amplitude = le_load.tone_amplitude(t, v, 2 * F, 1e-9, 39e-9)
    assert np.max(amplitude) < 0.005


def test_amplitude_window_must_lie_in_the_record():
    t, v = tone(lambda t: np.full_like(t, 0.05))
    with pytest.raises(ValueError, match="outside the record"):
        le_load.tone_amplitude(t, v, F, 1e-9, 50e-9)
    with pytest.raises(ValueError, match="fewer than 2 blocks"):
        le_load.tone_amplitude(t, v, F, 1e-9, 2e-9)


def test_garbled_record_fails():
    t, v = tone(lambda t: np.full_like(t, 0.05))
    v[100] = np.nan
    with pytest.raises(ValueError, match="not finite"):
        le_load.tone_amplitude(t, v, F, 1e-9, 39e-9)
    with pytest.raises(ValueError, match="backwards"):
        le_load.tone_amplitude(t[::-1], v, F, 1e-9, 39e-9)


# DISTURBANCE

TIMES = np.arange(0, 3e-6, 1e-9)


def blocks(after_latch, shifting=lambda t: np.ones_like(t)):
    before = np.ones_like(TIMES)
    during = shifting(TIMES)
    return np.where(TIMES < LOAD, before, np.where(TIMES < LATCH, during, after_latch(TIMES - LATCH)))


def test_dip_known_answer():
    tau = 100e-9
    figures = le_load.disturbance(TIMES, blocks(lambda x: 1.2 * (1 - 0.5 * np.exp(-x / tau))), LOAD, LATCH)
    assert figures["before"] == pytest.approx(1.0)
    assert figures["final"] == pytest.approx(1.2, rel=1e-6)
    assert figures["dip_db"] == pytest.approx(20 * math.log10(0.5), abs=0.01)
    assert figures["rise_db"] == pytest.approx(0, abs=1e-4)
    back = tau * math.log(0.5 / (1 - 10 ** (-0.1 / 20)))
    assert figures["back_s"] == pytest.approx(back, abs=1.5e-9)


@pytest.mark.parametrize("dip_first", [True, False])
def test_dip_and_rise_in_either_order(dip_first):
    def after(x):
        first = np.where((x > 10e-9) & (x < 20e-9), 0.5 if dip_first else 1.5, 1.0)
        second = np.where((x > 40e-9) & (x < 50e-9), 1.5 if dip_first else 0.5, 1.0)
        return 1.2 * first * second
    figures = le_load.disturbance(TIMES, blocks(after), LOAD, LATCH)
    assert figures["dip_db"] == pytest.approx(20 * math.log10(0.5), abs=1e-6)
    assert figures["rise_db"] == pytest.approx(20 * math.log10(1.5), abs=1e-6)
    assert figures["back_s"] == pytest.approx(50e-9, abs=1e-9)


def test_old_code_before_the_latch_is_no_dip():
    # The old code's lower gain holds until the latch; only the edges' bump is taken against it.
    shifting = lambda t: np.where(np.abs(t - 1.2e-6) < 2e-9, 1.01, 1.0)
    figures = le_load.disturbance(TIMES, blocks(lambda x: np.full_like(x, 1.2), shifting), LOAD, LATCH)
    assert figures["dip_db"] == pytest.approx(0, abs=1e-9)
    assert figures["back_s"] == 0.0
    assert figures["feedthrough_db"] == pytest.approx(20 * math.log10(1.01), abs=1e-6)


def test_unsettled_output_fails():
    with pytest.raises(ValueError, match="still moving"):
        le_load.disturbance(TIMES, blocks(lambda x: 1.2 * (1 - 0.5 * np.exp(-x / 2e-6))), LOAD, LATCH)


def test_outside_the_band_at_the_end_fails():
    amplitude = blocks(lambda x: np.full_like(x, 1.2))
    amplitude[-1] *= 1.05
    with pytest.raises(ValueError, match="end of the record"):
        le_load.disturbance(TIMES, amplitude, LOAD, LATCH)


def test_garbled_blocks_fail():
    amplitude = blocks(lambda x: np.full_like(x, 1.2))
    amplitude[5] = 0
    with pytest.raises(ValueError, match="zero or negative"):
        le_load.disturbance(TIMES, amplitude, LOAD, LATCH)
    with pytest.raises(ValueError, match="no reference windows"):
        le_load.disturbance(TIMES[:1700], blocks(lambda x: np.full_like(x, 1.2))[:1700], LOAD, LATCH)
    with pytest.raises(ValueError, match="lengths differ"):
        le_load.disturbance(TIMES, amplitude[:-1], LOAD, LATCH)
