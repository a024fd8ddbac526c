import math

import pytest

from lna.operating_point import input_level_dbm
from lna.testbench import count_q1 as q1_count
from lna.testbench import BenchError

SCHEMATIC = """.subckt lna_gain RFIN BASE COLL LF_A LF_B VSS
XQ1_1 COLL BASE EMIT VSS npn13G2 Nx=1
XQ1_2 COLL BASE EMIT VSS npn13G2 Nx=1
XQ1_3 COLL BASE EMIT VSS npn13G2 Nx=1
XRs EMIT VSS VSS rsil w=10.4e-6 l=0.5e-6 m=1 b=0
.ends
.subckt lna_bias X BASE VSS
XQ1_1 X QB QE VSS npn13G2 Nx=1
.ends
"""
EXTRACTED = """.subckt lna_core VDD VSS
Xgain_XQ1_1 COLL base xgain_emit_strap1 VSS npn13g2 nx=1
Xgain_XQ1_2 COLL base xgain_emit_strap2 VSS npn13g2 nx=1
Xbias_XQR x xbias_qb xbias_qe_strap1 VSS npn13g2 nx=1
.ends
"""


def test_q1_count_known_answers():
    assert q1_count(SCHEMATIC, "schematic") == 3
    assert q1_count(EXTRACTED, "extracted") == 2


@pytest.mark.parametrize("text, view", [
    (SCHEMATIC.replace("XQ1_2 COLL BASE EMIT VSS npn13G2 Nx=1", "XQ1_2 COLL BASE EMIT VSS npn13G2 Nx=2"), "schematic"),
    (SCHEMATIC.replace("XQ1_3 ", "XQ1_2 "), "schematic"),
    (SCHEMATIC.replace("lna_gain", "lna_stage"), "schematic"),
    (EXTRACTED.replace("Xgain_XQ1", "Xgain_XQA"), "extracted"),
    (EXTRACTED, "layout"),
])
def test_q1_count_fails(text, view):
    with pytest.raises(BenchError):
        q1_count(text, view)


def test_input_level_known_answer():
    # 0.1 V EMF peak from 50 ohm is 25 uW available
    assert input_level_dbm(0.1, 1.0) == pytest.approx(10 * math.log10(0.025))
    assert input_level_dbm(0.2, 2.0) == pytest.approx(input_level_dbm(0.1, 1.0))
    assert input_level_dbm(0.2, 1.0) - input_level_dbm(0.1, 1.0) == pytest.approx(20 * math.log10(2))


@pytest.mark.parametrize("vcb, gain", [(0.0, 2.0), (-0.05, 2.0), (0.1, 0.0), (0.1, float("nan"))])
def test_input_level_without_reverse_bias_fails(vcb, gain):
    with pytest.raises(BenchError):
        input_level_dbm(vcb, gain)
