from pathlib import Path

import pytest

from lna.mismatch_share import GROUPS, classify, keep_only, shares
from lna.testbench import BenchError

CASES = Path(__file__).parent / "cases"
STANDIN = CASES / "share_core_standin.spice"


def names(text, groups, group):
    lines = text.splitlines()
    return sorted(lines[index].split()[0] for index, each in groups.items() if each == group)


# GROUPS

def test_groups_known_answer():
    text = STANDIN.read_text()
    groups = classify(text)
    assert names(text, groups, "reference_pair") == ["X1", "X2"]
    assert names(text, groups, "reference_mirror") == ["X3"]
    assert names(text, groups, "reference_resistor") == ["X5"]
    assert names(text, groups, "dac") == ["X10", "X11", "X12", "X6", "X7", "X8", "X9"]
    assert names(text, groups, "replica") == ["Xbias_XQR"]
    assert len(names(text, groups, "q1")) == 9
    assert names(text, groups, "rb_rse") == ["X14", "X15", "X16", "X18"]
    assert names(text, groups, "rest") == ["X13", "X17", "X19", "X20", "X4"]


def test_groups_do_not_hang_on_device_order():
    lines = STANDIN.read_text().splitlines()
    body = lines[2:-1]
    text = "\n".join(lines[:2] + body[::-1] + lines[-1:])
    groups = classify(text)
    assert names(text, groups, "rb_rse") == ["X14", "X15", "X16", "X18"]
    assert names(text, groups, "dac") == ["X10", "X11", "X12", "X6", "X7", "X8", "X9"]


def test_missing_replica_fails():
    text = STANDIN.read_text().replace("Xbias_XQR x", "Xbias_XQX x")
    with pytest.raises(BenchError, match="replica"):
        classify(text)


def test_garbled_parameter_fails():
    text = STANDIN.read_text().replace("l=60.1u w=0.965u", "l=60.1u 0.965u")
    with pytest.raises(BenchError, match="unparsed"):
        classify(text)


# COPIES

def test_copy_keeps_only_the_group():
    text = STANDIN.read_text()
    groups = classify(text)
    copy = keep_only(text, groups, "replica").splitlines()
    kept = [line for line in copy if line.split() and line.split()[0] in ("Xbias_XQR", "X5", "Cw0")]
    assert kept == ["X5 VDD xiref_nr VSS rppd l=60.1u w=0.965u b=0 mm_ok=0",
                    "Xbias_XQR x xbias_qb xbias_qe_strap1 VSS npn13g2 nx=1",
                    "Cw0 COLL VSS 1f"]
    assert sum("mm_ok=0" in line for line in copy) == len(groups) - 1
    assert keep_only(text, groups, None) == text


def test_copy_of_a_switched_device_fails():
    text = STANDIN.read_text().replace("nx=1\nXgain_XQ1_1", "nx=1 mm_ok=1\nXgain_XQ1_1")
    with pytest.raises(BenchError, match="already"):
        keep_only(text, classify(text), "q1")


# SHARES

def readings():
    spread = {"all": [9.0, 10.0, 11.0], "replica": [9.2, 10.0, 10.8]}
    spread.update({group: [10.0, 10.0, 10.0] for group in GROUPS if group not in spread})
    return spread


def test_shares_known_answer():
    spread = readings()
    spread["q1"] = [9.4, 10.0, 10.6]
    mean, total, summed, rows = shares(spread)
    assert mean == 10.0 and total == pytest.approx(10.0)
    assert summed == pytest.approx(10.0)
    assert rows["replica"] == pytest.approx((8.0, 64.0))
    assert rows["q1"] == pytest.approx((6.0, 36.0))
    assert rows["dac"] == (0.0, 0.0)


def test_shares_same_in_both_orders():
    backwards = {key: values[::-1] for key, values in reversed(list(readings().items()))}
    assert shares(backwards) == shares(readings())


@pytest.mark.parametrize("change", ["missing", "nan", "flat"])
def test_garbled_readings_fail(change):
    spread = readings()
    if change == "missing":
        del spread["dac"]
    elif change == "nan":
        spread["q1"][1] = float("nan")
    else:
        spread["all"] = [10.0, 10.0, 10.0]
    with pytest.raises(BenchError):
        shares(spread)
