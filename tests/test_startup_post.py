import json
import shutil
from pathlib import Path

import pytest

from lna import startup_post

CASES = Path(__file__).parent / "cases"
CONSTANTS = CASES / "constants_standin.json"


def copy_case(name, folder):
    target = folder / name
    shutil.copytree(CASES / name, target)
    return target


# FLOOR

def test_floor_from_reset_code_core_current():
    assert startup_post.conducting_floor(CONSTANTS) == pytest.approx(2.25e-3)


def test_floor_from_project_constants_is_milliamps():
    assert 1e-3 < startup_post.conducting_floor() < 5e-3


@pytest.mark.parametrize("change", ["missing_key", "zero", "not_json"])
def test_floor_bad_constants(change, tmp_path):
    path = tmp_path / "constants.json"
    table = json.loads(CONSTANTS.read_text())
    if change == "missing_key":
        del table["core_reset_ma"]
    elif change == "zero":
        table["core_reset_ma"] = 0
    path.write_text("{" if change == "not_json" else json.dumps(table))
    with pytest.raises(ValueError):
        startup_post.conducting_floor(path)


# FIGURES

def test_settled_part():
    found = startup_post.figures(CASES / "startup_settled", CONSTANTS)
    assert found["core_forced_ma"] == pytest.approx(9.2)
    assert found["t_settle_ramp_10us_us"] == pytest.approx(1.9)
    assert found["t_settle_ramp_1ms_us"] == pytest.approx(0.38)
    assert found["t_settle_us"] == pytest.approx(1.9)
    assert list(found)[-1] == "t_settle_us"


def test_slower_ramp_picked_either_way():
    early = startup_post.figures(CASES / "startup_settled", CONSTANTS)
    late = startup_post.figures(CASES / "startup_late_1ms", CONSTANTS)
    assert late["t_settle_ramp_1ms_us"] == pytest.approx(1.9)
    assert late["t_settle_us"] == pytest.approx(early["t_settle_us"])
    assert startup_post.slowest({"ramp_10us": 1.9e-6, "ramp_1ms": 0.38e-6}) == ("ramp_10us", 1.9e-6)
    assert startup_post.slowest({"ramp_1ms": 1.9e-6, "ramp_10us": 0.38e-6}) == ("ramp_1ms", 1.9e-6)


def test_dead_reference_fails_although_runs_agree():
    with pytest.raises(ValueError, match="below the conducting floor"):
        startup_post.figures(CASES / "startup_dead", CONSTANTS)


def test_ramp_that_never_starts_fails(tmp_path):
    folder = copy_case("startup_settled", tmp_path)
    shutil.copy(CASES / "startup_dead" / "ramp_1ms.dat", folder / "ramp_1ms.dat")
    with pytest.raises(ValueError, match="never started"):
        startup_post.figures(folder, CONSTANTS)


@pytest.mark.parametrize("change", ["missing_forced", "missing_ramp", "garbled_line", "header_only", "wrong_vector"])
def test_bad_run_folder(change, tmp_path):
    folder = copy_case("startup_settled", tmp_path)
    forced = folder / "forced.dat"
    ramp = folder / "ramp_10us.dat"
    if change == "missing_forced":
        forced.unlink()
    elif change == "missing_ramp":
        ramp.unlink()
    elif change == "garbled_line":
        lines = ramp.read_text().splitlines()
        lines[3] = lines[3].replace("e-05", "e-0x")
        ramp.write_text("\n".join(lines) + "\n")
    elif change == "header_only":
        forced.write_text(forced.read_text().splitlines()[0] + "\n")
    elif change == "wrong_vector":
        forced.write_text(forced.read_text().replace("core_ic", "idd", 1))
    with pytest.raises(ValueError):
        startup_post.figures(folder, CONSTANTS)


def test_main_fails_without_run_folder(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(ValueError, match="SIGNOFF_DIR"):
        startup_post.main()
