from pathlib import Path

import pytest

from lna import stimulus

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).resolve().parent.parent


def test_generated_times_increase(tmp_path):
    path = tmp_path / "uwb_pulse.inc"
    stimulus.write(path)
    points = stimulus.read_pwl(path)
    assert len(points) == len(stimulus.pwl_points())
    stimulus.check_times(points)


def test_committed_pulse_is_current(tmp_path):
    path = tmp_path / "uwb_pulse.inc"
    stimulus.write(path)
    assert (ROOT / "benches" / "uwb_pulse.inc").read_text() == path.read_text()


def test_repeated_time_fails():
    points = stimulus.read_pwl(CASES / "pwl_repeated_time.inc")
    with pytest.raises(ValueError, match="does not follow"):
        stimulus.check_times(points)


@pytest.mark.parametrize("times", [[0.0, 2e-5, 1e-5], [0.0, 1e-9, 1e-9], [0.0, float("nan")]])
def test_non_increasing_time_fails(times):
    with pytest.raises(ValueError, match="does not follow"):
        stimulus.check_times([(t, 0.0) for t in times])
