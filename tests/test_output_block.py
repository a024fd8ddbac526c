import shutil
from pathlib import Path

import pytest

from lna import datasheet, testbench

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "build" / "netlist"
CASES = Path(__file__).parent / "cases" / "output_block"

LEAVES = ("lna_gain", "lna_out", "lna_decap", "lna_bias", "lna_iref", "lna_dac")
KIT_DEVICES = {"cap_cmim", "rppd", "rsil", "npn13G2", "sg13_lv_nmos", "sg13_lv_pmos", "cparasitic"}
WIRE_LOAD = "cparasitic"  # estimated wire and plate loads, which the extraction replaces
RF_NOMINAL = 270.0
RF_TOLERANCE = 0.1


class StructureError(RuntimeError):
    pass


# NETLISTS

def subcircuits(paths):
    """Every .subckt of the files: ports and element lines (name, nodes, model, parameters)."""
    found = {}
    for path in paths:
        current = None
        for line in Path(path).read_text().splitlines():
            words = line.split()
            if not words or words[0].startswith("*"):
                continue
            head = words[0].lower()
            if head == ".subckt":
                current = {"ports": [word for word in words[2:] if "=" not in word], "elements": []}
                found[words[1]] = current
            elif head == ".ends":
                current = None
            elif head.startswith(".") or current is None:
                continue
            elif head.startswith("+"):
                raise StructureError(f"{path}: continuation lines are not read: {line!r}")
            else:
                plain = [word for word in words[1:] if "=" not in word]
                if len(plain) < 3:
                    raise StructureError(f"{path}: unparsed element line {line!r}")
                params = dict(word.split("=", 1) for word in words[1:] if "=" in word)
                current["elements"].append({"name": words[0], "nodes": plain[:-1], "model": plain[-1],
                                            "params": params})
    return found


def flatten(cells, top):
    """Kit devices of top with hierarchical names and the nets of top's scope."""
    devices = []

    def expand(name, nets, prefix):
        if name not in cells:
            raise StructureError(f"no subcircuit {name}")
        cell = cells[name]
        if len(nets) != len(cell["ports"]):
            raise StructureError(f"{prefix or name}: {len(nets)} nets on {len(cell['ports'])} ports of {name}")
        local = dict(zip(cell["ports"], nets))
        for element in cell["elements"]:
            nodes = [local.get(node, f"{prefix}{node}") for node in element["nodes"]]
            path = f"{prefix}{element['name']}"
            if element["name"][0] in "Xx" and element["model"] in cells:
                expand(element["model"], nodes, f"{path}.")
            elif element["name"][0] in "Xx" and element["model"] not in KIT_DEVICES:
                raise StructureError(f"{path}: no subcircuit {element['model']}")
            else:
                devices.append({"path": path, "nodes": nodes, "model": element["model"],
                                "params": element["params"]})

    expand(top, cells[top]["ports"] if top in cells else [], "")
    return devices


def product_files(netlists=NETLIST, spice=ROOT / "spice"):
    files = [Path(netlists) / f"{leaf}.spice" for leaf in LEAVES]
    files += [Path(spice) / name for name in ("lna_ind.spice", "lna_core.spice", "lna_rf.spice")]
    missing = [str(path) for path in files if not path.is_file()]
    if missing:
        raise StructureError(f"missing netlists (make netlist): {', '.join(missing)}")
    return files


# RULES

def collector_net(devices):
    collectors = {device["nodes"][0] for device in devices
                  if device["model"] == "npn13G2" and ".xgain." in f".{device['path'].lower()}"}
    if len(collectors) != 1:
        raise StructureError(f"Q1's units sit on {len(collectors)} collector nets, not one")
    return collectors.pop()


def output_faults(files):
    """What lies between Q1's collector and RFOUT besides one cap_cmim DC block."""
    cells = subcircuits(files)
    devices = flatten(cells, "lna_rf")
    collector = collector_net(devices)
    faults = []

    on_output = [device for device in devices if "RFOUT" in device["nodes"] and device["model"] != WIRE_LOAD]
    blocks = [device for device in on_output if device["model"] == "cap_cmim" and collector in device["nodes"]]
    if len(blocks) != 1:
        faults.append(f"{len(blocks)} cap_cmim from the collector to RFOUT, not one")
    for device in on_output:
        if device not in blocks:
            faults.append(f"{device['path']} ({device['model']}) on RFOUT")

    out = cells.get("lna_out")
    if out is None:
        raise StructureError("no subcircuit lna_out")
    extra = [element["name"] for element in out["elements"] if element["model"] != WIRE_LOAD
             and not (element["model"] == "cap_cmim" and set(element["nodes"]) == {"COLL", "RFOUT"})]
    if extra:
        faults.append(f"lna_out holds {', '.join(extra)} beside its DC block")
    return faults


def feedback_resistor(files):
    """Drawn value of lna_gain's Rf at the kit's nominal sheet resistance."""
    gain = subcircuits(files).get("lna_gain")
    if gain is None:
        raise StructureError("no subcircuit lna_gain")
    found = [element for element in gain["elements"] if element["name"].lower() == "xrf"]
    if len(found) != 1:
        raise StructureError(f"lna_gain holds {len(found)} XRf")
    element = found[0]
    if element["model"] != "rppd":
        raise StructureError(f"Rf is a {element['model']}, not rppd")
    params = {key.lower(): value for key, value in element["params"].items()}
    device = {"model": "rppd", "params": {key: testbench.spice_number(params[key]) for key in ("w", "l")}}
    return datasheet.resistance(device, "Rf")


