import copy
import json
from pathlib import Path

import pytest

from lna import gates

CASES = Path(__file__).parent / "cases"


@pytest.fixture
def module():
    return gates.top_module(json.loads((CASES / "lna_trim_yosys_standin.json").read_text()))


@pytest.fixture
def pins():
    return gates.kit_pins((CASES / "kit_cells_standin.spice").read_text())


def test_continued_subckt_line_is_joined(pins):
    assert pins["sg13g2_dfrbpq_1"] == ["Q", "CLK", "D", "RESET_B", "VDD", "VSS"]


def test_instances_follow_the_kit_pin_order(module, pins):
    lines = gates.write(module, pins).splitlines()
    assert lines[1] == ".subckt lna_trim VDD VSS RST_N SCK SDI LE TRIM0 TRIM1"
    assert "X1 shift_0 SCK SDI RST_N VDD VSS sg13g2_dfrbpq_1" in lines
    assert "X3 n9 LE SDI RST_N VDD VSS sg13g2_dfrbpq_1" in lines
    assert "X4 TRIM1 n9 VDD VSS sg13g2_inv_1" in lines
    assert lines[-1] == ".ends lna_trim"


def test_written_netlist_passes_its_check(module, pins):
    assert gates.check(gates.write(module, pins), module, pins) == 4


def test_alphabetical_pin_order_fails(module, pins):
    with pytest.raises(gates.GateError, match="X1 .*on pin Q"):
        gates.check((CASES / "lna_trim_alphabetical.spice").read_text(), module, pins)


def test_swapped_output_pins_fail(module, pins):
    text = gates.write(module, pins).replace("X4 TRIM1 n9 ", "X4 n9 TRIM1 ")
    with pytest.raises(gates.GateError, match="X4"):
        gates.check(text, module, pins)


def test_missing_instance_fails(module, pins):
    text = "\n".join(line for line in gates.write(module, pins).splitlines() if not line.startswith("X3 "))
    with pytest.raises(gates.GateError, match="X3 .*missing"):
        gates.check(text, module, pins)


def test_power_pins_must_be_there(module, pins):
    text = gates.write(module, pins).replace(" VDD VSS sg13g2_inv_1", " sg13g2_inv_1")
    with pytest.raises(gates.GateError, match="2 nodes"):
        gates.check(text, module, pins)


def test_cell_unknown_to_the_kit_fails(module, pins):
    del pins["sg13g2_inv_1"]
    with pytest.raises(gates.GateError, match="no .subckt"):
        gates.write(module, pins)


def test_constant_on_a_pin_fails(module, pins):
    tied = copy.deepcopy(module)
    tied["cells"]["$auto$ff.cc:337:slice$81"]["connections"]["D"] = ["1"]
    with pytest.raises(gates.GateError, match="tied"):
        gates.write(tied, pins)


def test_pin_the_kit_lacks_fails(module, pins):
    renamed = copy.deepcopy(module)
    connections = renamed["cells"]["$abc$91$auto$blifparse.cc:397:parse_blif$93"]["connections"]
    connections["Z"] = connections.pop("Y")
    with pytest.raises(gates.GateError, match="connected on"):
        gates.write(renamed, pins)


def test_garbled_inputs_fail(tmp_path):
    with pytest.raises(gates.GateError, match="no module lna_trim"):
        gates.top_module({"modules": {"other": {}}})
    with pytest.raises(gates.GateError, match="no .subckt"):
        gates.kit_pins("* nothing here\n")
    broken = tmp_path / "broken.json"
    broken.write_text('{"modules": {')
    with pytest.raises(gates.GateError):
        gates.read_json(broken)
