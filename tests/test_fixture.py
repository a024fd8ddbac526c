import ast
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
        "supply_tone": supply_step.step_deck(ENV, tone=True),
    }


def test_the_ip_returns_through_the_ground_model_in_every_bench(tmp_path):
    texts = {path.name: path.read_text() for path in DECKS}
    texts.update(python_decks(tmp_path))
    for name, text in texts.items():
        assert ip_supply_pins(text) == [["vdd", "vss"]], name


@pytest.mark.parametrize("path", DECKS, ids=lambda path: path.name)
def test_decks_take_the_fixture_and_host_lines(path):
    text = path.read_text()
    assert ".include benches/fixture.inc" in text
    assert re.search(r"^\.param termination=\{(terminated|driven|ports)\}$", text, re.MULTILINE)
    assert ".include benches/host.inc" in text
    for name in ("Vrst", "Vsck"):
        assert not re.search(rf"^{name}\b", text, re.MULTILINE | re.IGNORECASE), name


def test_python_decks_take_the_fixture_once(tmp_path):
    for name, text in python_decks(tmp_path).items():
        assert len(re.findall(rf"^\.include {re.escape(str(testbench.FIXTURE))}$", text, re.MULTILINE)) == 1, name
        assert len(re.findall(r"^\.param termination=\{\w+\}$", text, re.MULTILINE)) == 1, name


# NO BENCH WRITES ITS OWN FIXTURE
# The ports, terminations, supply, ground and detector are the fixture's. Every deck and every
# string that a bench script can put in a deck is read for elements that would replace them.

FIXTURE_ELEMENTS = {"vsup", "lbond", "rbond", "lgnd", "rgnd", "cdet", "v1", "v2", "rsource", "rload"}


def element_faults(line):
    words = line.replace("{}", "x").split()
    if len(words) < 3 or not words[0][0].isalpha() or words[0].startswith((".", "*")):
        return []
    name, nodes = words[0].lower(), [word.lower() for word in words[1:3]]
    if words[0][0].lower() not in "rclvi":
        return []
    faults = []
    if "rfout" in nodes and "0" in nodes:
        faults.append("ties RFOUT to the board")
    if name in FIXTURE_ELEMENTS:
        faults.append(f"writes the fixture's {words[0]}")
    if "portnum" in (word.lower() for word in words):
        faults.append("writes its own port")
    if set(nodes) & {"vdd", "vsup"} and name.startswith("v"):
        faults.append("writes its own supply")
    if set(nodes) == {"vss", "0"}:
        faults.append("writes its own ground return")
    if "rfin" in nodes and name.startswith("r"):
        faults.append("writes its own source resistor")
    return faults


def script_strings(path):
    """Every string a script holds, the parts of an f-string joined with {} where the values go."""
    strings, parts = [], set()
    for node in ast.walk(ast.parse(path.read_text())):
        if isinstance(node, ast.JoinedStr):
            strings.append("".join(part.value if isinstance(part, ast.Constant) else "{}" for part in node.values))
            parts.update(id(part) for part in node.values)
        elif isinstance(node, ast.Constant) and isinstance(node.value, str) and id(node) not in parts:
            strings.append(node.value)
    return strings


def deck_faults(texts):
    return sorted({(line.strip(), fault) for text in texts for line in text.splitlines() for fault in element_faults(line)})


BENCH_FILES = sorted((ROOT / "benches").glob("*.sp")) + sorted((ROOT / "lna").glob("*.py"))


@pytest.mark.parametrize("path", BENCH_FILES, ids=lambda path: path.name)
def test_no_bench_writes_its_own_fixture(path):
    texts = script_strings(path) if path.suffix == ".py" else [path.read_text()]
    assert deck_faults(texts) == []


@pytest.mark.parametrize("line, fault", [
    ("Rload rfout 0 50", "ties RFOUT to the board"),
    ("Rterm rfout 0 {}", "ties RFOUT to the board"),
    ("Cdet rfout vss 150f", "writes the fixture's Cdet"),
    ("Vport rfin 0 dc 0 ac 1 portnum 1 z0 50", "writes its own port"),
    ("Vdd vdd 0 dc 1.2", "writes its own supply"),
    ("Lchip vss 0 0.1n", "writes its own ground return"),
    ("Rsrc src rfin 50", "writes its own source resistor"),
])
def test_planted_fixture_slips_are_found(line, fault):
    assert fault in element_faults(line)


@pytest.mark.parametrize("line", ["Xdut vdd vss rfin rfout 0 0 0 0 0 lna_rf", "Vs src 0 dc 0 ac 1",
                                  "Nlna rfin rfout vss lna_code16", "* Rload rfout 0 50", ".lib x board",
                                  "Vtrim0 trim0 vss pwl(0 0)", "XRcopy rcopy 0 0 rppd w=1u l=1u m=1 b=0"])
def test_bench_lines_that_stand(line):
    assert element_faults(line) == []


def test_script_strings_join_f_string_parts(tmp_path):
    script = tmp_path / "deck.py"
    script.write_text('ohms = 50\ntext = f"Rload rfout 0 {ohms}"\nother = "Vs src 0 ac 1"\n')
    assert deck_faults(script_strings(script)) == [("Rload rfout 0 {}", "ties RFOUT to the board"),
                                                   ("Rload rfout 0 {}", "writes the fixture's Rload")]


def test_garbled_script_fails(tmp_path):
    script = tmp_path / "deck.py"
    script.write_text('text = f"Rload rfout 0 {ohms"\n')
    with pytest.raises(SyntaxError):
        script_strings(script)


def test_fixture_sections():
    sections = testbench.fixture_sections()
    assert set(sections) == {"board", "ports", "terminated", "driven", "package"}
    assert element(sections["ports"], "V2")[1:3] == ["rfout", "vss"]
    assert element(sections["package"], "V2")[1:3] == ["rfout", "0"]
    assert element(sections["terminated"], "Rload")[1:3] == ["rfout", "vss"]
    assert element(sections["driven"], "Rsource")[1:3] == ["src", "rfin"]
    for name in ("ports", "package"):
        assert element(sections[name], "V1")[1:3] == ["rfin", "0"]


@pytest.mark.parametrize("text, message", [
    (".if (termination == ports)\nV1 a 0 1\n.endif\n", "no termination terminated"),
    (".if (termination == ports)\n.elseif (termination == ports)\n.endif\n", "written twice"),
    (".if (termination == ports)\nV1 a 0 1\n", "no .endif"),
    (".elseif (termination == ports)\n.endif\n", "unparsed"),
    (".if (termination == ports)\n.else\n.endif\n", "unparsed"),
    (".if (lgnd > 0)\n.endif\n", "unparsed"),
])
def test_garbled_fixture_sections_fail(text, message):
    with pytest.raises(BenchError, match=message):
        testbench.fixture_sections(text)


def test_unknown_termination_fails():
    with pytest.raises(BenchError, match="no termination"):
        testbench.fixture(16, "open")


def test_trim_pins_tie_to_the_chip_rails():
    assert testbench.trim_pins(16) == "vss vss vss vss vdd"
    assert testbench.trim_pins(1) == "vdd vss vss vss vss"
    with pytest.raises(BenchError):
        testbench.trim_pins(32)


def test_startup_kick_has_one_spelling():
    text = (ROOT / "benches" / "startup.sp").read_text()
    kicks = [line for line in text.splitlines() if line.lower().startswith("ikick")]
    assert kicks == ["Ikick xdut.xrf.xcore.iref_gate 0 pwl(0 0 1u 20u 9u 20u 10u 0)"]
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
