import pytest

from lna import code_step, supply_step


def pwl_pairs(line):
    words = line.split("pwl(")[1].rstrip(")").split()
    return [float(word) for word in words[0::2]], words[1::2]


@pytest.mark.parametrize("bit", range(5))
def test_trim_pins_go_from_code_15_to_16(bit):
    _, levels = pwl_pairs(code_step.trim_source(bit))
    assert levels[1] == ("{vdd}" if code_step.FROM_CODE >> bit & 1 else "0")
    assert levels[-1] == ("{vdd}" if code_step.TO_CODE >> bit & 1 else "0")


def test_trim_edges_are_100_ps():
    times, _ = pwl_pairs(code_step.trim_source(4))
    assert times[-1] - times[-2] == pytest.approx(100e-12, rel=1e-6)


def test_tone_times_increase(tmp_path):
    supply_step.write_tone(tmp_path / "tone.inc")
    times = [float(line.split()[1]) for line in (tmp_path / "tone.inc").read_text().splitlines()[1:-1]]
    assert all(after > before for before, after in zip(times, times[1:]))


def test_burst_records_do_not_overlap():
    starts = supply_step.burst_starts()
    record = supply_step.BURST + supply_step.TAIL
    assert all(after - before > record for before, after in zip(starts, starts[1:]))
    assert starts[-1] + record < supply_step.END
