from pathlib import Path

import pytest

from lna.code_sweep import dac_devices
from lna.testbench import BenchError

CASES = Path(__file__).parent / "cases"
STANDIN = CASES / "share_core_standin.spice"


def env_for(path, view="extracted"):
    return {"view": view, "netlist": path}


def test_dac_devices_known_answer():
    found = dac_devices(env_for(STANDIN))
    assert found["mf"] == ("@n.xdut.xcore.x6.nsg13_lv_pmos", pytest.approx(15120.0))
    assert found["md"] == ("@n.xdut.xcore.x7.nsg13_lv_pmos", pytest.approx(720.0))


def test_dac_devices_schematic_names(tmp_path):
    path = tmp_path / "dac.spice"
    path.write_text(".subckt lna_dac VDD VSS IIN OUT\n"
                    "XMD IIN IIN VDD VDD sg13_lv_pmos w=1008u l=1u ng=36 m=1\n"
                    "XMF OUT IIN VDD VDD sg13_lv_pmos w=12096u l=1u ng=432 m=1\n.ends\n")
    found = dac_devices(env_for(path, "schematic"))
    assert found["md"] == ("@n.xdut.xcore.xdac.xmd.nsg13_lv_pmos", pytest.approx(1008.0))
    assert found["mf"][1] == pytest.approx(12096.0)


def test_missing_diode_fails(tmp_path):
    path = tmp_path / "core.spice"
    path.write_text(STANDIN.read_text().replace("X7 VDD iref iref VDD", "X7 VDD iref xdac_g0 VDD"))
    with pytest.raises(BenchError, match="no DAC diode"):
        dac_devices(env_for(path))


def test_two_fixed_arrays_fail(tmp_path):
    path = tmp_path / "core.spice"
    path.write_text(STANDIN.read_text().replace(".ends", "X99 VDD iref x VDD sg13_lv_pmos w=360u l=1u ng=18\n.ends"))
    with pytest.raises(BenchError, match="two devices"):
        dac_devices(env_for(path))
