import importlib.util
import json
import os
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("floating", ROOT / "layout" / "floating.py")
floating = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(floating)

CASES = Path(__file__).parent / "cases"
# The PolyRes boxes of the two stand-in bodies, as bodies_of() reads them from a GDS
BODIES = [(343.24, 21.66, 347.24, 23.23), (-43.16, 6.0, -3.16, 6.5)]


def case(name):
    return (CASES / name).read_text()


def names(found):
    return [net for net, _ in found]


def test_clean_netlist_passes():
    bodies, loose = floating.check(case("floating_clean.spice"), BODIES)
    assert loose == []
    # A metal piece wired to COLL reaches a device; the two resistor bodies are known by their boxes.
    assert names(bodies) == ["net_343_24_21_66", "net_n43_16_6"]


def test_floating_metal_is_found():
    bodies, loose = floating.check(case("floating_metal.spice"), BODIES)
    assert names(loose) == ["net_n20_200_m2", "net_n20_210_m5"]
    assert names(bodies) == ["net_343_24_21_66"]
    caps = dict(loose)["net_n20_200_m2"]
    assert sum(farads for _, farads in caps) == pytest.approx(1.524e-15)


def test_body_without_its_box_is_floating():
    bodies, loose = floating.check(case("floating_clean.spice"), [])
    assert bodies == [] and names(loose) == ["net_343_24_21_66", "net_n43_16_6"]


def test_metal_over_a_body_is_still_floating():
    # A Metal2 piece that starts over a resistor's body is not that body: its name carries its plane.
    text = case("floating_metal.spice").replace("net_n20_200_m2", "net_344_22_m2")
    _, loose = floating.check(text, BODIES)
    assert "net_344_22_m2" in names(loose)


def test_names_give_their_places():
    assert floating.places("net_n20_200_m2") == ([(-20.0, 200.0)], "m2")
    assert floating.places("net_399_14_240_33") == ([(399.14, 240.33)], "")
    assert sorted(floating.places("net_n43_16_6")[0]) == [(-43.16, 6.0), (-43.0, 16.6)]
    assert floating.places("xgain_emit") == ([], None)


@pytest.mark.parametrize("text", [
    case("floating_garbled.spice"),
    case("floating_clean.spice").replace(".ends lna_core", ""),
    case("floating_clean.spice").replace("X0 ", "Y0 "),
    case("floating_clean.spice").replace("Cw0 COLL VSS 49.9f", "Cw0 COLL VSS"),
    "",
])
def test_garbled_netlist_fails(text):
    with pytest.raises(floating.FloatingError):
        floating.check(text, BODIES)


def test_command_fails_on_floating_metal_and_a_missing_file(capsys, tmp_path):
    with pytest.raises(SystemExit) as stop:
        floating.main([str(CASES / "floating_metal.spice")])
    assert stop.value.code == 1
    assert "net_n20_200_m2: 1.52 fF" in capsys.readouterr().out
    with pytest.raises(SystemExit) as stop:
        floating.main([str(tmp_path / "absent.spice")])
    assert "floating.py:" in str(stop.value.code)


def test_command_passes_a_clean_netlist(capsys, tmp_path):
    # Without a GDS no body is known, so this copy leaves the two bodies out.
    text = "\n".join(line for line in case("floating_clean.spice").splitlines() if "net_343" not in line and "net_n43" not in line)
    (tmp_path / "clean.spice").write_text(text)
    floating.main([str(tmp_path / "clean.spice")])
    assert capsys.readouterr().out.startswith("FLOATING: none")


# KLayout's module lives in $PYTHON_EXE, not in the test environment, so the GDS case runs there.
GDS_CASE = """
import importlib.util, json, sys
import pya
spec = importlib.util.spec_from_file_location("floating", sys.argv[1])
floating = importlib.util.module_from_spec(spec)
spec.loader.exec_module(floating)
layout = pya.Layout()
layout.dbu = 0.001
top = layout.create_cell("lna_core")
resistor = layout.create_cell("rf")
resistor.shapes(layout.layer(128, 0)).insert(pya.Box(0, 0, 2000, 2250))
resistor.shapes(layout.layer(8, 0)).insert(pya.Box(0, -500, 2000, 0))
top.insert(pya.CellInstArray(resistor.cell_index(), pya.Trans(317740, 21950)))
layout.write(sys.argv[2])
print(json.dumps(floating.bodies_of(sys.argv[2])))
"""


def test_bodies_are_read_from_the_gds(tmp_path):
    python = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3")
    result = subprocess.run([python, "-c", GDS_CASE, str(ROOT / "layout" / "floating.py"), str(tmp_path / "core.gds")],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert json.loads(result.stdout) == [pytest.approx([317.74, 21.95, 319.74, 24.2])]
