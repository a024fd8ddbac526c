import json
import math
import re
import subprocess
import sys
from pathlib import Path

import pytest

from lna.trim import TrimError, load_constants, trim, trim_code

CASES = Path(__file__).parent / "cases"
CONSTANTS = CASES / "constants_standin.json"
ROOT = Path(__file__).resolve().parent.parent
NOMINAL = 10.45


def code(readings):
    return trim_code(readings, CONSTANTS)


# KNOWN ANSWERS

def test_nominal_reading_gives_reset_code():
    result = trim(NOMINAL, CONSTANTS)
    assert result.code == 16
    assert result.exact_code == 16.0
    assert result.core_ma == pytest.approx(9.0, abs=1e-12)


def test_measured_fixed_units_enter_exactly():
    constants = json.loads(CONSTANTS.read_text())
    constants["fixed_units"] = 44.25
    result = trim(NOMINAL * 1.10, constants)
    assert result.exact_code == pytest.approx(60.25 / 1.10 - 44.25, abs=1e-9)
    assert result.code == 11  # 10.52
    assert result.core_ma == pytest.approx(9.0 * 1.10 * 55.25 / 60.25, rel=1e-12)


# DESIGN CONSTANTS AGAINST THE NETLIST

def netlisted_units(name):
    path = ROOT / "build" / "netlist" / "lna_dac.spice"
    assert path.is_file(), f"{path} is missing: run make netlist first"
    for line in path.read_text().splitlines():
        if line.startswith(f"X{name} "):
            return float(re.search(r" w=([0-9.]+)u ", line).group(1))
    raise AssertionError(f"no X{name} in {path}")


def test_design_constants_follow_the_netlisted_dac():
    constants = load_constants(ROOT / "trim" / "constants.json")
    unit = netlisted_units("MU0")
    drawn = netlisted_units("MF") / unit
    assert [netlisted_units(f"MU{bit}") / unit for bit in range(constants.bits)] == [2**bit for bit in range(5)]

    # The measured count sits about two units above the drawn one, because the core current grows
    # a little faster than the replica's with the code. A typed or stale count is off by far more.
    assert abs(constants.fixed_units - drawn) < 0.1 * drawn


def test_design_constants_trim_a_typical_part_inside_the_range():
    constants = load_constants(ROOT / "trim" / "constants.json")
    result = trim(constants.idd_reset_ma, constants)
    assert 2 <= result.code <= constants.top_code - 2
    assert result.core_ma == pytest.approx(constants.target_core_ma, rel=0.5 / (constants.fixed_units + result.code))


def test_high_reading_lowers_code():
    result = trim(NOMINAL * 1.10, CONSTANTS)
    assert result.exact_code == pytest.approx(64 / 1.10 - 48, abs=1e-9)
    assert result.code == 10
    assert result.core_ma == pytest.approx(9.0 * 1.10 * 58 / 64, rel=1e-12)


def test_low_reading_raises_code():
    assert code(NOMINAL * 0.90) == 23  # 64 / 0.9 - 48 = 23.11


def test_core_reset_away_from_target():
    constants = json.loads(CONSTANTS.read_text())
    constants["core_reset_ma"] = 9.5
    result = trim(NOMINAL, constants)
    assert result.code == 13  # 9.0 * 64 / 9.5 - 48 = 12.63
    assert result.core_ma == pytest.approx(9.5 * 61 / 64, rel=1e-12)


def test_round_half_up():
    constants = json.loads(CONSTANTS.read_text())
    constants["idd_reset_ma"] = 63.5
    assert trim(64.0, constants).exact_code == 15.5
    assert trim_code(64.0, constants) == 16
    constants["idd_reset_ma"] = 64.5
    assert trim_code(64.0, constants) == 17


# RANGE ENDS

def test_code_zero_end():
    assert code(NOMINAL * 64 / 48) == 0
    assert code(NOMINAL * 1.34) == 0
    assert code(NOMINAL * 1.30) == 1  # 64 / 1.3 - 48 = 1.23


def test_code_top_end():
    assert code(NOMINAL * 64 / 79) == 31
    assert code(NOMINAL * 0.81) == 31
    assert code(NOMINAL * 0.83) == 29  # 64 / 0.83 - 48 = 29.11


@pytest.mark.parametrize("factor", [1.35, 0.80, 0.77])
def test_beyond_range_fails(factor):
    with pytest.raises(TrimError, match="outside 0..31"):
        code(NOMINAL * factor)


