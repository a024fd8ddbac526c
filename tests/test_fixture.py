import re
from pathlib import Path

import pytest

from lna import code_step, le_load, load_bench, supply_step, testbench
from lna.testbench import BenchError

ROOT = Path(__file__).resolve().parent.parent
DECKS = [ROOT / "benches" / "pulse.sp", ROOT / "benches" / "startup.sp"]
ENV = {"view": "schematic", "header": Path("header.spice"), "netlist": Path("cells.spice"), "dir": Path("."),
       "name": "tt", "temp": 27.0, "vdd": 1.2, "seed": "", "units": 9}


# NUMBERS AND PARAMETERS

@pytest.mark.parametrize("text, value", [("10u", 10e-6), ("0.1n", 0.1e-9), ("1meg", 1e6), ("1M", 1e-3),
                                         ("150f", 150e-15), ("1e-9", 1e-9), ("-2.5k", -2500.0), (".5p", 0.5e-12)])
def test_spice_numbers(text, value):
    assert testbench.spice_number(text) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["", "10 u", "u10", "1x", "1nH", "{ramp}", "1e"])
def test_garbled_spice_number_fails(text):
    with pytest.raises(BenchError, match="not a SPICE number"):
        testbench.spice_number(text)


def test_fixture_parameters():
    found = testbench.fixture_parameters(testbench.fixture_text())
    assert found["lbond"] == pytest.approx(1e-9)
    assert found["lgnd"] == pytest.approx(0.1e-9)
    assert found["ramp"] == pytest.approx(10e-6)
    assert testbench.RAMP == found["ramp"]


@pytest.mark.parametrize("text, message", [(".param lbond\n", "unparsed"), (".param lbond=\n", "unparsed"),
                                           (".param lbond=1n\n.param LBOND=2n\n", "set twice"),
                                           (".param lbond=1nn\n", "not a SPICE number")])
def test_garbled_parameters_fail(text, message):
    with pytest.raises(BenchError, match=message):
        testbench.fixture_parameters(text)


# GROUND RETURN

def element(text, name):
    (line,) = [line for line in text.splitlines() if line.split()[:1] == [name]]
    return line.split()


def ohms_per_henry(words, parameter):
    match = re.fullmatch(rf"\{{max\(([0-9.e]+)\*{parameter}, *1u\)\}}", " ".join(words[3:]))
    assert match, words
    return float(match.group(1))


def test_both_wires_carry_0_2_ohm_per_nh():
    text = testbench.fixture_text()
    bond = ohms_per_henry(element(text, "Rbond"), "lbond")
    ground = ohms_per_henry(element(text, "Rgnd"), "lgnd")
    assert bond == ground == pytest.approx(0.2e9)
    assert ground * testbench.fixture_parameter("lgnd") == pytest.approx(0.02)


def test_ground_return_runs_from_the_chip_to_node_0():
    text = testbench.fixture_text()
    assert element(text, "Lgnd")[1:4] == ["vss", "vgnd", "{lgnd}"]
    assert element(text, "Rgnd")[1:3] == ["vgnd", "0"]
    assert element(text, "Lbond")[1:4] == ["vsup", "vbond", "{lbond}"]
    assert element(text, "Rbond")[1:3] == ["vbond", "vdd"]
    assert element(text, "Cdet")[1:4] == ["rfout", "vss", "150f"]


# EVERY BENCH TAKES THE FIXTURE

def ip_supply_pins(text):
    pins = [line.split()[1:3] for line in text.splitlines() if line.lower().startswith("xdut ")]
    assert pins, "no Xdut line"
    return pins


def python_decks(folder):
    return {
        "fixture": testbench.fixture(16),
        "load": load_bench.logic_deck(ENV),
        "le_load": le_load.deck({**ENV, "dir": folder}),
        "code_step": code_step.step_deck(ENV),
        "supply_step": supply_step.step_deck(ENV, tone=False),
    }


def test_the_ip_returns_through_the_ground_model_in_every_bench(tmp_path):
    texts = {path.name: path.read_text() for path in DECKS}
    texts.update(python_decks(tmp_path))
    for name, text in texts.items():
        assert ip_supply_pins(text) == [["vdd", "vss"]], name


@pytest.mark.parametrize("path", DECKS, ids=lambda path: path.name)
def test_decks_include_the_fixture_and_host_lines_and_type_neither(path):
    text = path.read_text()
    assert ".include benches/fixture.inc" in text
    assert ".include benches/host.inc" in text
    for name in ("Vsup", "Lbond", "Lgnd", "Cdet", "Vrst", "Vsck"):
        assert not re.search(rf"^{name}\b", text, re.MULTILINE | re.IGNORECASE), name


def test_python_decks_take_the_fixture_once(tmp_path):
    for name, text in python_decks(tmp_path).items():
        assert testbench.fixture_text() in text, name
        for each in ("Lbond", "Lgnd", "Cdet", "Vsup"):
            assert len(re.findall(rf"^{each}\b", text, re.MULTILINE)) == 1, (name, each)


def test_trim_pins_tie_to_the_chip_rails():
    assert testbench.trim_pins(16) == "vss vss vss vss vdd"
    assert testbench.trim_pins(1) == "vdd vss vss vss vss"
    with pytest.raises(BenchError):
        testbench.trim_pins(32)


def test_startup_kick_has_one_spelling():
    text = (ROOT / "benches" / "startup.sp").read_text()
    kicks = [line for line in text.splitlines() if line.lower().startswith("ikick")]
    assert kicks == ["Ikick xdut.xrf.xcore.iref_gate 0 pwl(0 0 1u 20u 10u 20u 11u 0)"]
    assert "gate_line_up when v(xdut.xrf.xcore.iref_gate)" in text


def test_missing_fixture_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(testbench, "FIXTURE", tmp_path / "absent.inc")
    with pytest.raises(BenchError, match="cannot read the fixture"):
        testbench.fixture(16)


def test_parameter_that_is_an_expression_is_no_number():
    with pytest.raises(BenchError, match="no number for release"):
        testbench.fixture_parameter("release")
    with pytest.raises(BenchError, match="no number for lcase"):
        testbench.fixture_parameter("lcase")
