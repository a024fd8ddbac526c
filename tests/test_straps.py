import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("straps", ROOT / "layout" / "straps.py")
straps = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(straps)

CASES = Path(__file__).parent / "cases"


def core():
    return (CASES / "extracted_core_standin.spice").read_text()


def table():
    return straps.read_straps(CASES / "straps_standin.txt")


# FINGERS

def test_fingers_join_into_the_schematic_form():
    kept, merged = straps.merge_fingers(core().splitlines())
    units = [line for line in merged if " xdac_g0 " in line and " l=1u " in line]
    # Two fingers are written drain on x, one drain on VDD; the joined device has its drain on VDD.
    assert units == ["X3 VDD xdac_g0 x VDD sg13_lv_pmos w=60u l=1u ng=3 ad=15.2p as=11.4p pd=81.52u ps=61.14u "
                     "pre_layout=0"]


def test_swapped_finger_keeps_its_drain_and_source():
    _, merged = straps.merge_fingers(core().splitlines())
    diode = [line for line in merged if " iref iref " in line]
    # The second finger is written with its drain on iref, so its VDD side (3.8p) joins the first's drain.
    assert diode == ["X7 VDD iref iref VDD sg13_lv_pmos w=40u l=1u ng=2 ad=7.6p as=3.8p pd=40.76u ps=20.76u "
                     "pre_layout=0"]


def test_other_lengths_and_nets_stay_apart():
    _, merged = straps.merge_fingers(core().splitlines())
    assert len(merged) == 4


def test_dummies_with_one_net_go():
    kept, merged = straps.merge_fingers(core().splitlines())
    assert not [line for line in kept + merged if line.split()[1:5] == ["VDD"] * 4 or line.split()[1:5] == ["VSS"] * 4]
    assert any(line.startswith("C1 ") for line in kept)


FINGER = "X3 x xdac_g0 VDD VDD sg13_lv_pmos ad=3.8p pd=20.38u as=3.8p ps=20.38u w=20u l=1u pre_layout=0"


@pytest.mark.parametrize("garbled", [FINGER.replace("w=20u", "w=20x"), FINGER.replace(" ad=3.8p", "")])
def test_garbled_finger_fails(garbled):
    assert FINGER in core()
    with pytest.raises(straps.StrapError):
        straps.merge_fingers(core().replace(FINGER, garbled).splitlines())


# STRAPS

def test_straps_sit_in_series():
    text = straps.strap(core(), table())
    assert "Xgain_XQ1_2 COLL base xgain_emit_strap2 VSS npn13g2 nx=1" in text
    assert "Rstrap_q1_2 xgain_emit_strap2 xgain_emit 0.25 tc1=0.00353" in text
    assert "Rdrop_rs_1 xgain_emit xgain_emit_drop1 0.2 tc1=0.00353" in text
    assert "Rreturn_rse xbias_rse_return VSS 0.2 tc1=0.00353" in text
    assert text.rstrip().endswith(".ends")


def test_strap_count_must_match():
    bad = table()
    bad["q1_strap"] = bad["q1_strap"][:1]
    with pytest.raises(straps.StrapError, match="Q1 units: 2 in the extraction, 1 in the straps"):
        straps.strap(core(), bad)


def test_foreign_netlist_fails():
    with pytest.raises(straps.StrapError, match="not signoff's extraction"):
        straps.strap("* something else\n.subckt x\n.ends\n", table())


def test_garbled_strap_table_fails(tmp_path):
    path = tmp_path / "straps.txt"
    path.write_text("q1_strap 0.2 abc\n")
    with pytest.raises(straps.StrapError, match="cannot read"):
        straps.read_straps(path)
