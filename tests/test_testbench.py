from pathlib import Path

import pytest

from lna.testbench import fatal_lines

CASES = Path(__file__).parent / "cases"
NAN = "The temperature limiting function received NaN."


@pytest.mark.parametrize("case", ["nan_settled_op.log", "nan_settled_op_true_gmin.log", "nan_zero_supply.log",
                                  "nan_wide_reset_op.log"])
def test_recovered_nan_passes(case):
    assert fatal_lines((CASES / case).read_text()) == []


@pytest.mark.parametrize("case", ["nan_sweep_op.log", "nan_zero_supply_not_zero.log"])
def test_nan_elsewhere_fails(case):
    assert fatal_lines((CASES / case).read_text()) == [NAN]


def test_nan_before_another_print_fails():
    log = (CASES / "nan_wide_reset_op.log").read_text().replace("core_op_g0_c50 = ", "s21_point = ")
    assert fatal_lines(log) == [NAN]


def test_nan_without_recovery_fails():
    log = (CASES / "nan_settled_op.log").read_text().replace("Note: Dynamic gmin stepping completed\n", "")
    assert fatal_lines(log) == [NAN]


def test_true_gmin_stepping_that_fails_is_no_recovery():
    log = (CASES / "nan_settled_op_true_gmin.log").read_text().replace("Note: True gmin stepping completed\n",
                                                                         "Warning: True gmin stepping failed\n")
    assert fatal_lines(log) == [NAN]


def test_usual_failures_still_fail():
    log = (CASES / "nan_settled_op.log").read_text() + "doAnalyses: TRAN:  Timestep too small; time = 1e-06\n"
    assert len(fatal_lines(log)) == 1


# VIEWS AND PROBES

def test_views_name_their_probes(tmp_path):
    from lna.testbench import inner, q1_units, replica, view_of

    schematic = tmp_path / "schematic.spice"
    units = "".join(f"XQ1_{unit} COLL BASE EMIT VSS npn13G2 Nx=1\n" for unit in range(1, 10))
    schematic.write_text(f".subckt lna_gain RFIN BASE COLL LF_A LF_B VSS\n{units}.ends\n")
    extracted = tmp_path / "extracted.spice"
    extracted.write_text(".subckt lna_core VDD VSS\nXgain_XQ1_1 COLL base xgain_emit_strap1 VSS npn13g2 nx=1\n.ends\n")

    env = {"view": view_of(schematic), "netlist": schematic}
    assert env["view"] == "schematic"
    assert len(q1_units(env)) == 9
    assert q1_units(env)[8] == "@q.xdut.xcore.xgain.xq1_9.qnpn13g2"
    assert replica(env) == "@q.xdut.xcore.xbias.xqr.qnpn13g2[ic]"

    env = {"view": view_of(extracted), "netlist": extracted}
    assert env["view"] == "extracted"
    assert q1_units(env)[0] == "@q.xdut.xcore.xgain_xq1_1.qnpn13g2"
    assert inner(env, "gain", "emit") == "xgain_emit"


def test_unknown_netlist_fails(tmp_path):
    from lna.testbench import BenchError, view_of

    path = tmp_path / "other.spice"
    path.write_text(".subckt something A B\nR1 A B 1k\n.ends\n")
    with pytest.raises(BenchError, match="neither"):
        view_of(path)
    with pytest.raises(BenchError, match="cannot read"):
        view_of(tmp_path / "absent.spice")


# SETTLED CURRENTS

SETTLED = """idd_early = -1.0126e-02
idd_tran = -1.0126e-02
core_tran = 8.977e-03
replica_tran = 1.063e-03
"""


def test_settled_transient_alone_known_answer():
    from lna.testbench import idle

    currents = idle(SETTLED, op=False)
    assert currents == {"idd": 1.0126e-02, "core": 8.977e-03, "replica": 1.063e-03}


def test_operating_point_still_asked_by_default():
    from lna.testbench import BenchError, idle

    with pytest.raises(BenchError, match="idd_op"):
        idle(SETTLED)
    with pytest.raises(BenchError, match="differs"):
        idle(SETTLED + "idd_op = 2.2e-09\ncore_op = -1.3e-14\nreplica_op = 1.0e-12\n")


def test_dead_transient_fails_without_operating_point():
    from lna.testbench import BenchError, idle

    with pytest.raises(BenchError, match="core current"):
        idle(SETTLED.replace("core_tran = 8.977e-03", "core_tran = -1e-14"), op=False)