def test_dead_part_fails():
    with pytest.raises(TrimError, match=r"reading 0\.2 mA needs code"):
        code(0.2)


# SEVERAL READINGS

def test_order_does_not_matter():
    readings = [10.2, 10.9, 10.3333333333333, 10.05]
    forward = trim(readings, CONSTANTS)
    backward = trim(readings[::-1], CONSTANTS)
    assert forward == backward
    assert code([10.2, 10.9]) == code([10.9, 10.2]) == 15  # mean 10.55: 64 * 10.45 / 10.55 - 48 = 15.39
    assert code([9.5, 10.1]) == code([10.1, 9.5]) == 20  # mean 9.8: 20.24


def test_mean_of_two_readings():
    assert trim([10.0, 11.0], CONSTANTS).reading_ma == 10.5
    assert code([9.0, 10.6]) == 20  # mean 9.8: 64 * 10.45 / 9.8 - 48 = 20.24


# BAD READINGS

@pytest.mark.parametrize(
    "reading",
    ["10.45", None, True, math.nan, math.inf, -math.inf, 0.0, 0, -10.45, [], [10.45, "x"], [10.45, math.nan]],
)
def test_bad_reading_fails(reading):
    with pytest.raises(TrimError):
        code(reading)


def test_error_names_reading():
    with pytest.raises(TrimError, match=r"reading -3\.0 mA is not positive"):
        code(-3.0)
    with pytest.raises(TrimError, match="reading 'abc' is not a number"):
        code("abc")
    with pytest.raises(TrimError, match="no reading"):
        code([])


# CONSTANTS FILE

def test_missing_constants_file(tmp_path):
    with pytest.raises(TrimError, match="cannot be read"):
        trim(NOMINAL, tmp_path / "absent.json")


@pytest.mark.parametrize(
    "text",
    [
        "{not json",
        "[10.45, 9.0]",
        '{"idd_reset_ma": 10.45, "core_reset_ma": 9.0, "target_core_ma": 9.0, "fixed_units": 48, "reset_code": 16, "bits": 5}',
        '{"generator": "g", "idd_reset_ma": "10.45", "core_reset_ma": 9.0, "target_core_ma": 9.0, "fixed_units": 48, "reset_code": 16, "bits": 5}',
        '{"generator": "g", "idd_reset_ma": 10.45, "core_reset_ma": -9.0, "target_core_ma": 9.0, "fixed_units": 48, "reset_code": 16, "bits": 5}',
        '{"generator": "g", "idd_reset_ma": 10.45, "core_reset_ma": 9.0, "target_core_ma": 9.0, "fixed_units": 0, "reset_code": 16, "bits": 5}',
        '{"generator": "g", "idd_reset_ma": 10.45, "core_reset_ma": 9.0, "target_core_ma": 9.0, "fixed_units": 48, "reset_code": 40, "bits": 5}',
    ],
)
def test_garbled_constants_file(tmp_path, text):
    path = tmp_path / "constants.json"
    path.write_text(text)
    with pytest.raises(TrimError, match="trim constants"):
        load_constants(path)


def test_constants_from_dict_and_file_agree():
    table = json.loads(CONSTANTS.read_text())
    assert load_constants(table) == load_constants(CONSTANTS)
    assert load_constants(str(CONSTANTS)).top_code == 31


# COMMAND LINE

def run_cli(*arguments):
    return subprocess.run(
        [sys.executable, "-m", "lna.trim", *arguments],
        cwd=ROOT,
        capture_output=True,
        text=True,
        timeout=60,
    )


def test_cli_prints_code():
    result = run_cli("11.495", "--constants", str(CONSTANTS))
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines()[0] == "code = 10"


def test_cli_several_readings():
    result = run_cli("10.9", "10.2", "--constants", str(CONSTANTS))
    assert result.returncode == 0, result.stderr
    assert "code = 15" in result.stdout.splitlines()


@pytest.mark.parametrize("reading", ["10.4x", "nan", "-1", "0"])
def test_cli_garbled_reading_fails(reading):
    result = run_cli(reading, "--constants", str(CONSTANTS))
    assert result.returncode != 0
    assert result.stdout == ""
    assert "reading" in result.stderr


def test_cli_missing_constants_fails(tmp_path):
    result = run_cli("10.45", "--constants", str(tmp_path / "absent.json"))
    assert result.returncode != 0
    assert "cannot be read" in result.stderr
