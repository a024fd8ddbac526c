import numpy as np
import pytest

from lna import bond_sweep

FREQ = np.logspace(np.log10(0.3e9), np.log10(3e9), 401)


def rising(freq, slope=6.0):
    """S21 in dB that rises by slope dB per octave."""
    return slope * np.log2(freq / 1e9)


def with_plateau(freq, start=0.9e9, stop=1.1e9):
    """Rising at 6 dB per octave except flat from start to stop."""
    octaves = np.log2(freq / 1e9)
    flat = np.clip(octaves, np.log2(start / 1e9), np.log2(stop / 1e9)) - np.log2(start / 1e9)
    return 6.0 * (octaves - flat)


def test_rising_s21_has_no_plateau():
    found, _, slope = bond_sweep.plateau(FREQ, rising(FREQ))
    assert not found
    assert slope == pytest.approx(6.0, rel=1e-6)


def test_flat_stretch_is_a_plateau_where_it_is():
    found, where, slope = bond_sweep.plateau(FREQ, with_plateau(FREQ))
    assert found
    assert 0.9e9 <= where <= 1.1e9
    assert slope == pytest.approx(0.0, abs=1e-9)


def test_slow_rise_alone_is_no_plateau():
    # under the limit everywhere, with no faster rise on either side
    found, _, _ = bond_sweep.plateau(FREQ, rising(FREQ, slope=0.5))
    assert not found


def test_flattening_only_at_the_top_is_no_plateau():
    freq = FREQ
    s21 = np.where(freq < 1.8e9, rising(freq), rising(np.full_like(freq, 1.8e9)))
    found, where, _ = bond_sweep.plateau(freq, s21)
    assert not found
    assert where >= 1.8e9


@pytest.mark.parametrize("freq, s21, message", [
    (FREQ[::-1], with_plateau(FREQ)[::-1], "not strictly increasing"),
    (FREQ, np.where(FREQ > 1e9, np.nan, 0.0), "not finite"),
    (FREQ, rising(FREQ)[:-1], "lengths differ"),
    (np.linspace(3e9, 4e9, 20), np.zeros(20), "fewer than 3 points"),
])
def test_garbled_records_fail(freq, s21, message):
    with pytest.raises(ValueError, match=message):
        bond_sweep.plateau(freq, s21)