def rf_fault(files):
    value = feedback_resistor(files)
    if abs(value - RF_NOMINAL) > RF_TOLERANCE * RF_NOMINAL:
        return f"Rf is {value:.0f} ohm, more than a tenth from {RF_NOMINAL:.0f} ohm"
    return None


# THE DESIGN

def test_collector_reaches_rfout_through_its_dc_block_alone():
    assert output_faults(product_files()) == []


def test_feedback_resistor_about_270_ohm():
    assert rf_fault(product_files()) is None


# KNOWN ANSWERS

def test_rppd_value_known_answers():
    # 260 ohm a square over 2.012 um, and 17.5 ohm of head at each end of a 2 um wide piece. The kit's
    # rppd at tt and 27 C reads 338.7 and 274.1 ohm in ngspice.
    assert feedback_resistor(case_files("ladder")) == pytest.approx(338.7, abs=0.1)
    assert feedback_resistor(case_files("direct")) == pytest.approx(274.1, abs=0.1)


def case_files(name):
    folder = CASES / name
    return [folder / f"{cell}.spice" for cell in ("lna_gain", "lna_out", "lna_core", "lna_rf", "lna_ind")]


def test_direct_output_passes():
    assert output_faults(case_files("direct")) == []
    assert rf_fault(case_files("direct")) is None


def test_ladder_fails_on_every_element():
    faults = output_faults(case_files("ladder"))
    assert any("0 cap_cmim" in fault for fault in faults)
    assert any("XC2" in fault for fault in faults)
    assert any("XLo" in fault for fault in faults)
    assert any("XC1" in fault for fault in faults)
    assert rf_fault(case_files("ladder")) == "Rf is 339 ohm, more than a tenth from 270 ohm"


def edited(tmp_path, name, cell, old, new):
    folder = tmp_path / name
    shutil.copytree(CASES / name, folder)
    path = folder / f"{cell}.spice"
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))
    return [folder / f"{each}.spice" for each in ("lna_gain", "lna_out", "lna_core", "lna_rf", "lna_ind")]


def test_series_resistor_after_the_block_fails(tmp_path):
    files = edited(tmp_path, "direct", "lna_out", "XCout COLL RFOUT cap_cmim",
                   "XRser MID RFOUT VSS rppd w=2e-6 l=0.5e-6\nXCout COLL MID cap_cmim")
    faults = output_faults(files)
    assert "0 cap_cmim from the collector to RFOUT, not one" in faults
    assert any("XRser" in fault for fault in faults)


def test_shunt_on_rfout_in_the_top_fails(tmp_path):
    files = edited(tmp_path, "direct", "lna_rf", ".ends lna_rf", "Cshunt RFOUT VSS 100f\n.ends lna_rf")
    assert output_faults(files) == ["Cshunt (100f) on RFOUT"]


def test_shunt_on_the_collector_inside_the_block_fails(tmp_path):
    files = edited(tmp_path, "direct", "lna_out", "XCout COLL RFOUT cap_cmim",
                   "XCsh COLL VSS cap_cmim w=10e-6 l=10e-6\nXCout COLL RFOUT cap_cmim")
    assert output_faults(files) == ["lna_out holds XCsh beside its DC block"]


def test_two_blocks_in_parallel_fail(tmp_path):
    files = edited(tmp_path, "direct", "lna_out", "XCout COLL RFOUT cap_cmim",
                   "XCpar COLL RFOUT cap_cmim w=10e-6 l=10e-6\nXCout COLL RFOUT cap_cmim")
    assert "2 cap_cmim from the collector to RFOUT, not one" in output_faults(files)


def test_rf_both_sides_of_the_tenth(tmp_path):
    # 2.0 um gives 293 ohm (8.7% high) and 2.05 um 300 ohm (11.1% high); 1.65 um gives 248 ohm
    # (8.1% low) and 1.6 um 242 ohm (10.4% low)
    for length, fault in (("2.0", None), ("2.05", "Rf is 300 ohm"), ("1.65", None), ("1.6", "Rf is 242 ohm")):
        files = edited(tmp_path / length, "direct", "lna_gain", "l=1.85e-6", f"l={length}e-6")
        found = rf_fault(files)
        assert found is None if fault is None else found.startswith(fault)


def test_rf_in_another_resistor_fails(tmp_path):
    files = edited(tmp_path, "direct", "lna_gain", "XRf BASE LF_B VSS rppd", "XRf BASE LF_B VSS rsil")
    with pytest.raises(StructureError, match="not rppd"):
        feedback_resistor(files)


# MISSING OR GARBLED INPUT

def test_missing_leaf_fails(tmp_path):
    files = edited(tmp_path, "direct", "lna_core", "lna_out\n", "lna_output\n")
    with pytest.raises(StructureError, match="no subcircuit lna_output"):
        output_faults(files)


def test_garbled_line_fails(tmp_path):
    files = edited(tmp_path, "direct", "lna_out", "XCout COLL RFOUT cap_cmim w=50e-6 l=50e-6 m=1", "XCout COLL")
    with pytest.raises(StructureError, match="unparsed element line"):
        output_faults(files)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(StructureError, match="make netlist"):
        product_files(tmp_path, ROOT / "spice")
