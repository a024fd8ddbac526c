import shutil
from pathlib import Path

import pytest

from lna.testbench import BenchError
from lna.trim import load_constants
from lna.trim_yield import Part, parse_figures, part, read_run, steps_off_target, summary, table

CASES = Path(__file__).parent / "cases"
CONSTANTS = load_constants(CASES / "constants_standin.json")
TRIMMED = CASES / "trim_yield_trimmed.log"
REJECTED = CASES / "trim_yield_rejected.log"


# STEPS OFF TARGET

def test_steps_known_answer():
    # 48 fixed units at code 16: one step is 9.6 / 64 = 0.15 mA
    assert steps_off_target(9.6, 16, CONSTANTS) == pytest.approx(4.0, abs=1e-12)
    assert steps_off_target(9.0, 20, CONSTANTS) == 0.0


def test_steps_sign_follows_the_current():
    assert steps_off_target(8.9, 16, CONSTANTS) < 0 < steps_off_target(9.1, 16, CONSTANTS)


@pytest.mark.parametrize("core", [0.0, -1.0, float("nan"), float("inf")])
def test_steps_of_a_dead_part_fail(core):
    with pytest.raises(BenchError):
        steps_off_target(core, 16, CONSTANTS)


# PRINTOUT

def test_trimmed_part_known_answer():
    each = part("a", parse_figures(TRIMMED.read_text()))
    assert each == Part("a", 8.5712, 26.289, 26, -0.2249)


def test_rejected_part_is_kept_without_a_code():
    each = part("b", parse_figures(REJECTED.read_text()))
    assert each.code is None and each.error_steps is None
    assert each.exact_code == pytest.approx(-1.01)


@pytest.mark.parametrize("old, new", [
    ("trim_code = 26", "trim_code = twenty"),
    ("trim_code = 26", "trim_code = nan"),
    ("trim_code = 26", "trim_code = 26.5"),
    ("trim_rejected = 0", "trim_rejected = 2"),
    ("trim_error_lsb = -0.2249\n", ""),
    ("tester_idd_ma = 8.5712", "tester_idd_ma = 0"),
    ("trim_code = 26", "trim_code = 26\ntrim_code = 27"),
])
def test_garbled_printout_fails(old, new):
    text = TRIMMED.read_text()
    assert old in text
    with pytest.raises(BenchError):
        part("c", parse_figures(text.replace(old, new)))


def test_rejected_part_with_a_code_fails():
    with pytest.raises(BenchError, match="rejected"):
        part("d", parse_figures(REJECTED.read_text() + "trim_code = 0\n"))


# SUMMARY

def parts():
    return [Part("p1", 9.0, 20.4, 20, 0.5), Part("p2", 11.0, 1.4, 1, -1.2), Part("p3", 14.0, -1.01, None, None),
            Part("p4", 10.0, 12.0, 12, 0.0)]


def test_summary_known_answer():
    result = summary(parts(), 31)
    assert result["samples"] == 4
    assert result["rejected"] == ["p3"]
    assert result["outside"] == ["p2"]
    assert result["off_one_step"] == ["p2"]
    assert result["codes"] == (1, 20)
    assert result["errors"] == (-1.2, 0.5)
    low, high, mean, sigma = result["reading"]
    assert (low, high, mean) == (9.0, 14.0, 11.0)
    assert sigma == pytest.approx((14 / 3) ** 0.5, rel=1e-12)


def test_summary_same_in_both_orders():
    assert summary(parts(), 31) == summary(list(reversed(parts())), 31)
    assert table({"x": parts()}, 31) == table({"x": list(reversed(parts()))}, 31)


def test_summary_of_nothing_fails():
    with pytest.raises(BenchError):
        summary([], 31)


def test_table_counts_the_rejected_part():
    row = table({"fast": parts()}, 31).splitlines()[2]
    assert row.startswith("| fast | 4 | 1 | 1 | 1 to 20 |")


# RUN FOLDER

def run_folder(root, logs):
    for number, log in enumerate(logs, 1):
        folder = root / "spec" / "trim" / f"fast_sample_{number}"
        folder.mkdir(parents=True)
        shutil.copy(log, folder / "command.log")
    return root


def test_run_folder_known_answer(tmp_path):
    found = read_run(run_folder(tmp_path, [TRIMMED, REJECTED]), "trim", ["fast"], 2)
    assert [each.code for each in found["fast"]] == [26, None]


def test_missing_sample_fails(tmp_path):
    with pytest.raises(BenchError, match="not 1..3"):
        read_run(run_folder(tmp_path, [TRIMMED, REJECTED]), "trim", ["fast"], 3)


def test_missing_corner_fails(tmp_path):
    with pytest.raises(BenchError, match="slow"):
        read_run(run_folder(tmp_path, [TRIMMED]), "trim", ["fast", "slow"], 1)


def test_failed_sample_fails(tmp_path):
    root = run_folder(tmp_path, [TRIMMED, REJECTED])
    (root / "spec" / "trim" / "fast_sample_2" / "command.log").write_text("tester_idd_ma = 9.1\n")
    with pytest.raises(BenchError, match="fast_sample_2"):
        read_run(root, "trim", ["fast"], 2)
