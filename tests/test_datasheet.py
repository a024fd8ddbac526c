from pathlib import Path

import pytest

from lna import datasheet

CASES = Path(__file__).resolve().parent / "cases"


# FIGURES OF A LOG

def test_figures_known_answer():
    found = datasheet.figures(CASES / "datasheet_command.log")
    assert found == {"tester_idd_ma": 11.022, "trim_code": 11.0, "s21_min_db": 12.3891}


def test_figures_not_finite_fails():
    with pytest.raises(datasheet.DatasheetError, match="not finite"):
        datasheet.figures(CASES / "datasheet_nan.log")


def test_figure_missing_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="no figure k_min"):
        datasheet.figure(CASES / "datasheet_command.log", "k_min")
    with pytest.raises(datasheet.DatasheetError, match="cannot be read"):
        datasheet.figures(tmp_path / "absent.log")


# SPREAD OF A ROW

def test_spread_worst_of_a_lower_bound_both_orders():
    entries = [("tt", 12.4), ("slow_hot", 11.2), ("fast_cold", 13.6)]
    for order in (entries, entries[::-1]):
        found = datasheet.spread(order, "min")
        assert (found["least"], found["typical"], found["greatest"]) == (11.2, 12.4, 13.6)
        assert found["worst_where"] == "slow_hot"


def test_spread_worst_of_an_upper_bound_and_sample_median():
    entries = [("tt sample 1", 4.0), ("tt sample 2", 3.0), ("tt sample 3", 3.5), ("slow_hot sample 1", 4.9)]
    for order in (entries, entries[::-1]):
        found = datasheet.spread(order, "max")
        assert found["worst_where"] == "slow_hot sample 1"
        assert found["typical"] == 3.5


def test_limit_text():
    assert datasheet.limit_text({"min": 11.5, "max": 14.5, "unit": "dB"}) == ">= 11.5, <= 14.5 dB"
    assert datasheet.limit_text({"max": 0.5, "unit": "dB", "stretch": True}) == "<= 0.5 dB (stretch)"
    assert datasheet.limit_text({"unit": "%"}) == "none"


# CODE SWEEP

def test_code_sweep_rows():
    rows = datasheet.code_sweep_rows(CASES / "datasheet_code_sweep.md")
    assert len(rows) == 32
    assert rows[0] == (0, 1.0, 7.0, 8.0)
    assert rows[31][2] == pytest.approx(13.2)


def test_code_sweep_missing_code_fails():
    with pytest.raises(datasheet.DatasheetError, match="codes 0 to 31"):
        datasheet.code_sweep_rows(CASES / "datasheet_code_sweep_short.md")


# NOISE SOURCES BY THEIR NETS

def test_device_group_by_nets():
    nets = datasheet.device_nets(CASES / "datasheet_cells.spice")
    assert datasheet.device_group("n.xdut.xcore.x1700.nr1", nets) == "Rf"
    assert datasheet.device_group("n.xdut.xcore.x1748.nr1", nets) == "Rst"
    assert datasheet.device_group("n.xdut.xcore.x2.nsg13_lv_pmos", nets) == "DAC units"
    assert datasheet.device_group("q.xdut.xcore.xgain_xq1_7.qnpn13g2", nets) == "Q1, eight units"
    assert datasheet.device_group("r.xdut.xl2.r1", nets) == "L2 loss"


def test_device_group_unknown_fails():
    nets = datasheet.device_nets(CASES / "datasheet_cells.spice")
    with pytest.raises(datasheet.DatasheetError, match="no known device"):
        datasheet.device_group("n.xdut.xcore.x9.nr1", nets)
    with pytest.raises(datasheet.DatasheetError, match="no known device"):
        datasheet.device_group("n.xdut.xcore.x404.nr1", nets)


# TEMPLATE

def test_fill_missing_value_fails():
    assert datasheet.fill("a @ROWS@ b", {"ROWS": "x"}) == "a x b"
    assert datasheet.fill("@IIP3_RECORD@", {"IIP3_RECORD": "y"}) == "y"
    with pytest.raises(datasheet.DatasheetError, match="@ROWS@"):
        datasheet.fill("a @ROWS@ b", {})


# SERIAL TIMING AND RECORDS

def test_timing_rows_follow_the_sdc():
    rows = {name: value for name, value, _ in datasheet.timing_rows()}
    sdc = datasheet.sdc_settings()
    assert rows["SCK period"] == sdc["clk_period"]
    assert rows["LE rising to next SCK rising"] == sdc["clk_period"] - sdc["sck_to_le"]
    assert rows["Last SCK rising to LE rising"] == sdc["sck_to_le"]


def test_timing_rows_missing_setting_fails(tmp_path):
    sdc = tmp_path / "cut.sdc"
    sdc.write_text("set clk_period 100.0\n")
    with pytest.raises(datasheet.DatasheetError, match="sck_high"):
        datasheet.timing_rows(sdc_path=sdc)


def test_iip3_record_known_answer_and_garbled():
    table = datasheet.iip3_record_table(CASES / "datasheet_iip3.md")
    assert "   * - tt\n     - 11\n     - 2.33\n     - 2.11\n     - -0.22" in table
    with pytest.raises(datasheet.DatasheetError, match="unreadable row"):
        datasheet.iip3_record_table(CASES / "datasheet_iip3_garbled.md")
